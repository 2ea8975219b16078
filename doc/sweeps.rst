Longer records
==============

The records below are too long for CI and run from ``make sweeps``. Each was run once on the schematics of the current sources, and its result is kept here whether it meets its limit or not.

DNL over 20 mismatch samples
----------------------------

``make sweeps`` first runs the one row of ``sweeps/lanetimeadc.sweeps.toml``, ``dnl_mismatch_sweep``: the largest DNL of each of 20 fixed-seed mismatch samples at tt (the ``linearity`` bench; its first 10 samples are the 10 of the CI row), held to the specification's 0.8 LSB, with ``signoff run ... --only =spec --items=dnl_mismatch_sweep``. Each sample takes about 3.4 CPU minutes, so the record is too long for CI. It was run on the sources before and after the precharge devices were sized to each cell (``doc/design_notes.rst``), VTC core and bias extracted, lines and detectors schematic:

.. list-table::
   :header-rows: 1

   * - Sources
     - Worst of 20 (sample)
     - Mean of the samples' largest DNL
     - Samples over the 0.5 LSB stretch goal
     - Verdict
   * - Precharge W=1.68 in slow and fast cells (before)
     - 0.762 LSB (17)
     - 0.580 LSB
     - 17 of 20
     - met
   * - Precharge W=1.26 in slow and fast cells (present)
     - 0.765 LSB (17)
     - 0.572 LSB
     - 16 of 20
     - met

No sample has a missing code. The worst samples (9 and 17) moved by less than 0.015 LSB, because their widest codes come from mismatch other than the precharge devices'.

Offset over 200 samples
-----------------------

``signoff sim signoff/lanetimeadc.toml offset --corner tt --samples 200`` (the command ``make sweeps`` runs) read an input-referred offset sigma of 5.13 mV over 200 fixed-seed mismatch samples at tt (offsets from -16.6 to +15.5 mV), on the drawn VTC core with the W=14 L=0.65 trip PMOS (``vtc_half``, ``vtc_clock`` and ``bias_core`` extracted, capacitance only). The specification's limit is 6 mV, and the 20 samples of the CI row read 5.05 mV on the same netlists. With the earlier W=6 L=1 trip PMOS the same record read 5.22 mV, and its 20 samples 4.22 mV. Each sample is one run of about 8 s of CPU.

The record before the first output inverter of ``vtc_half`` was enlarged, on the schematic, read 6.03 mV (offsets from -16.5 to +16.6 mV).

Model on the mismatch sets
--------------------------

With the present trip PMOS (W=14 L=0.65), the same command read an SNDR of 35.56 dB on the nominal run and 33.90 to 35.22 dB over the 10 samples (sigma 0.40 dB), every sample above 31 dB. The table below is the first record, made with the earlier W=6 L=1 trip PMOS.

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
