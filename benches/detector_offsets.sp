lanetimeadc detector offsets

* Each detector sits behind its own pair of tap buffers, as on a delay cell's TAP,
* so its offset includes their mismatch and is referred to its own D and CLK pins.
.subckt offset_fixture VDD VSS D_IN CLK_IN Q
xd1n dm D_IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p dm D_IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n d dm VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2p d dm VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xc1n cm CLK_IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p cm CLK_IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2n clk cm VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2p clk cm VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdet VDD VSS d clk Q qb phase_det
xload Q VSS VSS VDD VDD nc sky130_fd_sc_hd__inv_1
.ends

* supply
vdd vdd 0 {vdd}

* swept edges: CLK rises every 2 ns, and D runs 2 ps a cycle faster,
* so D leads CLK by -150 ps in the first cycle and by +4 ps in the last
.param period=2n sweep=2p lead0=-150p
vc clk_src 0 pulse(0 {vdd} 1975p 50p 50p {period/2-50p} {period})
vd d_src 0 pulse(0 {vdd} {1975p-lead0} 50p 50p {period/2-50p} {period-sweep})
rc clk_src clk_in 1k
rd d_src d_in 1k

* detectors
x0 vdd 0 d_in clk_in q0 offset_fixture
x1 vdd 0 d_in clk_in q1 offset_fixture
x2 vdd 0 d_in clk_in q2 offset_fixture
x3 vdd 0 d_in clk_in q3 offset_fixture
x4 vdd 0 d_in clk_in q4 offset_fixture
x5 vdd 0 d_in clk_in q5 offset_fixture
x6 vdd 0 d_in clk_in q6 offset_fixture
x7 vdd 0 d_in clk_in q7 offset_fixture
x8 vdd 0 d_in clk_in q8 offset_fixture
x9 vdd 0 d_in clk_in q9 offset_fixture
x10 vdd 0 d_in clk_in q10 offset_fixture
x11 vdd 0 d_in clk_in q11 offset_fixture
x12 vdd 0 d_in clk_in q12 offset_fixture
x13 vdd 0 d_in clk_in q13 offset_fixture
x14 vdd 0 d_in clk_in q14 offset_fixture
x15 vdd 0 d_in clk_in q15 offset_fixture
x16 vdd 0 d_in clk_in q16 offset_fixture
x17 vdd 0 d_in clk_in q17 offset_fixture
x18 vdd 0 d_in clk_in q18 offset_fixture
x19 vdd 0 d_in clk_in q19 offset_fixture
x20 vdd 0 d_in clk_in q20 offset_fixture
x21 vdd 0 d_in clk_in q21 offset_fixture
x22 vdd 0 d_in clk_in q22 offset_fixture
x23 vdd 0 d_in clk_in q23 offset_fixture
x24 vdd 0 d_in clk_in q24 offset_fixture
x25 vdd 0 d_in clk_in q25 offset_fixture
x26 vdd 0 d_in clk_in q26 offset_fixture
x27 vdd 0 d_in clk_in q27 offset_fixture
x28 vdd 0 d_in clk_in q28 offset_fixture
x29 vdd 0 d_in clk_in q29 offset_fixture
x30 vdd 0 d_in clk_in q30 offset_fixture
x31 vdd 0 d_in clk_in q31 offset_fixture
x32 vdd 0 d_in clk_in q32 offset_fixture
x33 vdd 0 d_in clk_in q33 offset_fixture
x34 vdd 0 d_in clk_in q34 offset_fixture
x35 vdd 0 d_in clk_in q35 offset_fixture
x36 vdd 0 d_in clk_in q36 offset_fixture
x37 vdd 0 d_in clk_in q37 offset_fixture
x38 vdd 0 d_in clk_in q38 offset_fixture
x39 vdd 0 d_in clk_in q39 offset_fixture
x40 vdd 0 d_in clk_in q40 offset_fixture
x41 vdd 0 d_in clk_in q41 offset_fixture
x42 vdd 0 d_in clk_in q42 offset_fixture
x43 vdd 0 d_in clk_in q43 offset_fixture
x44 vdd 0 d_in clk_in q44 offset_fixture
x45 vdd 0 d_in clk_in q45 offset_fixture
x46 vdd 0 d_in clk_in q46 offset_fixture
x47 vdd 0 d_in clk_in q47 offset_fixture
x48 vdd 0 d_in clk_in q48 offset_fixture
x49 vdd 0 d_in clk_in q49 offset_fixture
x50 vdd 0 d_in clk_in q50 offset_fixture
x51 vdd 0 d_in clk_in q51 offset_fixture
x52 vdd 0 d_in clk_in q52 offset_fixture
x53 vdd 0 d_in clk_in q53 offset_fixture
x54 vdd 0 d_in clk_in q54 offset_fixture
x55 vdd 0 d_in clk_in q55 offset_fixture
x56 vdd 0 d_in clk_in q56 offset_fixture
x57 vdd 0 d_in clk_in q57 offset_fixture
x58 vdd 0 d_in clk_in q58 offset_fixture
x59 vdd 0 d_in clk_in q59 offset_fixture
x60 vdd 0 d_in clk_in q60 offset_fixture
x61 vdd 0 d_in clk_in q61 offset_fixture
x62 vdd 0 d_in clk_in q62 offset_fixture

.control
set num_threads=1
let detector = 0
while detector < 63
  save q{$&detector} x{$&detector}.d x{$&detector}.clk
  let detector = detector + 1
end
save vdd
tran 20p 158n

* Find the first cycle after the first in which Q is high; a detector already high after the first cycle, or never high, prints failed
let half = v(vdd)[0]/2
let period = 2n
let sweep = 2p
let missed = 0
let detector = 0
while detector < 63
  let pin_d = 0
  let pin_clk = 0
  meas tran pin_d when v(x{$&detector}.d)=$&half rise=1
  meas tran pin_clk when v(x{$&detector}.clk)=$&half rise=1
  let settled = half
  meas tran settled find v(q{$&detector}) at=3.9n
  let flipped = 0
  meas tran flipped when v(q{$&detector})=$&half rise=1 from=3.9n
  if pin_d gt 0 and pin_clk gt 0 and flipped gt 3.9n and settled lt half
    let cycle = floor((flipped - 2n)/period)
    let offset_ps = (pin_clk - pin_d)*1e12 + cycle*sweep*1e12 - sweep*0.5e12
    echo "off_$&detector = $&offset_ps"
  else
    echo "off_$&detector = failed"
    let missed = missed + 1
  end
  let detector = detector + 1
end
echo "missed = $&missed"
.endc

.end
