* Two-stage vernier for the nodeset tests

.subckt vernier VDD VSS START STOP VBN TUNE_S TUNE_F T0 T1
xbias_slow VDD VSS VBN TUNE_S vbn_slow vbp_slow line_bias
xslow0 VDD VSS START so0 ts0 vbn_slow vbp_slow delay_cell
xfast0 VDD VSS STOP fo0 tf0 vbn_fast vbp_fast delay_cell
xdet0 VDD VSS ts0 tf0 T0 qb0 phase_det
.ends
