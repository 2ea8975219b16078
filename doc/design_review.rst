Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation against the specification and the PDK's model files. No simulation was run in the review. The table keeps each finding with the fix that the plan now carries and the test or run that covers it. A run that is named here but has not been made yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - DR-1
     - serious
     - The detectors loaded the lines unequally (a fast tap drove a clock pin, a slow tap one data gate, and a detector input sat on a slow starved node). A one-line delay counts about five times in full scale, so 15 ps of difference at ss_cold gave 273 mVpp normalized.
     - Every delay cell drives an identical tap buffer, every tap carries the same load, and no detector touches a starved node. Slow, fast and mid-scale cells are one cell with different bias.
     - The ``fullscale`` row at tt, ss_cold and ff_hot. The ``linearity`` bench prints ``slow_cell_ps`` and ``fast_cell_ps`` at each corner.
   * - DR-2
     - serious
     - Block runs that launched START and STOP together measured stages past mid-scale with their detector already fired, so the model's full scale came out about 40% high.
     - Tap buffers isolate the timing node. Stage steps are taken with START leading at every stage.
     - ``linearity`` takes its stage steps from ``vernier_steps`` with START leading by 4 ns. ``vernier_steps`` also launches with START leading by 1.6 ns, and the two sets of stage delays are compared in ``doc/design_notes.rst``. The model comparison (``model_agreement``) is pending.
   * - DR-3
     - serious
     - The offset budget left out the top-plate parasitic charge and the trip inverter referred through (C_S + Cp)/C_S, so the sum reached 6.1 to 6.9 mV.
     - Offset budgeted on the discharged charge, aiming at 4.5 mV.
     - The ``offset_sigma`` row (20 samples at tt). ``vtc`` prints ``ramp_ns``, the ramp time at zero input. The 200-sample run outside CI is pending.
   * - DR-4
     - serious
     - With 250 and 200 ps cells the last detector decided 34 to 39 ns after the sample at ss_cold, so code 63 could be lost at the encoder's capture.
     - Cells of about 150 and 100 ps, a mid-scale of 16 fast cells, and a last decision within 30 ns at ss_cold.
     - ``convert`` times every detector's decision in every sample and counts each one later than 30 ns as an error (review case R2-1), and the ``convert_corners`` row needs code 63 at ss_cold. It is not closed yet: at ss_cold the top samples read 51 and 53, because the Vernier step does not track the VTC gain there, and at tt a detector near its threshold already decided 28.3 ns after the sample (``signoff/pending``).
   * - DR-5
     - serious
     - The whole converter needs 20 to 45 CPU minutes a corner, so CI could pass 30 minutes.
     - ``convert`` is timed before the other benches are written, and split into four parts if one corner takes over 15 minutes. The parts run one after another, because four parallel parts at three corners need more memory than the machine has.
     - ``doc/cpu_time.rst`` and CI's own time. CI is still far over its 30-minute aim.
   * - DR-6
     - serious
     - Full scale read from codes near plus and minus half scale saturates at ss_cold, so every part under about 300 mVpp reads the same passing value.
     - Full scale comes from edge times. The gain comes from the edge spacing at plus and minus 100 mV and the step from tap arrival times at taps 0 and 62. No code is read.
     - The tcltests fullscale-2.1 to fullscale-2.3 and posts-3.2 (a 280 mVpp part reads 280 mVpp, also through the post script on a log whose half-scale codes are 0 and 63). The planted slow-cell MIM fault is pending.
   * - DR-7
     - moderate
     - The start-up figure compared the bias with its own final value, so a bias that never starts read 0%. The 1.62 V crossing could fall on the ramp's last point.
     - The crossing time is computed from the ramp, and a bias that ends below half its design current reads 100%.
     - The ``startup`` bench and the planted fault ``tests/faults/startup_open.patch``, which disconnects the start-up branch. ``signoff run`` reads a settle error of 99.96% to 100% with the fault at tt, ss_cold and ff_hot, so ``bias_startup`` fails as it must.
   * - DR-8
     - moderate
     - The unstarved share of the mid-scale delay does not track the bias, so the zero-input code drifted by 1 to 10 LSB across corners.
     - A matched chain of the same unstarved stages in the START path cancels that share.
     - ``fullscale`` prints ``zero_code`` at every corner. It is not closed yet: the zero-input code is 24.5 at tt, because each trim-chain stage is slower than the unstarved share it cancels (``signoff/pending``). The model's lowest and highest tone codes are pending.
   * - DR-9
     - moderate
     - The MIM model moves the edge term as well as the area term, so different capacitor shapes do not hold their ratio.
     - One MIM unit of one W and L for C_S and the delay cells, with C_S an integer number of units.
     - The schematics of ``vtc_half`` and ``delay_cell``, and ``fullscale`` at ss_cold and ff_hot.
   * - DR-10
     - moderate
     - Cell mismatch accumulates along the line into INL, so 7% of parts fell below 31 dB in a 200-part estimate.
     - Stage-step sigma of at most 6.5 ps. The model bench will report the SNDR of each linearity mismatch sample.
     - The ``dnl_mismatch`` rows (10 samples), not measured yet because the detector offset sweep fails in some mismatch samples. The model bench is pending.

Second review
-------------

A second reading of the plan and the specification, again without simulation, found the case below. It held for the plan, so the fix is in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R2-1
     - serious
     - At ss_cold with the 130% input that makes STOP latest, the plan's own figures leave almost none of the 30 ns decision window. A detector deciding at 34 ns still gives the right code in ``convert``, whose RTL encoder has no gate delay, while the encoder flow given its 10 ns passes on a short input path. Together they need 42 ns, so the real encoder can register a wrong code at 40 ns while every row passes.
     - ``convert`` times every detector's decision in every sample and counts each one later than 30 ns after the sampling edge, or never made, as an error, at every corner. The encoder flow must constrain ``therm[62:0]`` with the same 30 ns maximum input delay from the falling clock edge.
     - The ``convert_typical`` and ``convert_corners`` rows, through ``errors`` and the printed ``late_decisions`` and ``t_last_ns``. The tcltests ramp_codes-5.1 to 6.5 and posts-4.5 to 4.9. The encoder flow and its input-delay constraint are not built yet (``signoff/pending``).
