Crossings
=========

The three corners of the sign-off run tie process, supply, temperature and the R and C corners together. The crossings below pull them apart: fast devices at 105 C on the lowest supply, slow devices at -40 C with low R and C, and fast devices at 105 C with high R and C. Each was run once, outside CI, on the schematics of the current sources with ``signoff sim`` on a configuration kept outside the repository that adds these three corners to the locked ones.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff, 1.62 V, 105 C, low R and C
     - ss, 1.62 V, -40 C, low R and C
     - ff, 1.98 V, 105 C, high R and C
     - Bench
   * - Full scale times 1.8 V/VDD
     - 288 to 352 mVpp
     - 515.7 mVpp (misses)
     - 459.7 mVpp (misses)
     - 262.5 mVpp (misses)
     - fullscale
   * - VTC gain
     -
     - 5.11 ps/mV
     - 8.09 ps/mV
     - 12.75 ps/mV
     - fullscale
   * - Vernier step
     -
     - 37.1 ps
     - 52.3 ps
     - 57.5 ps
     - fullscale
   * - Zero-input code
     - 32 +/- 1.5 (plan)
     - 31.4
     - 31.0
     - 33.1
     - fullscale
   * - VTC deviation from its best-fit line
     - 1% of range
     - 1.21% (misses)
     - 0.46%
     - 0.026%
     - vtc
   * - Ramp time at zero input
     -
     - 2.45 ns
     - 5.76 ns
     - 5.42 ns
     - vtc
   * - Bias error 2 us after VDD crosses 1.62 V
     - 1%
     - 0%
     - 0%
     - 0.0009%
     - startup

The first column is also ff_hot's point at 1.62 V and 105 C of the range rows below, which CI now runs on the present sources: there the full scale reads 589.7 mVpp and the VTC deviation 0.850%, so the 515.7 mVpp and 1.21% of this table belong to the sources of that earlier run.

The full scale misses at every crossing. The VTC gain follows the beta multiplier's current and the MIM corner, as it should, but the step does not follow it, because the starving source of a delay cell works partly in triode and the restoring inverter trips well past mid-supply (``doc/design_notes.rst``, the note on full scale against supply). At the three sign-off corners these effects largely cancel, which is why the ``fullscale`` row is met there and not here. The VTC's deviation from a line also misses at 1.62 V with fast devices at 105 C. ``convert`` and ``linearity`` were not run at the crossings. These cases are listed in ``signoff/pending`` under ``crossings`` until the cells are mended.

Range rows in CI
----------------

The locked limits judge the full scale and the VTC's deviation from a line at 1.62 V and 1.98 V by -40 C and 105 C of each corner, keeping that corner's process and R and C (``fullscale_range`` and ``vtc_linearity_range``), and the project's ``precharge_settled_range`` holds every starved node within 1 mV of VDD at the sampling edge after the latest conversion at the same points. The figures below come from ``signoff run`` of the clean-clone ``.ci/run`` on the sources with the tap buffer resized against mismatch (``fullscale`` and ``vtc``, extracted VTC core and bias, schematic lines).

.. list-table::
   :header-rows: 1

   * - Process, temperature, supply
     - Full scale times 1.8 V/VDD (288 to 352 mVpp)
     - VTC deviation from its best-fit line (1% of range)
     - Largest distance of a starved node from VDD at the sampling edge (1 mV, project rows)
   * - tt, -40 C, 1.62 V
     - 339.9 mVpp
     - 0.0237%
     - 0.001 mV
   * - tt, -40 C, 1.98 V
     - 263.8 mVpp (misses)
     - 0.00948%
     - 0.017 mV
   * - tt, 105 C, 1.62 V
     - 463.0 mVpp (misses)
     - 0.395%
     - 0.049 mV
   * - tt, 105 C, 1.98 V
     - 284.7 mVpp (misses)
     - 0.0881%
     - 0.044 mV
   * - ss, -40 C, 1.62 V (ss_cold)
     - 331.4 mVpp
     - 0.00605%
     - 0.953 mV
   * - ss, -40 C, 1.98 V
     - 256.3 mVpp (misses)
     - 0.00607%
     - 0.001 mV
   * - ss, 105 C, 1.62 V
     - 410.9 mVpp (misses)
     - 0.216%
     - 0.051 mV
   * - ss, 105 C, 1.98 V
     - 264.3 mVpp (misses)
     - 0.0164%
     - 0.047 mV
   * - ff, -40 C, 1.62 V
     - 348.2 mVpp
     - 0.182%
     - 0.003 mV
   * - ff, -40 C, 1.98 V
     - 269.8 mVpp (misses)
     - 0.0361%
     - 0.024 mV
   * - ff, 105 C, 1.62 V
     - 589.7 mVpp (misses)
     - 0.850%
     - 0.047 mV
   * - ff, 105 C, 1.98 V (ff_hot)
     - 334.5 mVpp
     - 0.410%
     - 0.044 mV

``vtc_linearity_range`` is met at every point, 0.850% at worst, and ``precharge_settled_range`` at every point, 0.953 mV at worst (ss_cold). ``fullscale_range`` misses at 8 of the 12 points: the full scale falls as VDD rises at every process and temperature, and grows with temperature at 1.62 V, because the cells' step does not follow the VTC gain (``doc/design_notes.rst``, full scale against supply). The row stays in ``signoff/pending``.

Supply and temperature at each corner
-------------------------------------

Each of the three corners was also run at every combination of 1.62 V and 1.98 V with -40 C and 105 C, keeping that corner's process and R and C (``signoff sim signoff/lanetimeadc.toml convert --corner NAME --at vdd=1.62,1.98 --at temp=-40,105``, outside CI, and ``fullscale`` from the ``signoff run`` of the same sources, on the sources with the tap buffer resized against mismatch). ``convert`` is the whole converter on its 16-sample ramp, ``fullscale`` the block runs, whose second launch of the lines follows a conversion of the ramp's most negative input. The corner's own point (ss at -40 C and 1.62 V, ff at 105 C and 1.98 V) is the sign-off corner.

.. list-table::
   :header-rows: 1

   * - Process, temperature, supply
     - Ramp codes (``convert``)
     - Errors
     - Latest decision
     - Zero code (``convert``, ``fullscale``)
     - Precharge time left
     - Full scale times 1.8 V/VDD
   * - tt, -40 C, 1.62 V
     - ``0 0 0 4 10 16 22 28 34 40 46 52 58 63 63 63``
     - 0
     - 21.21 ns
     - 31.5, 31.27
     - 12.10 ns
     - 339.9 mVpp
   * - tt, -40 C, 1.98 V
     - ``0 0 0 3 9 16 22 28 35 41 47 54 60 63 63 63``
     - 0
     - 18.40 ns
     - 32.0, 32.17
     - 16.86 ns
     - 263.8 mVpp
   * - tt, 105 C, 1.62 V
     - ``0 3 8 12 16 20 24 29 33 37 41 46 50 54 58 62``
     - 1
     - 14.82 ns
     - 31.3, 31.21
     - 18.67 ns
     - 463.0 mVpp
   * - tt, 105 C, 1.98 V
     - ``0 0 1 7 13 18 24 30 36 41 47 53 59 63 63 63``
     - 0
     - 12.58 ns
     - 33.3, 33.30
     - 19.42 ns
     - 284.7 mVpp
   * - ss, -40 C, 1.62 V
     - ``0 0 0 4 10 16 22 28 34 40 46 52 58 63 63 63``
     - 0
     - 29.14 ns
     - 31.5, 31.03
     - 2.65 ns
     - 331.4 mVpp
   * - ss, -40 C, 1.98 V
     - ``0 0 0 2 8 15 21 28 34 41 48 53 60 63 63 63``
     - 0
     - 25.16 ns
     - 31.5, 31.30
     - 8.93 ns
     - 256.3 mVpp
   * - ss, 105 C, 1.62 V
     - ``0 0 4 9 14 18 23 28 33 38 42 47 52 56 61 63``
     - 0
     - 19.66 ns
     - 30.8, 30.62
     - 12.38 ns
     - 410.9 mVpp
   * - ss, 105 C, 1.98 V
     - ``0 0 0 4 10 17 23 29 36 42 48 54 60 63 63 63``
     - 0
     - 16.66 ns
     - 32.8, 32.56
     - 17.63 ns
     - 264.3 mVpp
   * - ff, -40 C, 1.62 V
     - ``29 16 12 12 15 19 24 30 36 41 46 53 59 63 63 63``
     - 3
     - 18.18 ns
     - 35.9, 31.74
     - 19.45 ns
     - 348.2 mVpp
   * - ff, -40 C, 1.98 V
     - ``0 0 0 6 12 18 24 30 37 43 49 56 62 63 63 63``
     - 0
     - 13.11 ns
     - 34.2, 33.84
     - 19.56 ns
     - 269.8 mVpp
   * - ff, 105 C, 1.62 V
     - ``6 9 13 16 20 23 26 30 33 36 40 43 46 50 52 56``
     - 2
     - 11.36 ns
     - 31.7, 31.76
     - 19.35 ns
     - 589.7 mVpp
   * - ff, 105 C, 1.98 V
     - ``0 2 7 12 16 21 26 31 36 41 46 50 55 60 63 63``
     - 0
     - 9.60 ns
     - 33.9, 34.01
     - 19.46 ns
     - 334.5 mVpp

The precharge time left before the next sampling edge is shortest at ss, -40 C and 1.62 V (2.65 ns), where every starved node is within 0.953 mV of VDD at that edge (``doc/design_notes.rst``, precharge sized to each cell). Every other point leaves 8.9 ns or more.

Three points fail:

- tt at 105 C and 1.62 V never reaches code 63, and ff at 105 C and 1.62 V reaches neither end, because the full scale grows to 416 and 529 mV at 1.62 V, as wide as the ramp's 416 mV or wider. The sources before the first precharge change read 418.8 and 533.4 mV there, so this is the full scale against supply of the table above, not the precharge.
- ff at -40 C and 1.62 V reads 29, 16 and 12 for its first three samples (three reversals). Its operating point was reached only by true gmin stepping, after direct iteration and dynamic gmin stepping failed, and it left the master bias VBN at 1.155 V and the line biases at 0.68 V. Over the first 125 ns of the transient VBN fell to 0.866 V and the line biases rose to 0.99 V, still moving, so the first conversions ran on unsettled line currents. Nodesets on the three bias nodes, ``itl1=500`` and source stepping in place of gmin stepping gave the same state. With the precharge sized to each cell the same happened (``28 15 11 12 15 ...``, true gmin stepping after dynamic gmin stepping failed), and with the tap buffer resized it reads ``29 16 12 12 15 ...``. The sources before the first precharge change reached their operating point there by dynamic gmin stepping and read ``0 0 0 5 11 17 22 28 34 40 46 52 56 62 63 63`` with no error. This case is open in ``signoff/pending`` (``crossings``).
