Longer records
==============

The records below are too long for CI and run from ``make sweeps``. Each was run once on the schematics of the current sources, and its result is kept here whether it meets its limit or not.

Offset over 200 samples
-----------------------

``signoff sim signoff/lanetimeadc.toml offset --corner tt --samples 200`` (the command ``make sweeps`` runs) read an input-referred offset sigma of 5.22 mV over 200 fixed-seed mismatch samples at tt, on the drawn VTC core (``vtc_half``, ``vtc_clock`` and ``bias_core`` extracted, capacitance only). The specification's limit is 6 mV, and the 20 samples of the CI row read 4.22 mV on the same netlists. Each sample is one run of about 8 s of CPU.

The record before the first output inverter of ``vtc_half`` was enlarged, on the schematic, read 6.03 mV (offsets from -16.5 to +16.6 mV).

The model's SNDR on the 10 linearity mismatch sets comes with the model and is not run yet.
