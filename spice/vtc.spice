* VTC core

.subckt vtc VDD VSS VINP VINN CLK VBN VCN START STOP
xclock VDD VSS CLK pre_b smp dis vtc_clock
xhalfp VDD VSS VINP pre_b smp dis VBN VCN START vtc_half
xhalfn VDD VSS VINN pre_b smp dis VBN VCN STOP vtc_half

* estimated routes from the core to the lines, about 9 fF each
cwirep START VSS 9f
cwiren STOP VSS 9f
.ends
