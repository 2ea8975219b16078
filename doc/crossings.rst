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

The full scale misses at every crossing. The VTC gain follows the beta multiplier's current and the MIM corner, as it should, but the step does not follow it, because the starving source of a delay cell works partly in triode and the restoring inverter trips well past mid-supply (``doc/design_notes.rst``, the note on full scale against supply). At the three sign-off corners these effects largely cancel, which is why the ``fullscale`` row is met there and not here. The VTC's deviation from a line also misses at 1.62 V with fast devices at 105 C. ``convert`` and ``linearity`` were not run at the crossings. These cases are listed in ``signoff/pending`` under ``crossings`` until the cells are mended.
