Design notes
============

Each note records a failure met while the first cut was designed, with its cause and the fix that is now in the design. Figures come from schematic runs at tt unless a corner is named.

Bias and VTC
------------

**VBN and VCN kicked at every ramp.** The first discharge source was switched off between ramps. Each ramp start then pulled VBN from 0.83 V to 1.05 V, and the VTC gain fell to 5.8 ps/mV. The source now conducts all the time: a steering switch (MDUMP in ``vtc_half``) sends its current to VDD between ramps, and 0.8 pF of MIM decouples VBN and VCN in ``bias_core``.

**Trip level too low.** A trip inverter with a standard PMOS could not trip above about 0.75 V, which gave ramps of 8 to 9 ns at zero input. The trip inverter now has an LVT PMOS, which puts the trip level near 1 V and the zero-input ramp at 5.6 ns.

**First conversion after the operating point.** The clocked bias settles to a slightly different point than the DC solution, so the first conversion after ``.op`` read about 1.5% low at ff_hot. The ``vtc`` and ``offset`` benches run one unmeasured conversion first, and ``convert`` starts with a conversion of its first sample that it does not read.

**Master current under the sign-off settings.** signoff runs ngspice with ``ngbehavior=hsa``, which gave about 9% less I_B than a plain run. The beta multiplier's resistor was sized under signoff's settings (I_B = 10.06 uA at tt).

Vernier
-------

**Multi-finger devices refused by the model.** An NMOS of W=6 nf=3 L=2 failed the model's parameter check (negative Pclm). Parallel copies of a kit device are written with ``mult`` instead of ``nf``.

**Delay cells 1.6 times too slow.** The first delay cell starved its node with 5 units of the master device (W=2 L=2) at 10 uA each, so about 50 uA discharged a 3x3 um MIM unit (19.8 fF) plus its MOS load through about 0.9 V. The slow and fast cells took 241 ps and 169 ps, and the step was 71 ps instead of 50 ps, which put the ramp codes 0 and 63 out of reach. ``line_bias`` now mirrors the master units into a line reference of a short-channel unit (NMOS W=1 L=0.5, PMOS W=3 L=0.5), and each cell starves through 12 NMOS and 10 PMOS units of the same geometry, so the cell current stays a fixed ratio of I_B (180 uA in the fast line, 120 uA in the slow line). The step is now 49.5 ps at tt.

**Mid-scale delay with the wrong line ratio.** The first cut set the slow and fast line currents in the ratio 3:5. The 16 fast cells of the mid-scale equal 32 steps only when the ratio is 2:3, so the zero-input code moved far from 32. The master mirror in ``line_bias`` now has two fixed units and a third unit switched by TUNE, so the two lines run at exactly 20 uA and 30 uA of reference current.

**Reset wave too slow.** With a weak PMOS starving source the falling edges had not cleared the lines 40 ns after a launch, and a second launch found the lines still high from tap 14 on. The PMOS unit was widened to W=3 L=0.5 (a W=1 unit ran out of saturation near the trip level) and the reset switch to W=2.3. Both launches of ``vernier_steps`` now give the same stage delays within 0.5 ps at every corner.

**Trim switch that never turned on.** A first trim put an NMOS pass switch in a PMOS mirror finger, whose source sat at 0.93 V, so body effect kept it off at TUNE = 1.6 V. The switch now sits in the source of the third master unit, at VSS.

**Measures that collided with printed figures.** ``vernier_steps`` first measured each tap time under the same name that it later printed in ps, so every tap figure appeared twice with different values and the linearity bench refused it. The raw measures are now named ``at_ts_K`` and so on. ``fullscale`` ran its measures both from a control block and at the end of the run, and the second pass failed, so it now has no control block.

**Detector offsets under mismatch.** The first offset sweep covered only plus and minus 8 ps around the nominal offset of -30 ps, and a second one covered -62 ps to +2 ps. Under mismatch the lead between a detector's own D and CLK pins differed from the source lead by up to about 40 ps, so some detectors already read 1 in the first cycle and never flipped inside the sweep, which voided mismatch samples 3, 5, 6 and 10 of the first linearity runs. The sweep now covers -150 ps to +4 ps of source lead in 2 ps steps. D comes from a pulse source whose period is 2 ps shorter than the clock's, so the lead grows by one step a cycle without a long PWL, and the cycle is 2 ns instead of 4 ns. Each detector sits in a small fixture with its two tap buffers and an encoder input as its Q load, and its offset is still referred to its own pins. A detector already high after the first cycle, or never high, prints a failed figure, which voids the linearity run rather than feeding it a made-up offset. The nominal offset moved from -34.6 ps to -31.9 ps with the new fixture (tt, 20 ps step), a shift common to all 63 detectors that moves no code edge against another.

The wider sweep did not remove the voids. In the clean-clone run of ``.ci/run``, mismatch samples 2 and 3 each had one detector (14 and 3) that never flipped. Their D pins received the first edge about 34 ps later than nominal, while the CLK pins across one sample spread by 40 ps. All 63 fixtures hang on one 1 kOhm source per pin, so the buffers see slow edges, and their threshold mismatch turns into tens of picoseconds of pin-lead spread. The sweep ends at +4 ps of source lead, short of those detectors' thresholds. The fixture inputs need sharp edges (a driver per fixture, as a delay cell drives its own tap buffer), and the sweep must extend further towards positive lead. This is open, and the mismatch rows stay in ``signoff/pending``.

Encoder and benches
-------------------

**Encoder bits above 31 lost in co-simulation.** ngspice's Icarus bridge passed only the low 32 bits of a wider port, so a 63-bit thermometer port read zeros in its upper bits and the codes came out wrong. ``rtl/encoder_cosim.sv`` splits the thermometer bus into three 21-bit ports.

**Whole-converter run over its CPU allowance.** One 17-conversion run of the whole converter with a 20 ps step argument took 16.4 CPU minutes at tt, over the 15 minutes allowed for one corner. A first answer split ``convert`` into four parts of four samples, each with its own lead-in conversion. The parts cost more CPU in all, and run together at three corners they needed about 38 GB on a 24 GB machine, so the kernel killed ngspice runs; run one after another they took about three hours a corner beside other runs, and the CI run of that cut passed its time limit and did not land. ``convert`` is now one run again, with the 0.1 ns step argument of the plan and ngspice's KLU solver with device bypass (``.options klu bypass=1`` in the deck). A five-conversion copy took more than 13 minutes with the default solver and 6.3 minutes with KLU and bypass. KLU alone, and KLU with the trapezoidal method, failed at the first time point, and KLU alone fails at the operating point of ``fullscale``; with bypass both converge. The 17-conversion run now takes 18.4 CPU minutes at tt, still over the 7 minutes aimed at; ``doc/cpu_time.rst`` shows where the time goes (device evaluation, about 5 Newton iterations a time point).

**Device bypass moves the picosecond figures.** Bypass skips a device's evaluation while its terminal voltages barely move, and that shifts the cell delays. ``fullscale`` read (copies of one signoff run folder, schematic; the tt rows on a deck of four conversions, the ff_hot rows on a deck with a fifth, lead-in conversion):

.. list-table::
   :header-rows: 1

   * - Corner and settings
     - Slow cell (ps)
     - Fast cell (ps)
     - Step (ps)
     - Gain (ps/mV)
     - Full scale, normalized (mVpp)
   * - tt, 10 ps step argument, no bypass
     - 260.86
     - 210.92
     - 49.94
     - 10.35
     - 308.9
   * - tt, 20 ps step argument, no bypass
     - 260.55
     - 210.80
     - 49.74
     - 10.35
     - 307.6
   * - tt, 50 ps step argument, no bypass
     - 258.66
     - 209.56
     - 49.11
     - 10.37
     - 303.2
   * - tt, 20 ps step argument, KLU with bypass
     - 255.19
     - 207.13
     - 48.05
     - 10.28
     - 299.0
   * - ff_hot, 20 ps step argument, no bypass
     - 148.43
     - 127.58
     - 20.85
     - 5.17
     - 234.6
   * - ff_hot, 20 ps step argument, KLU with bypass
     - 131.28
     - 117.62
     - 13.66
     - 3.91
     - 203.3

The step is the difference of two delays five times its size, so a 1% error in each cell delay becomes about 5% in the step. At ff_hot bypass cut the step by a third, so ``fullscale`` runs without bypass, with a 50 ps step argument that reads 1.8% below the 10 ps run at tt. ``convert`` keeps bypass, because without it one corner would take well over half the CI budget. Its verdicts hold margin against that error at tt and ff_hot: at tt the codes sit within one code of the earlier runs without bypass and with a 20 ps step argument (0 0 0 0 4 10 16 22 29 35 40 46 52 58 63 63 against 0 0 0 0 5 10 16 22 28 34 39 45 51 57 62 63, both with no error), and the latest decision comes 6.8 ns inside the 30 ns limit. At ff_hot the normalized full scale without bypass (234.6 mVpp, 258 mVpp at 1.98 V) is still inside the ramp's 416 mVpp, so codes 0 and 63 are reached either way. The ramp codes of ``convert`` away from tt are therefore not used as figures.

**Settling edges counted as conversions.** The first ``fullscale`` run at ff_hot with bypass read a gain of 0.004 ps/mV, because START and STOP crossed mid-supply in the first picoseconds after the operating point and the measures counted that as the first conversion's edges. Each measure now searches from its own sampling edge (``td``), and a lead-in conversion that is not read comes first, because the first conversion after the operating point reads short.

**Operating point of the whole converter.** The direct operating point of the whole converter did not converge, and ngspice fell back to gmin stepping, source stepping and finally a transient operating point. Without the encoder's XSPICE devices that alone took 577 s of CPU at tt, about half of what a ``convert`` part was thought to cost. Each block converged on its own, and the failure came only with the VTC driving the lines, where the chains of 79 high-gain stages flipped from one Newton iterate to the next. The whole-converter benches now include ``.nodeset`` lines for the idle state (START and STOP low, every cell output and tap low, every starved node and tap-buffer input high, every detector precharged with Q low), written by ``scripts/idle_nodesets.tcl`` from ``spice/vernier.spice`` into ``build/bench/idle_nodesets.inc``. The direct solution then converges (106 s for the same deck). With the encoder's XSPICE devices the operating point takes two analog passes, about 4 minutes of CPU while other runs shared the machine; with KLU and bypass it now takes about 9 s.

**Truncation tolerance lowered by XSPICE.** ngspice lowers ``trtol`` from 7 to 1 as soon as a deck holds an XSPICE device, and the encoder's bridges and ``d_cosim`` are such devices. The ``convert`` parts therefore took 5137 time points for one conversion where every other bench would take 3235 (64 ns run at tt, 1047 s against 753 s of CPU). ``convert.sp`` sets ``xtrtol=7``, which keeps ngspice's default tolerance and the same accuracy as the block benches. A larger maximum step was also tried and dropped, because it moved the tap-62 Vernier spacing by 10 ps (0.3 LSB), and a relative tolerance of 2e-3 moved it by 110 ps.

**Command-bench runs without signoff's simulator settings.** ngspice reads ``.spiceinit`` from its working folder, and signoff writes one only for its own deck runs, so ``convert`` and the block runs of ``linearity`` ran without ``ngbehavior=hsa`` and without ``num_threads=1``. Under a different behaviour setting the master current differs by about 9%. ``start_run`` in ``scripts/spice_run.tcl`` now writes the same settings into each run folder.

Stage delays with START leading by 4 ns and by 1.6 ns
-----------------------------------------------------

Design-review finding DR-2 asks whether a stage's delay depends on which edge leads. ``vernier_steps`` launches START 4 ns ahead of STOP and, 40 ns later, 1.6 ns ahead. The mean cell delays from taps 0 and 62 agree within 0.5 ps at each corner (schematic, ``signoff sim signoff/lanetimeadc.toml vernier_steps --corner NAME``, run while ``vernier_steps`` was still listed as a bench of its own; ``linearity`` now runs the same deck).

.. list-table::
   :header-rows: 1

   * - Corner
     - Slow cell, 4 ns / 1.6 ns (ps)
     - Fast cell, 4 ns / 1.6 ns (ps)
     - Step, 4 ns / 1.6 ns (ps)
   * - tt
     - 259.8 / 259.6
     - 210.3 / 210.2
     - 49.47 / 49.4
   * - ss_cold
     - 539.6 / 540.1
     - 411.7 / 411.9
     - 127.9 / 128.2
   * - ff_hot
     - 147.0 / 147.0
     - 126.2 / 126.2
     - 20.8 / 20.8

Offset of the VTC trip stage
----------------------------

The input-referred offset sigma is 5.97 mV over 20 mismatch samples (``signoff sim signoff/lanetimeadc.toml offset --corner tt --samples 20``), against the specification's 6 mV and the 4.5 mV aimed at on the schematic. The trip inverter of ``vtc_half`` sets most of it. Its trip level is the switching point of an inverter made of an LVT PMOS (MPTRIP, W=6 L=1) and a weak NMOS (MNTRIP, W=1 L=2), both gated by the top plate, so the threshold of each device moves the trip level in proportion to its share of the inverter's transconductance (0.65 for the PMOS, 0.35 for the NMOS at tt). A millivolt of trip level costs about 12 ps, because the top plate ramps at 82 mV/ns.

The contributions below come from a copy of the ``vtc`` deck at zero input in which one device of the START half-cell at a time had a 5 mV source in series with its gate (the resistors were lengthened by 1% instead). Each sensitivity was multiplied by the kit's mismatch sigma for that device and divided by the gain of 10.3 ps/mV.

.. list-table::
   :header-rows: 1

   * - Device
     - Sensitivity (ps/mV)
     - Threshold sigma (mV)
     - Input-referred, one half-cell (mV)
   * - MPTRIP (pfet_01v8_lvt, W=6 L=1)
     - 8.26
     - 4.45
     - 3.56
   * - MNTRIP (nfet_01v8, W=1 L=2)
     - 3.87
     - 2.37
     - 0.89
   * - MSRC (discharge source)
     - 16.9
     - 0.42
     - 0.69
   * - MNB1 (second inverter)
     - 0.44
     - 13.4
     - 0.57
   * - R1 and R2 (degeneration, 0.29% each)
     - 16.8 per % of R
     - 
     - 0.47 each
   * - MDUMP (steering switch)
     - 0.39
     - 8.7
     - 0.33
   * - All devices of the half-cell
     - 
     - 
     - 3.86 (5.45 for the pair)

Everything outside the trip stage adds about 1 mV per half-cell, so the 4.5 mV aim needs the trip stage at about 3 mV per half-cell or less, and lower still once extraction adds top-plate capacitance. The discharge-source terms scale with the ramp length, so a shorter pedestal also helps them.

Two limits make this hard to reach with the present inverter:

- Gate area on the top plate is expensive. The kit's matching constant of pfet_01v8_lvt (10.9 mV um) is three times that of nfet_01v8, and both trip devices are near or in inversion during the ramp, so their gate capacitance loads the top plate in full. An inverter of W=8 L=1.5 (PMOS) and W=1 L=4 (NMOS) slowed the ramp from 82 to 67 mV/ns and lengthened the zero-input ramp from 5.60 ns to 7.56 ns. Every millivolt of trip level is then referred to the input through a larger (C_S + Cp)/C_S, which takes back most of what the area gains.
- The trip level is boxed in by the corners. The ramp at the largest input of the ``vtc`` bench starts about 0.52 V below VDD (1.28 V at tt), so near 1.10 V at ss_cold and 1.46 V at ff_hot. The inverter's switching point moves by about -0.21 V to ss_cold and +0.24 V to ff_hot (DC sweeps: 1.06 V at tt, 0.85 V at ss_cold, 1.30 V at ff_hot), so it cannot be raised much at tt to shorten the pedestal without reaching the ramp start at ff_hot. Sizes that lifted the tt switching point to 1.13 V to 1.18 V put it at 1.41 V to 1.48 V at ff_hot. A standard-threshold PMOS, which matches better, switches at about 0.74 V at tt and lengthens the pedestal.

Weakening the NMOS to pay for a larger PMOS moves the share of the trip level onto the PMOS. A PMOS of W=8 L=1 with an NMOS of W=0.6 L=2 kept the ramp rate (81 mV/ns), but the PMOS share rose to 0.74 and the half-cell total stayed at 3.8 mV.

A trip stage that removes the device thresholds from the trip level looks necessary. One form is an inverter that is auto-zeroed while the top plate is precharged and that is AC-coupled to the top plate, with a step from DIS on a second capacitor setting the trip level at a fixed fraction of VDD below the precharge level. That fraction tracks VDD at the corners (about 0.11 V lower at ss_cold and 0.11 V higher at ff_hot than at tt). A first trial of that form (two 3 x 3 um MIM units from the top plate, one 2.63 x 2.63 um unit from DIS, an inverter of W=0.42 L=1 and W=0.84 L=1, about 3 uA a half-cell while it is auto-zeroed) tripped and converted at tt, but its coupling step was too small (trip at 0.92 V) and the slow inverter lagged its own switching point by about 0.1 V at the trip. Before such a stage can land, the coupling step, the inverter's speed against its auto-zero current, and the matching of the two coupling capacitors (about 0.2% of ratio sigma is already 1.4 mV of trip level on a 0.69 V step) must be sized together. The offset row keeps its 5.97 mV until then.

Open
----

**Step against VTC gain across corners.** The VTC gain is 10.29 ps/mV at tt, 18.98 ps/mV at ss_cold and 5.12 ps/mV at ff_hot (``vtc`` runs), so the step must scale by about 1.84 and 0.50 to hold the full scale. The step scales by 2.59 and 0.42 instead. A two-part fit of the fast cell's delay gives a current-dependent part of 99 ps at tt, 256 ps at ss_cold and 42 ps at ff_hot, so the cell's discharge does not follow I_B. The cause has not been found yet. One candidate, not yet checked, is the slow input edge of each cell, during which the reset PMOS and the switch NMOS conduct together. The converter rows at ss_cold and ff_hot stay in ``signoff/pending`` until this is mended.

**Line current under mismatch.** In the first linearity mismatch samples at tt the mean Vernier step ranged from 32 ps to 54 ps against 49.5 ps nominal (``signoff sim signoff/lanetimeadc.toml linearity --corner tt --samples 10``), and the largest DNL reached 0.89 LSB. Each line's current is set by single reference devices in ``line_bias``, so their mismatch moves the whole line. The reference devices need more area, or more units in parallel, before the DNL rows with mismatch can be met.

**Offset margin.** The offset sigma is 5.97 mV against 6 mV over 20 samples on the schematic. The LVT PMOS of the trip inverter contributes most of it (about 8.4 ps of zero-input edge spacing per mV of its threshold). Extraction will add top-plate capacitance, so the row is likely to miss once the VTC core is drawn unless the trip stage changes.

**Slow decisions near a detector's threshold.** In the first ``convert`` run that timed every decision (tt), the detector at the code boundary of sample 5 (detector 10) decided 28.3 ns after the sampling edge, about 17 ns after its clock, while every other detector decided within 23.5 ns. Inside 30 ns this is no error, but it leaves 1.7 ns of margin at tt. The current ``convert`` run (KLU with bypass, 0.1 ns step argument) has its latest decision at 23.2 ns at tt, because no sample now lands as close to a threshold. At ss_cold 400 of the 1008 decisions of the ramp come later than 30 ns, the latest at 39.97 ns, while at ff_hot every decision comes within 13.7 ns (``signoff run``). The StrongARM's regeneration from a near-zero input must be made faster, or the detector given a defined decision within its clock phase.

**Detector latches at the operating point.** In a deck without the idle nodesets (``vernier_steps``), every detector's set-reset latch sits at its metastable point at ``.op`` (Q = QB = 0.79 V), and the 63 latches then draw about 1.1 mA until the first clock. Power is therefore taken from the transient, over settled conversions, never from the operating point.
