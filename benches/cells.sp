lanetimeadc delay cells against the VTC
.include spice/vtc.spice
.include benches/common.inc

.param vcm=0.5 rsource=1k

* supply, master bias and one line bias
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcn bias_core
vtune tune_src 0 {tune_f}
rtune tune_src tune 10k
xline vdd 0 vbn tune vbn_line line_bias

* VTC at -100 mV then +100 mV, after a settling conversion, first fall at 20 ns
vclk clk_src 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
rclk clk_src clk 50
vinp inp_src 0 pwl(0 {vcm-0.05} 79n {vcm-0.05} 80n {vcm+0.05})
vinn inn_src 0 pwl(0 {vcm+0.05} 79n {vcm+0.05} 80n {vcm-0.05})
rinp inp_src inp {rsource}
rinn inn_src inn {rsource}
xvtc vdd 0 inp inn clk vbn vcn start stop vtc

* cells armed while CLK is low, as by the line reset
varm arm_src 0 pulse(0 {vdd} 20.5n 100p 100p 19.9n 40n)
rarm arm_src arm 1k

* seven fast and seven slow cells, both chains launched by START
xf0 vdd 0 start f0 tf0 vbn_line arm delay_cell
xf1 vdd 0 f0 f1 tf1 vbn_line arm delay_cell
xf2 vdd 0 f1 f2 tf2 vbn_line arm delay_cell
xf3 vdd 0 f2 f3 tf3 vbn_line arm delay_cell
xf4 vdd 0 f3 f4 tf4 vbn_line arm delay_cell
xf5 vdd 0 f4 f5 tf5 vbn_line arm delay_cell
xf6 vdd 0 f5 f6 tf6 vbn_line arm delay_cell
xs0 vdd 0 start s0 ts0 vbn_line arm delay_cell_slow
xs1 vdd 0 s0 s1 ts1 vbn_line arm delay_cell_slow
xs2 vdd 0 s1 s2 ts2 vbn_line arm delay_cell_slow
xs3 vdd 0 s2 s3 ts3 vbn_line arm delay_cell_slow
xs4 vdd 0 s3 s4 ts4 vbn_line arm delay_cell_slow
xs5 vdd 0 s4 s5 ts5 vbn_line arm delay_cell_slow
xs6 vdd 0 s5 s6 ts6 vbn_line arm delay_cell_slow

* the same first-cell load on STOP
xdf vdd 0 stop df tdf vbn_line arm delay_cell
xds vdd 0 stop ds tds vbn_line arm delay_cell_slow

* a detector pin's load on each tap
.subckt pin_load IN VDD VSS
xn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xlf1 tf1 vdd 0 pin_load
xlf5 tf5 vdd 0 pin_load
xls1 ts1 vdd 0 pin_load
xls5 ts5 vdd 0 pin_load

.save v(vdd) v(start) v(stop) v(f1) v(f2) v(f3) v(f5) v(s1) v(s2) v(s3) v(s5)
.save @m.xf3.xmpre.msky130_fd_pr__pfet_01v8[id] @m.xf3.xmarm.msky130_fd_pr__nfet_01v8[id]
.save @m.xf3.xmin.msky130_fd_pr__nfet_01v8[id] @m.xf3.xmsrc.msky130_fd_pr__nfet_01v8[id]
.save @m.xs3.xmpre.msky130_fd_pr__pfet_01v8[id] @m.xs3.xmarm.msky130_fd_pr__nfet_01v8[id]
.save @m.xs3.xmin.msky130_fd_pr__nfet_01v8[id] @m.xs3.xmsrc.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 5p 125n
meas tran supply find v(vdd) at=10n
let half = supply/2

* VTC gain from the edge spacings at -100 and +100 mV, each from its own sampling edge
meas tran dt_neg trig v(start) val=$&half td=60n rise=1 targ v(stop) val=$&half td=60n rise=1
meas tran dt_pos trig v(start) val=$&half td=100n rise=1 targ v(stop) val=$&half td=100n rise=1
let gain_ps_per_mv = (dt_pos - dt_neg)*1e12/200

* cell delays from cell 1 to cell 5 of the +100 mV conversion
meas tran at_f1 when v(f1)=$&half rise=1 td=100n
meas tran at_f5 when v(f5)=$&half rise=1 td=100n
meas tran at_s1 when v(s1)=$&half rise=1 td=100n
meas tran at_s5 when v(s5)=$&half rise=1 td=100n
let fast_cell_ps = (at_f5 - at_f1)*1e12/4
let slow_cell_ps = (at_s5 - at_s1)*1e12/4
let step_ps = slow_cell_ps - fast_cell_ps

* share of a fast cell that does not scale with its MIM units
let unstarved_ps = 2*fast_cell_ps - slow_cell_ps

* full scale that this step and gain give, times 1.8 V/VDD
let fs_norm_mv = 64*step_ps/gain_ps_per_mv*1.8/supply
echo "gain_ps_per_mv = $&gain_ps_per_mv"
echo "fast_cell_ps = $&fast_cell_ps"
echo "slow_cell_ps = $&slow_cell_ps"
echo "step_ps = $&step_ps"
echo "unstarved_ps = $&unstarved_ps"
echo "fs_norm_mv = $&fs_norm_mv"

* charges of cell 3's discharge, from 50 ps before its input edge to its output edge
foreach cell f s
  meas tran at_in when v({$cell}2)=$&half rise=1 td=100n
  meas tran at_out when v({$cell}3)=$&half rise=1 td=100n
  let from = at_in - 50p
  meas tran q_node integ @m.x{$cell}3.xmarm.msky130_fd_pr__nfet_01v8[id] from=$&from to=$&at_out
  meas tran q_reset integ @m.x{$cell}3.xmpre.msky130_fd_pr__pfet_01v8[id] from=$&from to=$&at_out
  meas tran q_switch integ @m.x{$cell}3.xmin.msky130_fd_pr__nfet_01v8[id] from=$&from to=$&at_out
  meas tran q_source integ @m.x{$cell}3.xmsrc.msky130_fd_pr__nfet_01v8[id] from=$&from to=$&at_out

  * precharge current during the discharge, and the charge that fills the stack's internal nodes
  let reset_pct = 100*abs(q_reset/q_node)
  let internal_pct = 100*abs((q_switch - q_source)/q_node)
  let q_node_fc = 1e15*abs(q_node)
  echo "q_node_{$cell}_fc = $&q_node_fc"
  echo "reset_charge_{$cell}_pct = $&reset_pct"
  echo "internal_charge_{$cell}_pct = $&internal_pct"
end
.endc
.end
