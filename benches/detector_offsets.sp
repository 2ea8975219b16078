lanetimeadc detector offsets

* Each detector sits behind its own pair of tap buffers, as on a delay cell's TAP,
* fed by its own source through 1 kOhm, so its edges are as sharp as a tap gives.
* CLK rises at 0.325 ns for the one decision, with D rising lead femtoseconds
* ahead of it.
.subckt offset_fixture VDD VSS Q lead=0

* Shape the source edges with tanh, about 33 ps from 10% to 90%, because PWL
* corners are breakpoints, and 63 different D edges would each cut the time step.
bc clk_src VSS v={vdd/2*(1 + tanh((time-0.325n)/15p))}
bd d_src VSS v={vdd/2*(1 + tanh((time-0.325n+lead*1f)/15p))}
rc clk_src clk_in 1k
rd d_src d_in 1k

* tap buffers
xd1n dm d_in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1p dm d_in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n d dm VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2p d dm VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xc1n cm clk_in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1p cm clk_in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n clk cm VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2p clk cm VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* detector and encoder input
xdet VDD VSS d clk Q qb phase_det
xload Q VSS VSS VDD VDD nc sky130_fd_sc_hd__inv_1

* Start the set-reset latch low, because it holds either state until the clock rises
.nodeset v(Q)=0 v(qb)={vdd}
.ends

* supply
vdd vdd 0 {vdd}

* leads in fs, set by the search
.param lead_0=0 lead_1=0 lead_2=0 lead_3=0 lead_4=0 lead_5=0 lead_6=0 lead_7=0 lead_8=0
.param lead_9=0 lead_10=0 lead_11=0 lead_12=0 lead_13=0 lead_14=0 lead_15=0 lead_16=0 lead_17=0
.param lead_18=0 lead_19=0 lead_20=0 lead_21=0 lead_22=0 lead_23=0 lead_24=0 lead_25=0 lead_26=0
.param lead_27=0 lead_28=0 lead_29=0 lead_30=0 lead_31=0 lead_32=0 lead_33=0 lead_34=0 lead_35=0
.param lead_36=0 lead_37=0 lead_38=0 lead_39=0 lead_40=0 lead_41=0 lead_42=0 lead_43=0 lead_44=0
.param lead_45=0 lead_46=0 lead_47=0 lead_48=0 lead_49=0 lead_50=0 lead_51=0 lead_52=0 lead_53=0
.param lead_54=0 lead_55=0 lead_56=0 lead_57=0 lead_58=0 lead_59=0 lead_60=0 lead_61=0 lead_62=0

* detectors
x0 vdd 0 q0 offset_fixture lead={lead_0}
x1 vdd 0 q1 offset_fixture lead={lead_1}
x2 vdd 0 q2 offset_fixture lead={lead_2}
x3 vdd 0 q3 offset_fixture lead={lead_3}
x4 vdd 0 q4 offset_fixture lead={lead_4}
x5 vdd 0 q5 offset_fixture lead={lead_5}
x6 vdd 0 q6 offset_fixture lead={lead_6}
x7 vdd 0 q7 offset_fixture lead={lead_7}
x8 vdd 0 q8 offset_fixture lead={lead_8}
x9 vdd 0 q9 offset_fixture lead={lead_9}
x10 vdd 0 q10 offset_fixture lead={lead_10}
x11 vdd 0 q11 offset_fixture lead={lead_11}
x12 vdd 0 q12 offset_fixture lead={lead_12}
x13 vdd 0 q13 offset_fixture lead={lead_13}
x14 vdd 0 q14 offset_fixture lead={lead_14}
x15 vdd 0 q15 offset_fixture lead={lead_15}
x16 vdd 0 q16 offset_fixture lead={lead_16}
x17 vdd 0 q17 offset_fixture lead={lead_17}
x18 vdd 0 q18 offset_fixture lead={lead_18}
x19 vdd 0 q19 offset_fixture lead={lead_19}
x20 vdd 0 q20 offset_fixture lead={lead_20}
x21 vdd 0 q21 offset_fixture lead={lead_21}
x22 vdd 0 q22 offset_fixture lead={lead_22}
x23 vdd 0 q23 offset_fixture lead={lead_23}
x24 vdd 0 q24 offset_fixture lead={lead_24}
x25 vdd 0 q25 offset_fixture lead={lead_25}
x26 vdd 0 q26 offset_fixture lead={lead_26}
x27 vdd 0 q27 offset_fixture lead={lead_27}
x28 vdd 0 q28 offset_fixture lead={lead_28}
x29 vdd 0 q29 offset_fixture lead={lead_29}
x30 vdd 0 q30 offset_fixture lead={lead_30}
x31 vdd 0 q31 offset_fixture lead={lead_31}
x32 vdd 0 q32 offset_fixture lead={lead_32}
x33 vdd 0 q33 offset_fixture lead={lead_33}
x34 vdd 0 q34 offset_fixture lead={lead_34}
x35 vdd 0 q35 offset_fixture lead={lead_35}
x36 vdd 0 q36 offset_fixture lead={lead_36}
x37 vdd 0 q37 offset_fixture lead={lead_37}
x38 vdd 0 q38 offset_fixture lead={lead_38}
x39 vdd 0 q39 offset_fixture lead={lead_39}
x40 vdd 0 q40 offset_fixture lead={lead_40}
x41 vdd 0 q41 offset_fixture lead={lead_41}
x42 vdd 0 q42 offset_fixture lead={lead_42}
x43 vdd 0 q43 offset_fixture lead={lead_43}
x44 vdd 0 q44 offset_fixture lead={lead_44}
x45 vdd 0 q45 offset_fixture lead={lead_45}
x46 vdd 0 q46 offset_fixture lead={lead_46}
x47 vdd 0 q47 offset_fixture lead={lead_47}
x48 vdd 0 q48 offset_fixture lead={lead_48}
x49 vdd 0 q49 offset_fixture lead={lead_49}
x50 vdd 0 q50 offset_fixture lead={lead_50}
x51 vdd 0 q51 offset_fixture lead={lead_51}
x52 vdd 0 q52 offset_fixture lead={lead_52}
x53 vdd 0 q53 offset_fixture lead={lead_53}
x54 vdd 0 q54 offset_fixture lead={lead_54}
x55 vdd 0 q55 offset_fixture lead={lead_55}
x56 vdd 0 q56 offset_fixture lead={lead_56}
x57 vdd 0 q57 offset_fixture lead={lead_57}
x58 vdd 0 q58 offset_fixture lead={lead_58}
x59 vdd 0 q59 offset_fixture lead={lead_59}
x60 vdd 0 q60 offset_fixture lead={lead_60}
x61 vdd 0 q61 offset_fixture lead={lead_61}
x62 vdd 0 q62 offset_fixture lead={lead_62}

* Tighten reltol, because at the default the offsets moved by up to 13 ps against
* a five times finer step, with no breakpoint at the edges to hold the step down
.options klu reltol=1e-4

.control
set num_threads=1
option noinit

let detector = 0
while detector < 63
  save q{$&detector} x{$&detector}.d x{$&detector}.clk
  let detector = detector + 1
end
save vdd

* Bisect all 63 leads at once, low leaving Q low and high setting it. The bracket
* is in whole fs and 204.8 ps wide, so its 9 halvings stay integers that
* alterparam takes exactly, and the last bracket is 0.4 ps wide. A last run at
* the midpoints reads the pins.
let center = -30000
let low = unitvec(63) * (center - 102400)
let high = unitvec(63) * (center + 102400)
let ends = unitvec(63) * 0
let cleared = unitvec(63) * 0
let offsets = unitvec(63) * 0
let half = unitvec(1) * 0
let undecided = 0
let steps = 10
let step = 0
while step < steps

  * set the leads to the midpoints
  setplot const
  let leads = (low + high)/2
  let detector = 0
  while detector < 63
    let lead = leads[detector]
    alterparam lead_{$&detector} = $&lead
    let detector = detector + 1
  end
  reset
  tran 50p 2.3n

  * read Q after the decision
  let half[0] = v(vdd)[0]/2
  let last = length(time) - 1
  let detector = 0
  while detector < 63
    let ends[detector] = v(q{$&detector})[last]
    let detector = detector + 1
  end

  * narrow the brackets, counting Q still between the rails
  if step lt steps - 1
    setplot const
    let undecided = undecided + 63*mean(abs(ends - half) lt 0.8*half)
    let flipped = ends gt half
    let high = flipped*leads + (1 - flipped)*high
    let low = flipped*low + (1 - flipped)*leads
  end
  let step = step + 1
end

* check that Q was low before the edge, and read the lead at the pins
let detector = 0
while detector < 63
  let q_before = 2*half
  let pin_d = 0
  let pin_clk = 0
  meas tran q_before find v(q{$&detector}) at=0.2n
  meas tran pin_d when v(x{$&detector}.d)=$&half rise=1
  meas tran pin_clk when v(x{$&detector}.clk)=$&half rise=1
  if q_before lt 0.2*half and pin_d gt 0.1n and pin_clk gt 0.1n
    let cleared[detector] = 1
    let offsets[detector] = (pin_clk - pin_d)*1e12
  end
  let detector = detector + 1
end

* print offsets, or failed where Q never cleared or a bracket never moved from its end
setplot const
let initial_low = center - 102400
let initial_high = center + 102400
let valid = cleared * (low gt initial_low) * (high lt initial_high)
let missed = 0
let detector = 0
while detector < 63
  if valid[detector]
    let offset_ps = offsets[detector]
    echo "off_$&detector = $&offset_ps"
  else
    echo "off_$&detector = failed"
    let missed = missed + 1
  end
  let detector = detector + 1
end
echo "missed = $&missed"
echo "undecided = $&undecided"
rusage
.endc

.end
