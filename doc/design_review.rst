Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation against the specification and the PDK's model files. No simulation was run in the review. The table keeps each finding with the fix that the plan now carries and the test or run that covers it. Findings DR-17 to DR-28 and DR-35 to DR-37 came later, from reading the transistor cuts and their runs, and their fixes are in the design. A run that is named here but has not been made yet is listed in ``signoff/pending``.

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
     - Every delay cell drives an identical tap buffer, every tap carries the same load, and no detector touches a starved node. Slow, fast and mid-scale cells share every device and differ only in their count of MIM units (DR-17).
     - The ``fullscale`` row at tt, ss_cold and ff_hot, which prints ``slow_cell_ps`` and ``fast_cell_ps`` at each corner (159.8 and 110.8 ps at tt, 275.9 and 185.9 ps at ss_cold, 106.2 and 76.8 ps at ff_hot).
   * - DR-2
     - serious
     - Block runs that launched START and STOP together measured stages past mid-scale with their detector already fired, so the model's full scale came out about 40% high.
     - Tap buffers isolate the timing node. Stage steps are taken with START leading at every stage.
     - ``vernier_steps`` (part of ``fullscale`` and ``linearity``) launches with START leading by 4 ns, so START leads at every stage. The first cut's comparison with a 1.6 ns lead is in ``doc/design_notes.rst``. The ``model`` bench fits its model to the same launch, and ``model_agreement`` reads 0.06% at tt.
   * - DR-3
     - serious
     - The offset budget left out the top-plate parasitic charge and the trip inverter referred through (C_S + Cp)/C_S, so the sum reached 6.1 to 6.9 mV.
     - Offset budgeted on the discharged charge, aiming at 4.5 mV.
     - The ``offset_sigma`` row (20 samples at tt). ``vtc`` prints ``ramp_ns``, the ramp time at zero input. The 200-sample run of ``make sweeps`` reads 6.03 mV (``doc/sweeps.rst``).
   * - DR-4
     - serious
     - With 250 and 200 ps cells the last detector decided 34 to 39 ns after the sample at ss_cold, so code 63 could be lost at the encoder's capture.
     - Cells of about 150 and 100 ps, a mid-scale of 16 fast cells, and a last decision within 30 ns at ss_cold.
     - ``convert`` times every detector's decision in every sample and counts each one later than 30 ns as an error (review case R2-1), and the ``convert_corners`` row needs code 63 at ss_cold. The latest decision is 15.6 ns at tt, 27.3 ns at ss_cold and 9.8 ns at ff_hot, with no error at any corner.
   * - DR-5
     - serious
     - The whole converter needs 20 to 45 CPU minutes a corner, so CI could pass 30 minutes.
     - ``convert`` is timed before the other benches are written. The split into four parts that the first cut tried cost more CPU in all and did not land; DR-12 replaces it.
     - ``doc/cpu_time.rst`` and CI's own time.
   * - DR-6
     - serious
     - Full scale read from codes near plus and minus half scale saturates at ss_cold, so every part under about 300 mVpp reads the same passing value.
     - Full scale comes from edge times. The gain comes from the edge spacing at plus and minus 100 mV and the step from tap arrival times at taps 0 and 62. No code is read.
     - The tcltests fullscale-2.1 to fullscale-2.3 and posts-3.2 (a 280 mVpp part reads 280 mVpp, also through the post script on a log whose half-scale codes are 0 and 63). The planted slow-cell MIM fault was dropped for CI time (DR-27), because this test covers the failing case.
   * - DR-7
     - moderate
     - The start-up figure compared the bias with its own final value, so a bias that never starts read 0%. The 1.62 V crossing could fall on the ramp's last point.
     - The crossing time is computed from the ramp, and a bias that ends below half its design current reads 100%.
     - The ``startup`` bench and the planted fault ``tests/faults/startup_open.patch``, which disconnects the start-up branch. ``signoff run`` reads a settle error of 99.96% to 100% with the fault at tt, ss_cold and ff_hot, so ``bias_startup`` fails as it must.
   * - DR-8
     - moderate
     - The unstarved share of the mid-scale delay does not track the bias, so the zero-input code drifted by 1 to 10 LSB across corners.
     - A matched chain of the same unstarved stages in the START path cancels that share.
     - ``fullscale`` prints ``zero_code`` at every corner: 31.6, 31.0 and 33.5 at tt, ss_cold and ff_hot (``signoff/pending``, key ``midscale``, for ff_hot). The ``model`` bench prints the tone's lowest and highest codes: 2 and 60 at tt and ss_cold, 4 and 62 at ff_hot.
   * - DR-9
     - moderate
     - The MIM model moves the edge term as well as the area term, so different capacitor shapes do not hold their ratio.
     - One MIM unit of one W and L for C_S and the delay cells, with C_S an integer number of units.
     - The schematics of ``vtc_half`` and ``delay_cell``, and ``fullscale`` at ss_cold and ff_hot.
   * - DR-10
     - moderate
     - Cell mismatch accumulates along the line into INL, so 7% of parts fell below 31 dB in a 200-part estimate.
     - Stage-step sigma of at most 6.5 ps. The model bench will report the SNDR of each linearity mismatch sample.
     - The ``dnl_mismatch`` row over 10 samples at tt, and the ``model`` bench on each of the same 10 mismatch sets in ``make sweeps``, whose SNDR read 33.90 to 35.22 dB (``doc/sweeps.rst``).
   * - DR-11
     - serious
     - At ss_cold with the 130% input that makes STOP latest, the plan's figures leave almost none of the 30 ns decision window; a decision at 34 ns gives the right code with the delay-free RTL encoder while the real encoder would register a wrong one at 40 ns (also review case R2-1 below).
     - Faster cells (160 and 111 ps at tt), a mid-scale of four nine-unit cells and one two-unit cell against five fast cells, and every decision later than 30 ns after CLK falls counts as an error.
     - ``convert`` at tt, ss_cold and ff_hot: ``errors`` counts late decisions, and ``t_last_ns`` prints the latest one. ``encoder_flow`` constrains ``therm[62:0]`` to arrive 30 ns after the falling edge. With the drawn VTC core the latest decision at ss_cold reads 30.39 ns, so ``convert_corners`` is open there (``signoff/pending``).
   * - DR-12
     - serious
     - The first build did not land: its CI run passed the 120-minute limit, and a 10 ps step argument runs several times slower than 0.1 ns on the lines.
     - A budget of 100 CPU minutes for ``signoff run`` (CI within 60 minutes on 2 cores), each bench timed when written with minutes about three times its time, ``convert`` as one run with a 0.1 ns step argument, no parallel split.
     - ``doc/cpu_time.rst``, with the wall time of a clean-clone ``.ci/run`` on 2 cores. ``convert`` runs with KLU and device bypass; the finer-step and no-bypass comparison for the picosecond benches is in ``doc/design_notes.rst``.
   * - DR-13
     - moderate
     - A d_cosim port wider than 32 bits passes only its low 32 bits, so the encoder saw stages 32 to 62 as zero.
     - The co-simulation wrapper ``rtl/encoder_cosim.sv`` has three 21-bit thermometer ports.
     - ``convert`` reaching code 63 at tt.
   * - DR-14
     - serious
     - The first CPU budget left out the model's block runs, the per-sample SNDR and the fault reruns, and came to 119 to 143 CPU minutes.
     - Every run in CI is priced, including the fault's reruns, within 100 CPU minutes.
     - ``doc/cpu_time.rst``.
   * - DR-15
     - moderate
     - The latest decision follows the STOP path, and a 0.5 ns trim chain cannot cancel the unstarved share of a 40-cell fast mid-scale, which moves the zero-input code by about 14 LSB.
     - A mid-scale of matched chains: four nine-unit cells and one two-unit cell in the STOP path against five fast cells in the START path, all on the fast line's bias, so the unstarved shares cancel and the difference is a count of MIM units.
     - ``fullscale`` prints ``zero_code`` at every corner; ``convert`` prints the latest decision time.
   * - DR-16
     - moderate
     - Detector dummies on every tap, mid-scale included, would bring the lines' switched capacitance to about 5.9 pF, over their power share.
     - The mid-scale taps carry no detector dummies.
     - ``convert``'s ``power_mw`` at tt.
   * - DR-17
     - serious
     - The step did not follow the VTC gain across corners (2.59 and 0.42 times against 1.84 and 0.50), because the line currents lost their 3:2 ratio in short-channel mirrors, the node under the input switch shared 21 to 28% of the starved charge, and the swing to the trip level moved with the corner.
     - Slow, fast and mid-scale cells carry one starving current from identical line biases and differ only in their count of MIM units, so the step is one unit of charge over that current and every share that does not scale with the MIM count cancels. The line bias mirrors are long or wide, and its trim pair runs in strong inversion.
     - The ``fullscale`` row at tt, ss_cold and ff_hot, which prints both cell delays. A scratch chain of the new cells, run outside the project, is recorded in ``doc/design_notes.rst``.
   * - DR-18
     - serious
     - With 260 and 210 ps cells the STOP path took 39.97 ns at ss_cold, so 400 decisions came after 30 ns.
     - A mid-scale of four nine-unit cells against four fast cells, faster cells, and a line reset that needs no falling-edge wave.
     - ``convert`` at tt and ss_cold (``errors``, ``t_last_ns``).
   * - DR-19
     - serious
     - A detector at its threshold took 17 ns to decide at tt and once never decided.
     - The StrongARM compares D with a reference leg at VDD, its cross-coupled pair is LVT, and a NOR latch behind low-trip inverters is asserted only after a full split.
     - The design bench ``benches/detector.sp`` (outside CI) at tt, ss_cold and ff_hot, latest decision 576, 872 and 461 ps at 0.01 ps from the threshold; ``convert``'s late decisions.
   * - DR-20
     - serious
     - Single small line reference devices moved the step from 32 to 54 ps over 10 mismatch samples.
     - A line reference error moves the step (twice its size for the slow line, once for the fast line) and so full scale, but it adds no DNL. The PMOS mirror is wide and long, but the master mirror is one bias_core unit and the line diode sits at the starving-source density, so their area is limited (``signoff/pending``, key ``line_reference_sigma``).
     - ``dnl_mismatch`` over 10 samples (linearity bench).
   * - DR-21
     - serious
     - The linearity bench took about 20 CPU minutes a run, and its shared-source detector sweep voided mismatch samples.
     - One launch of the lines and detector thresholds by bisection, each detector driven by its own tap buffers.
     - The linearity bench in CI; ``doc/cpu_time.rst``.
   * - DR-22
     - moderate
     - Device bypass moved the step by a third at ff_hot.
     - A bench keeps bypass only where a run without it gives the same codes within 1 and the latest decision within 0.5 ns.
     - The comparison in ``doc/cpu_time.rst``: on the schematic core, without bypass the codes move by at most one and the latest decision by at most 0.15 ns at every corner. On the drawn core at ss_cold, where the latest decision is already past 30 ns, a run without bypass read 75 errors against 4 with it, so the condition fails there (``signoff/pending``, key ``bypass_check``).
   * - DR-23
     - moderate
     - The offset sigma read 5.97 mV against 6 mV on the schematic, and extraction adds top-plate capacitance.
     - The first output inverter, whose threshold mismatch over the slow trip edge gave 3.6 mV, is 16 times the minimum area, which brought the schematic to 4.53 mV over 20 samples without lengthening the ramp (``doc/design_notes.rst``).
     - ``offset_sigma`` at 20 samples on the drawn core (4.22 mV); the 200-sample run of ``make sweeps`` reads 5.22 mV on the drawn core (``doc/sweeps.rst``).
   * - DR-24
     - moderate
     - Whole-converter runs in parallel needed 38 GB.
     - ``fullscale`` became two short block runs, and ``make test`` caps ``signoff run -j``.
     - ``doc/cpu_time.rst`` with CPU time and peak memory.
   * - DR-25
     - serious
     - The restoring inverter's edge into the next cell is about as long as a fast cell's starved share, so a reset driven by that edge conducts during the ramp.
     - The reset is its own phase (ARM from ``line_reset``), and an arming switch in series with the input switch keeps the starving source from fighting the precharge.
     - ``convert`` at tt and ss_cold; the cell design notes.
   * - DR-26
     - serious
     - The node between a starving device and its switch is drained to 0 V between conversions and recharged from the starved node at each edge, a share that follows VCN.
     - That charge is the same in a slow and a fast cell, because the cells differ only in MIM count, so it cancels in the step.
     - The ``fullscale`` row at every corner.
   * - DR-27
     - serious
     - The CPU budget of 130 minutes left runs out.
     - A budget of 140 CPU minutes (aim 110) with every bench and fault measured.
     - ``doc/cpu_time.rst``.
   * - DR-28
     - moderate
     - A falling-edge reset wave could shrink a pulse to nothing before the last taps.
     - There is no falling-edge wave any more: ``line_reset`` precharges every cell at once after both lines have fired and CLK is high, and releases them when CLK falls.
     - ``convert`` at tt and ss_cold (a line left unreset would give no edge in the next conversion).
   * - DR-35
     - moderate
     - A code depended on the previous sample. At ss_cold a late conversion left 2.5 ns of precharge, the mid-scale cells needed 10 ns.
     - Wider precharge PMOS, equal in both mid-scale paths.
     - ``convert_zero_code``; ``vernier_steps`` after a late conversion; the history sequence with and without bypass (``doc/cpu_time.rst``).
   * - DR-36
     - moderate
     - That wide precharge put the converter's power with its encoder at 1.206 mW.
     - Precharge sized to each cell, equal in slow and fast cells.
     - ``power_with_encoder``; ``precharge_settled`` rows; mismatch samples in ``make sweeps``.
   * - DR-37
     - moderate
     - DNL under mismatch met 0.8 LSB only by its draws (0.834 LSB over 60). The narrowest tap-buffer NMOS moved its tap 3.8 ps a sigma.
     - Tap buffer NMOS W=0.84, PMOS W=0.42.
     - ``dnl_mismatch_sweep`` over 60 samples in ``make sweeps``.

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
     - The ``convert_typical`` and ``convert_corners`` rows, through ``errors`` and the printed ``late_decisions`` and ``t_last_ns``. The tcltests ramp_codes-5.1 to 6.5 and posts-4.5 to 4.9. ``encoder_flow`` (``flow/encoder/constraint.sdc``) sets the 30 ns input delay from the falling edge, and its slow setup slack reads 1.68 ns.
