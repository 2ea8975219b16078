lanetimeadc bias start-up
.include spice/vtc.spice
.include benches/common.inc

.param vcm=0.5 rsource=1k

* supply ramp from 0 V to vdd over 10 us, starting at 1 us
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})

* bias under its converter load, clock held high so the VTC tracks
xbias vdd 0 vbn vbp vcn bias_core
rclk vdd clk 10k
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp {rsource}
rinn inn_src inn {rsource}
xvtc vdd 0 inp inn clk vbn vcn start stop vtc
* both line biases and the first cells of both paths, as in the converter
xline_slow vdd 0 vbn tune_s vbn_slow line_bias
xline_fast vdd 0 vbn tune_f vbn_fast line_bias
vtunes tune_s_src 0 {tune_s}
vtunef tune_f_src 0 {tune_f}
rtunes tune_s_src tune_s 10k
rtunef tune_f_src tune_f 10k
* the line reset holds the cells precharged while CLK is high
xfirstp vdd 0 start lead0 leadtap0 vbn_fast 0 delay_cell_lead
xfirstn vdd 0 stop mid0 midtap0 vbn_fast 0 delay_cell_mid

* unit mirror read through an ammeter
xmirror sense vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeter vdd sense 0

.control
set num_threads=1
save v(vdd) i(vmeter)
tran 10n 40u
meas tran supply find v(vdd) at=39u

* the 1.62 V crossing comes from the ramp itself
let t_cross = 1u + 10u*1.62/supply
let t_settle = t_cross + 2u
let t_cross_us = t_cross*1e6
echo "t_cross_us = $&t_cross_us"
let i_settle = 0
let i_final = 0
meas tran i_settle find i(vmeter) at=$&t_settle
meas tran i_final find i(vmeter) at=40u
let i_settle_ua = i_settle*1e6
let i_final_ua = i_final*1e6
echo "i_settle_ua = $&i_settle_ua"
echo "i_final_ua = $&i_final_ua"
echo "i_design_ua = 10"
.endc
.end
