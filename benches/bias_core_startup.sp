bias_core start-up under the converter's bias load

* Ramp the supply from 0 V to vdd over 10 us, starting at 1 us
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})

xbias vdd 0 vbn vbp vcn bias_core

* Load VBN and VCN with both discharge sources and their cascodes
xcasp vdd vcn srcp 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsrcp srcp vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xcasn vdd vcn srcn 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsrcn srcn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* Load VBN with the master mirrors of both line biases
xlines vdd vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlinef vdd vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Read a unit mirror through an ammeter
xmirror sense vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeter vdd sense 0

.control
set num_threads=1
save v(vdd) i(vmeter)
tran 10n 40u
meas tran supply find v(vdd) at=39u

* Take the 1.62 V crossing from the ramp itself
let t_cross = 1u + 10u*1.62/supply
let t_settle = t_cross + 2u
let t_cross_us = t_cross*1e6
echo "t_cross_us = $&t_cross_us"

* Read the mirror 2 us after the crossing and at the end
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
