CPU time
========

Every figure below is the CPU time of one ngspice thread, read from the shell's ``time`` around ``signoff sim`` or ``signoff run``, or from the per-run lines that the command benches print (``linearity: vernier_steps took ... CPU s``). Peak memory is the largest resident size of each deck's ngspice process, sampled every 2 s with ``ps`` while the runs went. No test gates on these numbers. The budget is 140 CPU minutes for a whole ``signoff run``, aiming at 110, so that ``.ci/run`` ends within 80 minutes on 2 cores.

A whole-converter run of ngspice holds about 2.5 GB, because every kit device instance carries its own copies of the binned models. ``make test`` runs one simulation a core, and at most six at once (about 15 GB), because an explicit ``-j`` overrides the core count that signoff would take from the CPU affinity.

Benches in CI
-------------

The block-run times are the per-run lines of the clean-clone run at commit 7d778b0 (two cores, two runs at once, other runs on the remaining cores for part of it). The other times were measured on earlier sources on the 8-core machine, with up to eight runs sharing it, so they are upper figures. A bench that reads a block run filed by another bench (Shared block runs, below) spends no CPU on it.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
     - Peak memory
     - Runs in CI
     - CPU in CI
     - ``minutes``
   * - convert (17 conversions, 720 ns, 0.1 ns step argument, KLU with device bypass; at tt the encoder's 83 standard cells on transistors too)
     - 12.9 min at tt, 11.4 and 9.5 min at ss_cold and ff_hot (wall time of each run in a ``signoff run`` outside CI, seven runs on eight cores)
     - 2.5 GB, and up to 2.9 GB at tt (the peak of the clean-clone run at commit b167cad)
     - 3 (tt, ss_cold, ff_hot)
     - 34 min
     - 40
   * - fullscale (``vtc`` and ``vernier_steps`` with two launches of the lines, KLU without bypass, 20 ps step argument on the lines, 25 ps on the VTC)
     - ``vernier_steps`` 1.5 to 2.3 min; ``vtc`` read from the ``vtc`` bench
     - 2.4 GB (``vernier_steps``)
     - 15 (three corners, and 1.62 and 1.98 V by -40 and 105 C of each; 13 distinct)
     - 23.8 min
     - 10
   * - linearity (``vtc`` 0.4 to 0.5 min, ``vernier_steps`` 1.5 to 2.3 min, ``detector_offsets`` 1.1 to 1.5 min)
     - 3.4 min a mismatch sample; at the corners ``detector_offsets`` alone
     - 2.4 GB (``vernier_steps``), 1.6 GB (``detector_offsets``)
     - 13 (three corners and 10 mismatch samples at tt)
     - 37.6 min
     - 16
   * - vtc (command bench since the runs are shared)
     - 0.4 to 0.5 min
     - 0.1 GB
     - 15 (13 distinct)
     - 5.3 min
     - 2
   * - offset
     - 8 s
     - 0.1 GB
     - 20 samples at tt
     - 2.7 min
     - 1
   * - startup
     - 4 s
     - 0.1 GB
     - 3, and 3 more for the planted fault ``startup_open``
     - 0.4 min
     - 1
   * - model (``.noise`` of one half-cell, Icarus on 4096 samples, SNDR; the block runs read from ``linearity``)
     - about 1 s, and 3.5 to 4.1 min a run of the planted fault ``model_mid_source_wide``, which shares nothing
     - 2.4 GB (``vernier_steps``)
     - 3, and 3 more for the fault (sndr is a three-corner row)
     - 11.6 min, all of it the fault's
     - 16
   * - encoder_sim (Icarus)
     - 1 s
     - below 0.1 GB
     - 1, and 1 more for the planted fault ``encoder_bit2_tap``
     - below 0.1 min
     - 1
   * - encoder_flow (stock ORFS flow, route 31 s, and three OpenSTA sessions)
     - 1.6 to 2.1 min
     - 0.6 GB
     - 1
     - 2 min
     - 6
   * - bias_core, vtc_clock and vtc_half configurations (DRC, LVS, extraction and one row each; vtc_half's layout fault)
     - 11, 10 and 44 s of CPU for each whole ``signoff run``
     - 0.4 GB
     - 3 configurations, and the fault's DRC and LVS rerun
     - about 1.5 min
     - 1, 1 and 2
   * - Total
     -
     -
     -
     - 117.9 CPU minutes for the whole clean-clone ``.ci/run`` at commit 7d778b0, build and tcltests included, and 147.8 for the same work at commit 397794c on a slower spell of the machine
     -

The clean-clone run below is the one that counts for CI. One earlier ``signoff run -j 8 signoff/lanetimeadc.toml`` of the sources before the line launch was shortened took 17 min 51 s of wall time and 114.7 CPU minutes. Shortening the launch from 50 ns to 33 ns of simulated time cut ``fullscale`` from 3.3 to 2.5 CPU minutes a corner and left its figures within 0.1%.

Device bypass
-------------

``convert`` keeps KLU with device bypass. The same bench without bypass (KLU alone, in a copy of the sources outside the repository) gave ramp codes within one code of the bypass run at every corner and a latest decision within 0.15 ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes with bypass
     - Codes without bypass
     - Latest decision with and without (ns)
   * - tt
     - 0 0 0 4 10 16 22 28 34 40 46 51 57 63 63 63
     - 0 0 0 4 10 16 22 28 34 40 46 52 57 63 63 63
     - 15.56 and 15.67
   * - ss_cold
     - 0 0 0 0 5 11 18 25 31 37 43 49 55 60 63 63
     - 0 0 0 0 5 12 18 24 31 37 43 49 55 61 63 63
     - 27.33 and 27.48
   * - ff_hot
     - 0 1 7 11 16 21 26 31 36 41 46 50 56 60 63 63
     - 0 1 6 11 16 21 25 31 36 41 46 51 56 61 63 63
     - 9.78 and 9.88

Without bypass ``convert`` took 13.8 CPU minutes at tt, run alone, against about 11.7 with bypass.

The table above is the schematic core. The drawn core (``vtc_half``, ``vtc_clock`` and ``bias_core`` extracted) was compared at the two extremes with ``signoff sim`` on a copy of the sources outside the repository whose ``convert.sp`` has ``.options klu`` only:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes with bypass
     - Codes without bypass
     - Latest decision with and without (ns)
   * - ss_cold
     - 0 0 0 0 0 0 0 7 15 23 31 38 46 53 60 63 (4 late decisions)
     - 0 0 63 4 0 8 0 6 0 17 24 33 40 48 55 63 (75 errors)
     - 30.39 and 30.85
   * - ff_hot
     - 0 1 6 11 16 21 26 31 36 41 46 51 55 61 63 63
     - 0 0 5 11 16 20 26 31 36 41 46 51 55 61 63 63
     - 11.05 and 11.50

At ff_hot the two runs agree within one code and 0.45 ns. At ss_cold, where the lines finish after their 30 ns window, they do not, so the comparison stays open there (``signoff/pending``, key ``bypass_check``).

After the trip PMOS was resized, the comparison was repeated on the drawn core at all three corners (``signoff sim`` of ``convert`` on a copy of the sources outside the repository with ``.options klu`` only, three runs at once on four cores):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes without bypass
     - Latest decision with and without (ns)
   * - tt
     - 0 0 0 4 10 16 22 28 34 40 46 52 59 63 63 63
     - 15.64 and 15.75
   * - ss_cold
     - 0 0 0 0 0 5 13 20 27 33 40 47 53 59 63 63
     - 28.88 and 28.90
   * - ff_hot
     - 0 2 6 11 16 21 26 31 36 41 46 51 56 60 63 63
     - 9.56 and 9.61

Both runs give no error at any corner, and the latest decisions agree within 0.11 ns. The clean-clone run with bypass read 0 0 0 4 10 16 22 28 34 40 46 52 58 63 63 63 at tt, 0 0 0 0 0 5 12 20 27 33 40 47 53 60 63 63 at ss_cold and 0 1 7 11 16 21 26 31 36 41 46 50 55 60 63 63 at ff_hot, so the codes agree within one code at every corner and the bypass condition holds.

After the precharge change (cells with wider precharge devices and the lead cells), ``convert`` without bypass (``.options klu`` only, ``signoff sim`` on a copy of the sources outside the repository, three runs at once on three cores beside the clean-clone run) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes without bypass
     - Latest decision with and without (ns)
   * - tt
     - 0 0 0 4 10 16 22 28 35 41 47 53 58 63 63 63
     - 15.81 and 15.88
   * - ss_cold
     - 0 0 0 4 10 15 21 28 33 39 45 51 57 63 63 63
     - 29.26 and 29.30
   * - ff_hot
     - 0 2 6 11 16 21 26 31 36 42 46 51 56 60 63 63
     - 9.71 and 9.76

With bypass the clean-clone run read ``0 0 0 4 10 16 22 28 35 41 47 53 59 63 63 63`` at tt, ``0 0 0 3 9 16 21 28 33 40 45 51 57 63 63 63`` at ss_cold and ``0 2 7 12 17 21 26 31 36 41 46 50 55 60 63 63`` at ff_hot. Both runs give no error at any corner, the codes agree within one code and the latest decisions within 0.07 ns, so the bypass condition holds on the changed cells.

Shorter block runs
------------------

Three changes cut the block runs that ``linearity``, ``model`` and ``fullscale`` share, each checked against the setting it replaced on copies of the clean-clone run's decks at tt (``ngspice -b`` on one core, CPU from ``/usr/bin/time``):

.. list-table::
   :header-rows: 1

   * - Change
     - CPU before and after
     - Figures against the old setting
   * - ``vtc``: step argument 25 ps instead of 10 ps
     - 56 s and 22 s
     - Every dt within 0.6 ps of a 2 ps run at tt, and within 0.4 ps of a 5 ps run at ss_cold and at ff_hot (the 10 ps setting was within 0.2 and 0.3 ps). A 50 ps step took 13 s but moved dt by up to 1.4 ps.
   * - ``vernier_steps``: the launch ends once both last taps are past 1.2 V (``stop when``)
     - 112 s and 75 s at tt
     - Every tap delay identical. A 40 ps step argument instead of 20 ps saved only 7 s more and moved taps by up to 12 ps, so it was not taken.
   * - ``detector_offsets``: 9 halvings of the 204.8 ps bracket instead of 12, to a 0.4 ps bracket
     - 116 s and 68 s (mismatch sample 10)
     - Every offset within 0.25 ps (mean 0.11 ps), no detector missed or undecided

``signoff sim signoff/lanetimeadc.toml linearity --corner tt`` with all three changes then read DNL 0.0378 LSB, INL 0.335 LSB and full scale 298.04 mV (0.0384, 0.327 and 297.99 in the clean-clone run), and at ss_cold 0.0174 LSB, 0.123 LSB and 296.46 mV (0.0167, 0.121 and 296.49). Over the 10 mismatch samples at tt the worst DNL read 0.738 LSB (sample 9) against 0.733 LSB, with no missing code. These runs shared two cores with up to six other runs, so their 3.3 to 4 CPU minutes a run are upper figures.

Back-to-back block runs
-----------------------

``vernier_steps`` launches the lines twice, so it simulates about 55 to 60 ns where the single launch took 20 to 33 ns. At tt ``.options klu`` cut one run from 296 to 169 CPU s (three runs sharing the machine) with every printed figure the same to six digits. Cutting the armed wait before the first launch to 2 ns saves about 12% of the simulated time; against the run before it the step moved by at most 0.1% and the zero-input code by at most 0.03 LSB. A 25 ps step argument saved about 10% more but moved the step at ss_cold by 0.5%, and KLU in the VTC deck saved 6%, so neither was taken.

History sequence
----------------

Design-review finding DR-35 asks for one whole-converter sequence that converts the same input after different previous samples, with and without device bypass. A copy of ``benches/convert.sp`` outside the repository, whose inputs were replaced by the differential sequence 0, -208, 0, 0, 0, +208, 0, -208, +120, 0, +120, +208, +120, -208, -120, +208, -120 mV (one level a conversion, the first discarded as in ``convert``), ran through ``signoff sim signoff/lanetimeadc.toml convert --corner NAME`` on the sources before the tap buffer was resized (VTC core and bias extracted), once with ``.options klu bypass=1`` as in CI and once with ``.options klu`` only. The codes were read from the deck's own ``code_`` lines, because ``convert_post`` judges a ramp and stops on this sequence.

.. list-table::
   :header-rows: 1

   * - Corner, solver
     - 0 mV after -208, 0, 0, +208
     - +120 mV after -208, 0, +208
     - -120 mV after -208, +208
   * - tt, bypass
     - 32, 31, 31, 31
     - 58, 57, 58
     - 5, 5
   * - tt, no bypass
     - 31, 31, 31, 32
     - 58, 58, 58
     - 5, 5
   * - ss_cold, bypass
     - 30, 30, 31, 31
     - 57, 57, 57
     - 5, 5
   * - ss_cold, no bypass
     - 30, 30, 31, 31
     - 57, 57, 57
     - 4, 4
   * - ff_hot, bypass
     - 33, 34, 33, 34
     - 54, 54, 54
     - 12, 12
   * - ff_hot, no bypass
     - 33, 34, 33, 34
     - 55, 55, 55
     - 12, 12

At every corner and with either solver, one input reads within one code whatever came before it, and two conversions of 0 mV in a row differ by as much as a change of previous sample does (31 and 31 at tt, 30 and 31 at ss_cold, 34 and 33 at ff_hot), so what is left is the input lying near a code edge, not memory. Bypass moves single codes by one and no history effect appears with it or without it. The six runs ran two to four at once on cores beside a clean-clone CI run and were not timed one by one.

Shared block runs
-----------------

``fullscale``, ``linearity``, ``model`` and ``vtc`` write the same ``vtc`` deck at one corner, and the first three the same ``vernier_steps`` deck, and ``linearity`` and ``model`` the same ``detector_offsets`` deck. ``run_block`` (``scripts/spice_run.tcl``) files the log of each run under the SHA-256 of the deck with every project file it includes written out and its comments dropped, in ``blockruns/`` beside ``spec/`` of the signoff output folder, which signoff empties at every run. A bench that writes a deck already filed, or being simulated by another bench, waits for that log and reads it, and prints where it was made. The header of each run names the corner's model files, temperature, supply and mismatch seed, so a run is only shared where all of these agree: at the three corners, and where a range point is a corner itself (ss at -40 C and 1.62 V, ff at 105 C and 1.98 V). A planted fault runs in its own output folder, so its runs are never shared with the main run's. ``vtc`` is a command bench for this reason, and prints the same figures as the deck did.

The stop condition of ``vernier_steps`` never fired before, because it named a node the deck did not save (``doc/design_notes.rst``, stop condition that never fired); it now ends each run at the second conversion's last tap, with every figure the same.

Finer step
----------

``fullscale`` at tt with a five times smaller step argument (4 ps on the lines, 2 ps on the VTC, in a copy of the sources outside the repository) took 8.8 CPU minutes and read 309.23 mVpp, a step of 49.70 ps and cell delays of 158.77 and 109.07 ps, against 305.08 mVpp, 49.02 ps, 159.78 and 110.76 ps with the CI settings. The CI settings read the full scale 1.4% low.

The same comparison on the DNL of three mismatch samples at tt (5 ps on the lines and the VTC, detector brackets of 0.025 ps at a 2.5 ps step) moved each sample's largest DNL by up to 0.1 LSB and read the step 1.1 to 1.4% larger (``doc/sweeps.rst``, step sizes; ``signoff/pending``, ``linearity_steps``).

Longer records
--------------

``make sweeps`` runs 60 ``linearity`` samples at tt. In the ``signoff run`` of the present sources (three jobs, beside other runs) a sample took 3.3 CPU minutes on average (``vtc`` 17 s, ``vernier_steps`` 111 s, ``detector_offsets`` 70 s), 197 CPU minutes in all, with up to 2.4 GB a run. The Makefile runs it with at most six jobs (about 15 GB). Nine runs at once, in two signoff runs on the same machine, ran it out of memory.

Whole CI run
------------

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 bash .ci/run`` (sources of the landing before this one)
     - 47 min 4 s, 89.3 CPU minutes in all; 179 tcltests passed, 0 failed, and ``signoff run`` ended in ``SIGNOFF OPEN``.
   * - The same on this landing's sources with the model fault in CI
     - 81 min 13 s, 146.5 CPU minutes (8683 s user, 107 s system), peak 2.5 GB a process; 227 tcltests passed, 0 failed. ``signoff run`` spent 3966 s of wall time on its spec group and 853 s on its faults, and ended in ``SIGNOFF FAIL``, because ``startup_open`` patched only the schematic of ``bias_core``, which the converter now simulates from its layout. The fault now patches the drawing script too, and the model fault (three model runs, about 15 CPU minutes) left CI, which brings the estimate to about 131 CPU minutes.
   * - The same on this landing's final sources (start-up fault on the drawn bias_core, model fault out of CI)
     - 69 min 44 s, 137.2 CPU minutes (8117 s user, 114 s system), peak 2.5 GB a process; 227 tcltests passed, 0 failed. ``signoff run`` ended in ``SIGNOFF OPEN`` for ``lanetimeadc`` (only ``convert_corners`` open, at ss_cold), with all three planted faults caught, and in ``SIGNOFF PASS`` for ``bias_core``, ``vtc_clock`` and ``vtc_half``. This is under the 140 CPU minutes allowed and over the 110 aimed at.
   * - The sources of this landing (shorter block runs, model fault in CI, trip PMOS at W=14 L=0.65), ``/usr/bin/time taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME, with other runs on cores 2 to 7
     - 52 min 14 s, 93.3 CPU minutes (5487 s user, 112 s system), peak 2.5 GB a process; 259 tcltests passed, 0 failed. ``signoff run`` ended in ``SIGNOFF PASS`` for ``lanetimeadc``, ``bias_core``, ``vtc_clock`` and ``vtc_half``, with all four planted faults caught.
   * - The precharge change at commit 5544b50 (two launches in ``vernier_steps``), the same command, with up to six design runs of the crossings on cores 2 to 7
     - 88 min 24 s, 158.5 CPU minutes (9384 s user, 126 s system), peak 2.5 GB a process; 271 tcltests passed, 0 failed. ``signoff run`` ended in ``SIGNOFF PASS`` for all four configurations, with every planted fault caught. The 22 ``vernier_steps`` runs took 79 CPU minutes of it (216 s each on average), over the 140 CPU minutes allowed.
   * - The sources of this landing (commit 0d3220d, armed wait of ``vernier_steps`` cut), the same command, with three design runs on cores 5 to 7 for its first 25 minutes
     - 94 min 45 s, 169.8 CPU minutes (10071 s user, 119 s system), peak 2.5 GB a process; 271 tcltests passed, 0 failed. ``signoff run`` ended in ``SIGNOFF PASS`` for all four configurations, with every planted fault caught. This is over the 140 CPU minutes allowed and the 80 minutes aimed at on 2 cores. The 19 ``vernier_steps`` runs of the spec group took 66 CPU minutes.
   * - Commit 7d778b0 (the locked range rows, ``vernier_steps`` ended at its second conversion, block runs shared between benches), the same command, with up to four design runs on cores 2 to 5 for most of it
     - 65 min 20 s, 117.9 CPU minutes (6981 s user, 95 s system), peak 2.5 GB a process; 286 tcltests passed, 0 failed. ``signoff run`` spent 3168 s of wall time on the spec group of ``lanetimeadc`` and 702 s on its faults, and ended in ``SIGNOFF OPEN`` for ``lanetimeadc`` (only ``fullscale_range`` open), with every planted fault caught, and in ``SIGNOFF PASS`` for ``bias_core``, ``vtc_clock`` and ``vtc_half``. The lock check was not applicable there, because the clone had no ``../shared/lock`` beside it. This is within the 140 CPU minutes allowed and the 80 minutes on 2 cores, and over the 110 CPU minutes aimed at. The 23 ``vernier_steps`` runs of the spec group took 41.5 CPU minutes.
   * - Commit 397794c (records and plot script only on top of 7d778b0), the same command on a clean clone beside ``../shared``, so that the lock check ran, with nothing else running on the machine
     - 80 min 36 s, 147.8 CPU minutes (8744 s user, 125 s system), peak 2.5 GB a process; 286 tcltests passed, 0 failed. ``signoff run`` passed the lock check of every configuration, spent 4024 s on the spec group of ``lanetimeadc`` and 758 s on its faults, and ended in ``SIGNOFF OPEN`` for ``lanetimeadc`` (only ``fullscale_range`` open), with every planted fault caught, and in ``SIGNOFF PASS`` for the other three. The same ``vernier_steps`` runs took 147 CPU s each on average against 108 s in the run before, on the same decks, so the machine ran about a third slower; this run is over the 140 CPU minutes and the 80 minutes on 2 cores (``signoff/pending``, ``ci_cpu``).
   * - Commit b167cad (precharge sized to each cell, the encoder's cells on transistors in ``convert`` at tt), the same command on a clean clone beside ``../shared``, with nothing else running on the machine
     - 61 min 36 s, 112.5 CPU minutes (6683 s user, 67 s system), peak 2.9 GB a process; 294 tcltests passed, 0 failed. ``signoff run`` passed the lock check of every configuration, spent 3033 s on the spec group of ``lanetimeadc`` and 619 s on its faults, and ended in ``SIGNOFF OPEN`` for ``lanetimeadc`` (only ``fullscale_range`` open), with every planted fault caught, and in ``SIGNOFF PASS`` for ``bias_core``, ``vtc_clock`` and ``vtc_half``. Its figures equal those of a ``signoff run`` of the same sources on eight cores.
   * - Commit f0825f7 (test and Makefile tidying on top of b167cad), the same command
     - 61 min 30 s, 112.9 CPU minutes; 294 tcltests passed, 0 failed, and the same verdicts.
   * - Commit e1fa429 (tap buffer resized against mismatch), the same command on a clean clone beside ``../shared``, with up to four design runs pinned to cores 2 to 7 for most of it
     - 61 min 12 s, 113.3 CPU minutes (6752 s user, 44 s system), peak 2.9 GB a process; 294 tcltests passed, 0 failed. ``signoff run`` passed the lock check of every configuration, spent 3135 s on the spec group of ``lanetimeadc`` and 499 s on its faults, and ended in ``SIGNOFF OPEN`` for ``lanetimeadc`` (only ``fullscale_range`` open), with every planted fault caught, and in ``SIGNOFF PASS`` for ``bias_core``, ``vtc_clock`` and ``vtc_half``. Its results table equals that of a ``signoff run`` of the same sources on eight cores.
   * - Commit 6bc743e (records on top of e1fa429), the same command, with nothing else running on the machine
     - 62 min 41 s, 115.2 CPU minutes (6869 s user, 45 s system); 294 tcltests passed, 0 failed, and the same verdicts, every planted fault caught.

Design benches outside CI
-------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run that timed it
     - CPU a run
   * - detector (one detector, lead bisected to its threshold and stepped to 0.01 ps either side)
     - ``signoff sim`` on a configuration outside the repository, one corner
     - about 85 s
   * - cells (seven fast and seven slow cells against the VTC)
     - ``signoff sim`` on a configuration outside the repository, three corners at once
     - about 0.4 min
   * - vernier_steps on its own
     - ``signoff sim`` on a configuration outside the repository, tt
     - 2.2 min (50 ns launch)

Where the convert time goes
---------------------------

The first cut's ``rusage all`` after the transient of ``convert`` at tt showed 17,705 circuit equations, about 5 Newton iterations a time point and device evaluation taking most of the time: about 2,500 BSIM4 instances evaluated about 128,000 times. The second cut has about the same count of devices, and its ``convert`` run takes 11.7 CPU minutes at tt against 18.4 for the first cut. Where the difference comes from was not measured. The 0.1 ns step argument caps the time step, so the 720 ns need at least 7,200 points. The operating point takes a few seconds with the idle nodesets, and loading the deck about 12 s.
