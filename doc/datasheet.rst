lanetimeadc datasheet
=====================

lanetimeadc is a 6-bit, 25 MS/s time-based ADC for the receive channels of a wearable ultrasound patch, on SKY130 at transistor level. Each input side is bottom-plate sampled on its own MIM capacitor and its top plate is discharged by a degenerated, cascoded current source until an inverter trips. The two trip edges (START from VINP, STOP from VINN) are spaced in proportion to the differential input. A 63-stage Vernier delay line with one StrongARM phase detector per stage turns that spacing into a thermometer code, and a mux-based encoder registers the 6-bit code on the next falling clock edge. One beta-multiplier current sets both the VTC and the delay cells, so the code gain tracks process and temperature.

``signoff run`` ends in ``SIGNOFF OPEN``, not signed off, because the row ``fullscale_range`` misses at the supply and temperature extremes and stands in ``signoff/pending``. The project's own open items, outside the judged rows, are listed there too and at the end of this document.

Pins
----

The analog macro ``lanetimeadc`` (``spice/lanetimeadc.spice``) and the encoder (``rtl/encoder.sv``) are two views that you connect through T[62:0].

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Description
   * - VDD, VSS
     - lanetimeadc
     - supply
     - 1.62 V to 1.98 V
   * - VINP, VINN
     - lanetimeadc
     - analog input
     - Differential input around 0.5 V common mode. Each side samples onto its own C_S through an NMOS switch, so drive each pin from a source of 1 kOhm or less.
   * - CLK
     - lanetimeadc, encoder (clk)
     - digital input
     - 25 MHz, 50% duty cycle. The falling edge is the sampling instant.
   * - TUNE_S, TUNE_F
     - lanetimeadc
     - analog input
     - Line trim of the slow and the fast line, each fed through 10 kOhm. Hold both at 0.9 V (see below).
   * - T0 ... T62
     - lanetimeadc
     - digital output
     - Thermometer code, one detector a bit. T[k] is 1 when START leads STOP at stage k. Each bit holds until its detector decides again in the next conversion.
   * - rst_n
     - encoder
     - digital input
     - Asynchronous active-low reset of the code register. Release it from the rising clock edge.
   * - code[5:0]
     - encoder
     - digital output
     - Output code, registered on the falling edge of clk one cycle after the sample.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Sample rate (CLK)
     -
     - 25 MS/s
     -
   * - Input common mode
     -
     - 0.5 V
     -
   * - Differential full scale
     -
     - 320 mVpp times VDD/1.8 V, the specification's value; the measured full scale does not scale with VDD and misses it at the supply ends (Results, full scale at the supply and temperature extremes)
     -
   * - Source impedance of each input
     -
     - 1 kOhm
     -
   * - TUNE_S and TUNE_F, each through 10 kOhm
     -
     - 0.9 V
     -

The corners of the results below are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 105 C, low R and C).

Timing of a conversion
----------------------

.. list-table::
   :header-rows: 1

   * - Time after CLK falls
     - Event
   * - 0 ns
     - The top-plate precharge opens (the sampling instant), the input switches open, the bottom plates go to VSS and the discharge sources turn on.
   * - 5.57 ns at tt (2.76 to 11.51 ns over the corners)
     - At zero input both top plates reach the trip level. A larger VINP gives an earlier START and a higher code.
   * - up to 15.69 ns at tt (9.60 to 29.14 ns over the corners)
     - The edges run down the lines, and the last detector decides. Every decision must come within 30 ns, which leaves the encoder 10 ns for its input path and setup.
   * - 20 ns
     - CLK rises. The top plates precharge to VDD and the bottom plates track the input. Once both line ends have fired, ``line_reset`` pulls ARM low after its hold-off, and every cell of the lines is precharged until CLK falls.
   * - 40 ns
     - CLK falls. The encoder registers code[5:0] from T[62:0], and the next sample is taken.

The decision times come from ``convert`` with the drawn VTC core and bias extracted. For inputs within the ramp's 130% of full scale, every decision falls within 30 ns at the three corners. An input far beyond full scale fails at ss_cold: its START or STOP comes so late that the lines end after the next sampling edge, ``line_reset`` acts only while CLK is high and so does not re-arm them, and the conversion that follows reads wrong. A late conversion leaves the least time to precharge. At ss_cold, after a conversion of the ramp's most negative input (-208 mV), ARM falls 2.65 ns before CLK (``fullscale``, ``precharge_ns``), and at that sampling edge every starved node is within 0.953 mV of VDD (``precharge_short_mv``; within 0.051 mV at the other corners and at 1.62 and 1.98 V by -40 and 105 C of each).

Results
-------

Every figure comes from the ``signoff run`` of the clean-clone ``.ci/run`` on these sources unless its run says otherwise. In the source column, "extracted" means that ``vtc_half``, ``vtc_clock`` and ``bias_core`` are simulated from their extracted layouts (capacitance only) and the delay cells, line biases, line reset and detectors from their schematics. "Model" is the real-number model fitted to block runs at the same corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run
     - Source
   * - Ramp errors (reversals, a missing 0 or 63, a decision later than 30 ns)
     - 0
     - 0
     - 0
     - 0
     - convert
     - extracted
   * - Latest detector decision after CLK falls
     - 30 ns
     - 15.69 ns
     - 29.14 ns
     - 9.60 ns
     - convert
     - extracted
   * - Zero-input code read off the ramp (32 ideal)
     - 29 to 35
     - 31.60
     - 31.50
     - 33.92
     - convert
     - extracted
   * - Converter power at 25 MS/s on the 16-sample ramp: macro and encoder
     - 1.2 mW at tt
     - 1.1946 mW (1.1837 + 0.0109)
     -
     -
     - convert
     - extracted; encoder's sky130_fd_sc_hd cells on transistors, own supply
   * - Macro supply power at 25 MS/s
     -
     - 1.184 mW
     - 0.912 mW
     - 1.839 mW
     - convert
     - extracted
   * - Full scale times 1.8 V/VDD
     - 288 to 352 mVpp
     - 296.4 mVpp
     - 331.4 mVpp
     - 334.5 mVpp
     - fullscale
     - extracted
   * - VTC deviation from its best-fit line, of the delay range
     - 1%
     - 0.0557%
     - 0.00605%
     - 0.410%
     - vtc
     - extracted
   * - Full scale times 1.8 V/VDD at 1.62 and 1.98 V by -40 and 105 C of each corner (misses at 8 of 12 points)
     - 288 to 352 mVpp
     - 263.8 to 463.0 mVpp
     - 256.3 to 410.9 mVpp
     - 269.8 to 589.7 mVpp
     - fullscale
     - extracted
   * - VTC deviation at 1.62 and 1.98 V by -40 and 105 C of each corner
     - 1%
     - 0.00948 to 0.395%
     - 0.00605 to 0.216%
     - 0.0361 to 0.850%
     - vtc
     - extracted
   * - VTC gain
     -
     - 10.56 ps/mV
     - 19.74 ps/mV
     - 5.05 ps/mV
     - fullscale
     - extracted
   * - Input-referred offset sigma of the VTC alone, untrimmed, 20 samples
     - 6 mV at tt
     - 5.05 mV
     -
     -
     - offset
     - extracted
   * - Input-referred offset sigma of the VTC alone, 200 samples
     -
     - 5.13 mV
     -
     -
     - offset (``make sweeps``)
     - extracted
   * - DNL, largest magnitude
     - 0.8 LSB
     - 0.072 LSB
     - 0.043 LSB
     - 0.127 LSB
     - linearity
     - extracted
   * - DNL, worst of 10 mismatch samples
     - 0.8 LSB
     - 0.470 LSB
     -
     -
     - linearity
     - extracted
   * - DNL, worst of 60 mismatch samples
     - 0.8 LSB
     - 0.513 LSB
     -
     -
     - linearity (``make sweeps``)
     - extracted
   * - Missing codes, corners and 10 mismatch samples at tt
     - 0
     - 0
     - 0
     - 0
     - linearity
     - extracted
   * - INL, largest magnitude
     -
     - 0.39 LSB
     - 0.15 LSB
     - 0.73 LSB
     - linearity
     - extracted
   * - SNDR, 5.902 MHz at -1 dBFS, 4096 samples
     - 31 dB
     - 35.34 dB
     - 35.86 dB
     - 34.44 dB
     - model
     - model
   * - Model full scale against the transistors'
     - 3% at tt
     - 0.04%
     -
     -
     - model
     - model against block runs
   * - Input-referred noise (estimate from .noise)
     -
     - 0.76 mV rms
     - 0.66 mV rms
     - 0.97 mV rms
     - model
     - extracted, .noise estimate
   * - Bias error 2 us after a 10 us supply ramp crosses 1.62 V
     - 1%
     - 0%
     - 0%
     - 0.0011%
     - startup
     - extracted
   * - Zero-input code (32 ideal)
     -
     - 31.94
     - 31.03
     - 34.01
     - fullscale
     - extracted
   * - Vernier step
     -
     - 48.9 ps
     - 92.0 ps
     - 29.0 ps
     - fullscale
     - schematic lines
   * - Encoder setup and hold slack, slow and fast Liberty, 5% derate
     - 0 ns
     - 1.68 and 0.62 ns (slow), 7.84 and 0.19 ns (fast)
     -
     -
     - encoder_flow
     - routed
   * - Encoder power at 25 MHz, vectorless (inputs toggling at a tenth of the clock rate)
     -
     - 0.035 mW
     -
     -
     - encoder_flow
     - routed, Liberty at tt

The specification's 1.2 mW holds the converter's power, the macro's and the encoder's together. ``convert`` maps ``rtl/encoder.sv`` onto sky130_fd_sc_hd cells, and at tt runs those cells on transistors from their own supply in the same deck, loading T[62:0]; the mean supply power of each over the 16 conversions of the ramp gives 1.1837 mW for the macro and 0.0109 mW for the encoder, 1.1946 mW in all. The clock buffer that drives CLK is not counted. The routed flow's vectorless figure (0.035 mW) assumes more input activity than the converter's codes give.

The offset rows are the VTC's alone, because the offset bench times START against STOP. The mid-scale delay, the line biases and the detectors add offset of their own, so the converter's offset sigma is larger; no run of this project has measured it.

The noise figure is an estimate. ngspice's devices are silent in transient and it has no periodic noise analysis, so the figure adds the discharge current's noise over the ramp from a ``.noise`` run of one half-cell to the kT/C of the top-plate reset and the bottom-plate sample. It leaves out line jitter and detector noise.

The model's full scale is compared with a transistor full scale taken from the same block runs, so ``model_agreement`` shows how the model is built rather than an independent measurement.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - vtc_half (one of two)
     - 2643.1 um2
     - drawn, ``signoff/vtc_half.toml``
   * - vtc_clock
     - 116.9 um2
     - drawn, ``signoff/vtc_clock.toml``
   * - bias_core
     - 2761.0 um2
     - drawn, ``signoff/bias_core.toml``
   * - encoder
     - 1660 um2 of cells
     - routed, ``encoder_flow``

The delay lines, line biases, line reset and detectors are not drawn yet, so the macro's total area is not known.

.. image:: figures/vtc_half.png
   :alt: vtc_half layout

Setting TUNE_S and TUNE_F
-------------------------

Hold TUNE_S and TUNE_F at 0.9 V, each through 10 kOhm, at every corner. Each pin steers a trim current of its line bias against half the supply, so at 0.9 V each line runs at the middle of its range. A higher TUNE speeds its line, but over the whole pin range each line moves by only a few percent. Every figure of this datasheet was taken with both pins at 0.9 V.

Curves
------

Each plot below is drawn by ``make plots`` (``scripts/plot_data.tcl`` and the gnuplot scripts in ``scripts/plots/``) from the run folder of a ``signoff run``, and names its run in its footer.

.. image:: figures/vtc.png
   :alt: VTC curve at tt, ss_cold and ff_hot

.. image:: figures/linearity.png
   :alt: DNL and INL at tt

.. image:: figures/spectrum.png
   :alt: Model output spectrum at tt

.. image:: figures/fullscale.png
   :alt: Full scale against corner

Open items
----------

- The specification's row ``fullscale_range`` misses: at 1.62 and 1.98 V by -40 and 105 C of each corner the full scale times 1.8 V/VDD reads 256.3 to 589.7 mVpp against 288 to 352 mVpp, and it leaves its limits at the R and C crossings too (``doc/crossings.rst``), because the cells' step follows the supply more than the VTC gain does.
- The DNL stretch goal of 0.5 LSB under mismatch is met over the 10 samples of CI (0.470 LSB) but not over the 60 of ``make sweeps`` (0.513 LSB in sample 36, the only one of the 60 over 0.5 LSB).
- The zero-input code of the block runs at ff_hot sits 2.01 LSB from 32, outside the 1.5 LSB of the plan.
- At ff, -40 C and 1.62 V the whole converter's operating point leaves its bias unsettled, and the first samples of the ramp read high (``doc/crossings.rst``).

``signoff/pending`` lists every open item with its reason.
