CPU time
========

Every figure below is the CPU time of one ngspice thread, read from ``/usr/bin/time``, the shell's ``time`` around ``signoff sim``, or ngspice's own ``rusage``. No test gates on these numbers.

The machine has 8 cores and 24 GB. A whole-converter run of ngspice holds about 2.5 GB and a run of the Vernier alone about 2.3 GB, because every kit device instance carries its own copies of the binned models. Runs are bound by memory bandwidth as much as by the cores, so the same run takes two to three times the CPU when seven others share the machine. The table gives the conditions of each figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU time
   * - convert, one 17-conversion run (first Vernier cut)
     - ``signoff sim ... convert --corner tt``, single deck
     - 16.4 min
   * - convert, four parts of five conversions, first cut
     - ``signoff sim ... convert --corner tt``, parts in parallel, little other load
     - 48.6 min in all, about 12 min a part, 22 min wall
   * - convert, four parts of five conversions, with idle nodesets and ``xtrtol=7``
     - ``signoff sim ... convert --corner tt``, parts in parallel beside three other runs
     - 186 min in all, about 46 min a part, 47 min wall
   * - convert, one part of five conversions under a whole ``signoff run``
     - clean-clone run of ``.ci/run``, part0 at each corner, eight runs sharing the machine
     - about 45 to 50 min a part at tt, ss_cold and ff_hot, so about 3 hours a corner with the parts in sequence
   * - operating point of the whole converter without nodesets (no XSPICE devices)
     - scratch deck at tt, ``op`` alone
     - 605 s, of which 577 s of analysis
   * - operating point of the whole converter with idle nodesets (no XSPICE devices)
     - scratch deck at tt, ``op`` alone
     - 122 s, of which 106 s of analysis
   * - one conversion of the whole converter, 64 ns, ``trtol`` 1 against 7
     - scratch decks at tt with the encoder, four runs sharing the machine
     - 5137 against 3235 time points, 1047 s against 753 s
   * - vtc
     - ``signoff sim ... vtc --corner tt``
     - about 16 s alone, 47 s beside other runs
   * - offset
     - one mismatch sample
     - about 5 s
   * - startup
     - ``signoff sim ... startup --corner tt``
     - about 3 s
   * - fullscale (four conversions of the whole converter)
     - ``signoff sim ... fullscale --corner tt``
     - about 11 min with little other load (first cut), 32.5 min beside seven other runs (with idle nodesets)
   * - vernier_steps (one run, part of linearity)
     - first cut, little other load
     - about 3 min
   * - detector_offsets (one run, part of linearity)
     - first cut (67 cycles of 4 ns, 5 ps step), little other load
     - about 5 min
   * - detector_offsets (one run, part of linearity)
     - current deck swept over 104 cycles of 2 ns with a 20 ps step, beside seven other runs
     - 1001 s

The single-deck ``convert`` run took more than the 15 minutes that one corner may take, so the bench was split into four parts, each preceded by a conversion at the input before its first sample (design-review finding DR-5). Four parts in parallel at each of three corners then needed about 30 GB, more than the machine has, and the parts now run one after another. A corner of ``convert`` therefore takes four times the wall time of a part, and the bench's time-out in ``signoff/lanetimeadc.toml`` is 240 minutes. ``fullscale`` and ``linearity`` have 90 minutes.

A whole ``signoff run`` simulates ``convert`` at three corners, ``linearity`` at three corners and with 10 mismatch samples, ``fullscale`` at three corners, 20 offset samples, the short benches and the planted start-up fault. With the first cut one such run took 273 CPU minutes and 38.5 minutes of wall time on 8 cores with little other load. CI takes far longer than the 30 minutes it aims at, and the convert parts set its length: in a clean-clone run of ``.ci/run`` each convert part took 45 to 50 minutes beside seven other runs, so the three corners of ``convert`` take about three hours.
