Longer records
==============

The records below are too long for CI and run from ``make sweeps``. Each was run once on the schematics of the current sources, and its result is kept here whether it meets its limit or not.

Offset over 200 samples
-----------------------

``signoff sim signoff/lanetimeadc.toml offset --corner tt --samples 200`` (the command ``make sweeps`` runs) read an input-referred offset sigma of 6.03 mV over 200 fixed-seed mismatch samples at tt, with offsets from -16.5 to +16.6 mV. The specification's limit is 6 mV, and the 20 samples of the CI row read 5.98 mV. Over 200 samples the trip stage therefore misses the limit by a small margin, on the schematic and before extraction adds top-plate capacitance, so the offset stays open in ``signoff/pending`` (key ``offset_margin``). The run took 25.5 CPU minutes.

The model's SNDR on the 10 linearity mismatch sets comes with the model and is not run yet.
