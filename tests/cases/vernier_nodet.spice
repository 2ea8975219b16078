* Vernier without detectors

.subckt vernier VDD VSS START STOP T0
xslow0 VDD VSS START so0 ts0 vbn_slow vbp_slow delay_cell
.ends
