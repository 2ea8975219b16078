Longer records
==============

The records below are too long for CI and run from ``make sweeps``. Each record names the sources it was run on, and its result is kept here whether it meets its limit or not.

DNL over 60 mismatch samples
----------------------------

``make sweeps`` first runs the one row of ``sweeps/lanetimeadc.sweeps.toml``, ``dnl_mismatch_sweep``: the largest DNL of each of 60 fixed-seed mismatch samples at tt (the ``linearity`` bench; its first 10 samples are the 10 of the CI row), held to the specification's 0.8 LSB, with ``signoff run ... --only =spec --items=dnl_mismatch_sweep``. Each sample takes about 3.4 CPU minutes and holds about 2.4 GB while its lines run, so the record is too long for CI. Run it with at most six jobs on a 24 GB machine. It was run on the sources before and after the tap buffer was resized (``doc/design_notes.rst``, tap buffer against mismatch), VTC core and bias extracted, lines and detectors schematic:

.. list-table::
   :header-rows: 1

   * - Sources
     - Worst of 60 (sample)
     - Next worst
     - Mean of the samples' largest DNL
     - Samples over the 0.5 LSB stretch goal
     - Verdict
   * - Tap buffer NMOS W=0.42, PMOS W=0.84 (before)
     - 0.834 LSB (29)
     - 0.826 LSB (40), 0.772 LSB (45)
     - 0.569 LSB
     - 45 of 60
     - missed (two samples over 0.8 LSB)
   * - Tap buffer NMOS W=0.84, PMOS W=0.42 (present)
     - 0.513 LSB (36)
     - 0.499 LSB (17), 0.497 LSB (45)
     - 0.362 LSB
     - 1 of 60
     - met, with sample 4 from its rerun; the ``signoff run`` itself failed the row for that sample's missing value

No sample has a missing code. Running beside other simulations, the machine ran out of memory and the kernel ended the line runs of 12 samples of the first record (37, 38, 41 and 43 to 51) and of one sample of the second (4), so those samples gave no value in their ``signoff run``. Each was then run again with ``ngspice -b`` on the decks that its ``signoff run`` had written in its own folder (the same seed and netlists), and its DNL was taken from the three logs through ``scripts/code_edges.tcl``. The figures above include them. Sample 4 of the second record read 0.437 LSB this way, the figure that sample 4 of the CI row, the same draw, reads in the clean-clone run.

Taken over every code of each record, less each sample's mean step, the code width spreads by 0.227 LSB (sigma) before the change, 0.138 LSB from the slow taps, 0.130 LSB from the fast taps and 0.122 LSB from the detector pairs, and by 0.142 LSB after it (0.060, 0.056 and 0.115 LSB).

Step sizes
~~~~~~~~~~

The DNL is a difference of picosecond figures, so it was checked against finer steps on three samples of the present sources (3, 17 and 36, the worst of the CI row and the two worst of the record): the lines at a 5 ps step argument instead of 20 ps, the VTC at 5 ps instead of 25 ps, and each detector bisected 13 times instead of 9 (a bracket of 0.025 ps instead of 0.4 ps) with a 2.5 ps step instead of 50 ps, all on copies of the samples' decks outside the repository (``ngspice -b``). The ten samples with the widest DNL at the CI steps were also run with the lines at 10 ps and each detector bisected 13 times at a 5 ps step, the VTC at the CI step. In nine of the ten samples the largest DNL falls on the same code at every step, and in sample 58 on the neighbouring code.

.. list-table::
   :header-rows: 1

   * - Sample
     - Largest DNL at the CI steps
     - Lines at 10 ps, detectors at 5 ps
     - Lines and VTC at 5 ps, detectors at 2.5 ps
   * - 36
     - 0.513 LSB
     - 0.428 LSB
     - 0.413 LSB
   * - 17
     - 0.499 LSB
     - 0.529 LSB
     - 0.544 LSB
   * - 45
     - 0.497 LSB
     - 0.436 LSB
     - not run
   * - 55
     - 0.491 LSB
     - 0.408 LSB
     - not run
   * - 20
     - 0.480 LSB
     - 0.422 LSB
     - not run
   * - 3
     - 0.470 LSB
     - 0.387 LSB
     - 0.383 LSB
   * - 29
     - 0.458 LSB
     - 0.405 LSB
     - not run
   * - 11
     - 0.453 LSB
     - 0.450 LSB
     - not run
   * - 58
     - 0.452 LSB
     - 0.381 LSB
     - not run
   * - 21
     - 0.439 LSB
     - 0.363 LSB
     - not run

The steps of CI are therefore not converged: a sample's largest DNL moves by up to 0.1 LSB, and the step reads 1.1 to 1.4% larger at the finer steps. Most of the DNL change comes from the lines. Between the two runs of sample 17 the neighbouring tap times moved by 0.8 ps (slow line) and 1.6 ps (fast line) sigma, up to 4 ps, and the detector thresholds by 0.4 ps. A finer line step about doubles the CPU of each ``vernier_steps`` run, which the CI budget does not hold, so this is open in ``signoff/pending`` (``linearity_steps``). The 60-sample record above runs at the steps of CI. At the finer steps its ten widest samples read 0.529 LSB at worst (sample 17), 0.27 LSB inside the 0.8 LSB limit.

Offset over 200 samples
-----------------------

``signoff sim signoff/lanetimeadc.toml offset --corner tt --samples 200`` (the command ``make sweeps`` runs) read an input-referred offset sigma of 5.13 mV over 200 fixed-seed mismatch samples at tt (offsets from -16.6 to +15.5 mV), on the drawn VTC core with the W=14 L=0.65 trip PMOS (``vtc_half``, ``vtc_clock`` and ``bias_core`` extracted, capacitance only). The specification's limit is 6 mV, and the 20 samples of the CI row read 5.05 mV on the same netlists. With the earlier W=6 L=1 trip PMOS the same record read 5.22 mV, and its 20 samples 4.22 mV. Each sample is one run of about 8 s of CPU.

The record before the first output inverter of ``vtc_half`` was enlarged, on the schematic, read 6.03 mV (offsets from -16.5 to +16.6 mV).

Model on the mismatch sets
--------------------------

These records were made on sources before the tap buffer was resized and were not repeated on the present ones. With the trip PMOS of the present VTC core (W=14 L=0.65), the same command read an SNDR of 35.56 dB on the nominal run and 33.90 to 35.22 dB over the 10 samples (sigma 0.40 dB), every sample above 31 dB. The table below is the first record, made with the earlier W=6 L=1 trip PMOS.

``signoff sim signoff/lanetimeadc.toml model --corner tt --samples 10`` (the second command of ``make sweeps``) fits the real-number model to each of the 10 fixed-seed mismatch samples at tt and converts the -1 dBFS tone of that sample's full scale. The samples use the seeds of the ``linearity`` bench's 10 samples in CI, so each model is built on the same mismatch draw of the VTC, the lines and the detectors. The blocks are the drawn VTC core and bias extracted, the rest schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - SNDR (dB)
     - Tone codes
     - Model full scale (mV)
     - Model against transistor full scale (%)
   * - nominal
     - 35.34
     - 2 to 60
     - 298.0
     - 0.05
   * - sample 1
     - 33.71
     - 3 to 61
     - 292.3
     - 0.16
   * - sample 2
     - 33.96
     - 2 to 60
     - 300.6
     - 0.22
   * - sample 3
     - 34.29
     - 2 to 60
     - 309.2
     - 0.21
   * - sample 4
     - 34.25
     - 5 to 63
     - 289.8
     - 0.03
   * - sample 5
     - 34.47
     - 2 to 59
     - 310.1
     - 0.52
   * - sample 6
     - 34.27
     - 2 to 60
     - 293.3
     - 0.06
   * - sample 7
     - 34.13
     - 1 to 59
     - 302.7
     - 0.05
   * - sample 8
     - 34.69
     - 4 to 62
     - 298.6
     - 0.22
   * - sample 9
     - 34.55
     - 0 to 58
     - 313.5
     - 0.28
   * - sample 10
     - 34.35
     - 2 to 60
     - 293.4
     - 0.06

Every sample meets the specification's 31 dB, and the worst reads 33.71 dB (sample 1). Two samples (1 and 2) fall below the 34 dB stretch goal of the typical corner, by up to 0.3 dB. Samples 4 and 9 reach code 63 and code 0, because the tone is centred on the sample's zero-input code, which its offset moves away from 32. Each run took about 3 CPU minutes (167 to 222 s with four runs sharing two cores).
