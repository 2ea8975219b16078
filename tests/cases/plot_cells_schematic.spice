* The cells of bench vtc
* bias_core
.subckt bias_core VDD VSS VBN VBP VCN
.ends
* line_bias
.subckt line_bias VDD VSS VBN_IN TUNE VBN
.ends
