CPU time
========

Every figure below is the CPU time of one ngspice thread, read from the shell's ``time`` around ``signoff sim`` or ``ngspice -b``, or from ngspice's own ``rusage``. No test gates on these numbers. The budget is 100 CPU minutes for a whole ``signoff run``, aiming at 60, so that ``.ci/run`` ends within 60 minutes on 2 cores (design-review finding DR-12).

A whole-converter run of ngspice holds about 2.5 GB, because every kit device instance carries its own copies of the binned models. signoff runs as many simulations at once as the process may use cores (``taskset -c 0,1`` gives two).

Benches in CI
-------------

Times at tt, measured on the current sources on the 8-core machine while one to three other ngspice runs shared it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run that timed it
     - CPU time at tt
     - Runs in CI
     - CPU in CI (estimate)
     - ``minutes``
   * - convert (17 conversions, 720 ns, 0.1 ns step argument, KLU with device bypass)
     - ``signoff sim signoff/lanetimeadc.toml convert --corner tt``
     - 18.4 min
     - 3 (tt, ss_cold, ff_hot)
     - 55 min
     - 55
   * - fullscale (4 conversions, 180 ns, 50 ps step argument, default solver without bypass)
     - ``signoff sim signoff/lanetimeadc.toml fullscale --corner tt,ff_hot``, the two corners at once
     - 8.5 min (8.4 min at ff_hot)
     - 3
     - 26 min
     - 26
   * - vtc
     - ``signoff sim signoff/lanetimeadc.toml vtc --corner tt``
     - 0.7 min
     - 3
     - 2 min
     - default (30)
   * - offset
     - one mismatch sample, first cut
     - about 5 s
     - 20 samples at tt
     - 2 min
     - default (30)
   * - startup
     - ``signoff sim signoff/lanetimeadc.toml startup --corner tt``
     - about 4 s
     - 3, and 3 more for the planted fault ``startup_open``
     - 0.5 min
     - default (30)
   * - Total
     -
     -
     - 
     - about 85 min
     -

The whole ``.ci/run`` on a clean clone with ``taskset -c 0,1`` is timed in the table below. In that run each ``convert`` corner took 14 to 16 minutes of wall time with one other run beside it, less than the 18.4 minutes measured beside three.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone && time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - 42 min 39 s (80.5 CPU minutes in all, of which ``signoff run``'s spec group took 2551 s); 172 tcltests passed, 0 failed, and ``signoff run`` ended in ``SIGNOFF OPEN``
   * - the same command, repeated on the final sources (documents changed only)
     - 54 min 58 s (105 CPU minutes in all); the same results. Every ngspice run took about 1.4 times as long as in the first run (``convert`` 20 to 23 minutes a corner, ``fullscale`` 14 minutes), with nothing else of this project running, so the machine's speed varies by that much and the margin to 60 minutes is small

Where the convert time goes
---------------------------

``rusage all`` after the transient of ``convert`` at tt (a copy of the signoff run folder, run with ``ngspice -b`` beside two other runs): 17,705 circuit equations, 17,895 accepted and 7,052 rejected time points, 128,187 Newton iterations (about 5 a time point), 1153 s of analysis, of which 792 s loading the devices, 158 s factoring and 42 s solving. The device load is the cost: about 2,500 BSIM4 instances evaluated about 128,000 times. The 0.1 ns step argument caps the time step, so the 720 ns need at least 7,200 points; edges in flight for most of each conversion add the rest. The operating point takes about 9 s with the idle nodesets, and loading the deck about 12 s.

Earlier timings
---------------

.. list-table::
   :header-rows: 1

   * - Run
     - Conditions
     - CPU time
   * - convert, 17 conversions, 20 ps step argument, default solver (first cut)
     - ``signoff sim``, little other load
     - 16.4 min
   * - convert, four parts of five conversions, 20 ps step argument
     - ``signoff sim``, parts in parallel beside three other runs
     - 186 min in all
   * - convert part of five conversions, 240 ns, 0.1 ns step argument, default solver
     - copy of a run folder, several runs sharing the machine
     - more than 13 min, stopped unfinished
   * - the same with KLU and device bypass
     - same conditions
     - 6.3 min
   * - the same with KLU alone, or KLU with the trapezoidal method
     - same conditions
     - fails at the first time point
   * - fullscale, 180 ns, 20 ps step argument, KLU with device bypass
     - ``signoff sim`` at tt
     - 5.9 min
   * - fullscale, 180 ns, 10 ps step argument, default solver without bypass
     - copy of a run folder at tt
     - 21.2 min
   * - fullscale, 180 ns, 20 ps step argument, default solver without bypass
     - copy of a run folder at tt
     - 13.9 min
   * - fullscale with a lead-in conversion, 240 ns, 20 ps step argument, default solver without bypass
     - copy of a run folder at ff_hot
     - 15.3 min
   * - fullscale, 50 ps step argument, default solver without bypass
     - copy of a run folder at tt
     - 9.9 min
   * - fullscale, 20 ps step argument, KLU alone
     - copy of a run folder at tt
     - fails at the operating point (2.3 min)
   * - operating point of the whole converter, default solver, without and with idle nodesets
     - scratch deck at tt
     - 605 s and 122 s
