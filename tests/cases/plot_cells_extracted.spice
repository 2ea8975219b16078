* The cells of bench vtc
* bias_core, extracted by Magic
.subckt bias_core VDD VSS VBN VBP VCN
.ends
* vtc_half, extracted by Magic
.subckt vtc_half VDD VSS VIN PRE_B SMP DIS VBN VCN OUT
.ends
* line_bias
.subckt line_bias VDD VSS VBN_IN TUNE VBN
.ends
