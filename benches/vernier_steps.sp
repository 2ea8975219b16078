lanetimeadc vernier stage delays
.include spice/vernier.spice
.include benches/common.inc
.include build/bench/vernier_nodesets.inc

* supply and master bias
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcn bias_core

* tuning pins through 10 kOhm
vtune_s tune_s_src 0 {tune_s}
vtune_f tune_f_src 0 {tune_f}
rtune_s tune_s_src tune_s 10k
rtune_f tune_f_src tune_f 10k

* Launch twice, back to back. The first conversion ends as late as the ramp's
* most negative input (130% of full scale) makes it, which leaves the least time
* to precharge. The bench writes its two launch times, in ns after CLK falls,
* from its VTC run. The second conversion, the one measured, launches START 2 ns
* after CLK falls and STOP 4 ns later, so that START leads at every stage.
.param first_start_ns=@first_start_ns@ first_stop_ns=@first_stop_ns@

* The lines only wait, armed, between the first CLK fall and the first launch,
* so that wait is cut to 2 ns and every later edge moves earlier with it.
* Everything from the first launch on keeps the timing of a 25 MHz clock.
.param shift={max(0, first_stop_ns - 2)*1n}
.param t1_start={1n + first_start_ns*1n - shift} t1_stop={1n + first_stop_ns*1n - shift}
.param t_rise={21n - shift} t_fall={41n - shift}

* sampling clock: falls at 1 ns, then rises and falls 20 ns and 40 ns after the first conversion's own CLK fall
vclk clk_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {t_rise} 0 {t_rise+0.1n} {vdd} {t_fall} {vdd} {t_fall+0.1n} 0)
rclk clk_src clk 50

vstart start_src 0 pwl(0 0 {t1_start} 0 {t1_start+0.1n} {vdd} {t_rise} {vdd} {t_rise+0.1n} 0 {t_fall+2n} 0 {t_fall+2.1n} {vdd})
vstop stop_src 0 pwl(0 0 {t1_stop} 0 {t1_stop+0.1n} {vdd} {t_rise} {vdd} {t_rise+0.1n} 0 {t_fall+6n} 0 {t_fall+6.1n} {vdd})
rstart start_src start_in 1k
rstop stop_src stop_in 1k

* marks the second conversion for the stop condition
vmark mark 0 pwl(0 0 {t_fall+1.5n} 0 {t_fall+1.6n} 1)

* drivers, two inverters in each path as at the VTC output
xstart1n start_mid start_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstart1p start_mid start_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstart2n start start_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart2p start start_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstop1n stop_mid stop_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstop1p stop_mid stop_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstop2n stop stop_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop2p stop stop_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vernier, outputs loaded by the encoder inputs
xv vdd 0 start stop clk vbn tune_s tune_f t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 vernier
xload0 t0 0 0 vdd vdd nc0 sky130_fd_sc_hd__inv_1
xload1 t1 0 0 vdd vdd nc1 sky130_fd_sc_hd__inv_1
xload2 t2 0 0 vdd vdd nc2 sky130_fd_sc_hd__inv_1
xload3 t3 0 0 vdd vdd nc3 sky130_fd_sc_hd__inv_1
xload4 t4 0 0 vdd vdd nc4 sky130_fd_sc_hd__inv_1
xload5 t5 0 0 vdd vdd nc5 sky130_fd_sc_hd__inv_1
xload6 t6 0 0 vdd vdd nc6 sky130_fd_sc_hd__inv_1
xload7 t7 0 0 vdd vdd nc7 sky130_fd_sc_hd__inv_1
xload8 t8 0 0 vdd vdd nc8 sky130_fd_sc_hd__inv_1
xload9 t9 0 0 vdd vdd nc9 sky130_fd_sc_hd__inv_1
xload10 t10 0 0 vdd vdd nc10 sky130_fd_sc_hd__inv_1
xload11 t11 0 0 vdd vdd nc11 sky130_fd_sc_hd__inv_1
xload12 t12 0 0 vdd vdd nc12 sky130_fd_sc_hd__inv_1
xload13 t13 0 0 vdd vdd nc13 sky130_fd_sc_hd__inv_1
xload14 t14 0 0 vdd vdd nc14 sky130_fd_sc_hd__inv_1
xload15 t15 0 0 vdd vdd nc15 sky130_fd_sc_hd__inv_1
xload16 t16 0 0 vdd vdd nc16 sky130_fd_sc_hd__inv_1
xload17 t17 0 0 vdd vdd nc17 sky130_fd_sc_hd__inv_1
xload18 t18 0 0 vdd vdd nc18 sky130_fd_sc_hd__inv_1
xload19 t19 0 0 vdd vdd nc19 sky130_fd_sc_hd__inv_1
xload20 t20 0 0 vdd vdd nc20 sky130_fd_sc_hd__inv_1
xload21 t21 0 0 vdd vdd nc21 sky130_fd_sc_hd__inv_1
xload22 t22 0 0 vdd vdd nc22 sky130_fd_sc_hd__inv_1
xload23 t23 0 0 vdd vdd nc23 sky130_fd_sc_hd__inv_1
xload24 t24 0 0 vdd vdd nc24 sky130_fd_sc_hd__inv_1
xload25 t25 0 0 vdd vdd nc25 sky130_fd_sc_hd__inv_1
xload26 t26 0 0 vdd vdd nc26 sky130_fd_sc_hd__inv_1
xload27 t27 0 0 vdd vdd nc27 sky130_fd_sc_hd__inv_1
xload28 t28 0 0 vdd vdd nc28 sky130_fd_sc_hd__inv_1
xload29 t29 0 0 vdd vdd nc29 sky130_fd_sc_hd__inv_1
xload30 t30 0 0 vdd vdd nc30 sky130_fd_sc_hd__inv_1
xload31 t31 0 0 vdd vdd nc31 sky130_fd_sc_hd__inv_1
xload32 t32 0 0 vdd vdd nc32 sky130_fd_sc_hd__inv_1
xload33 t33 0 0 vdd vdd nc33 sky130_fd_sc_hd__inv_1
xload34 t34 0 0 vdd vdd nc34 sky130_fd_sc_hd__inv_1
xload35 t35 0 0 vdd vdd nc35 sky130_fd_sc_hd__inv_1
xload36 t36 0 0 vdd vdd nc36 sky130_fd_sc_hd__inv_1
xload37 t37 0 0 vdd vdd nc37 sky130_fd_sc_hd__inv_1
xload38 t38 0 0 vdd vdd nc38 sky130_fd_sc_hd__inv_1
xload39 t39 0 0 vdd vdd nc39 sky130_fd_sc_hd__inv_1
xload40 t40 0 0 vdd vdd nc40 sky130_fd_sc_hd__inv_1
xload41 t41 0 0 vdd vdd nc41 sky130_fd_sc_hd__inv_1
xload42 t42 0 0 vdd vdd nc42 sky130_fd_sc_hd__inv_1
xload43 t43 0 0 vdd vdd nc43 sky130_fd_sc_hd__inv_1
xload44 t44 0 0 vdd vdd nc44 sky130_fd_sc_hd__inv_1
xload45 t45 0 0 vdd vdd nc45 sky130_fd_sc_hd__inv_1
xload46 t46 0 0 vdd vdd nc46 sky130_fd_sc_hd__inv_1
xload47 t47 0 0 vdd vdd nc47 sky130_fd_sc_hd__inv_1
xload48 t48 0 0 vdd vdd nc48 sky130_fd_sc_hd__inv_1
xload49 t49 0 0 vdd vdd nc49 sky130_fd_sc_hd__inv_1
xload50 t50 0 0 vdd vdd nc50 sky130_fd_sc_hd__inv_1
xload51 t51 0 0 vdd vdd nc51 sky130_fd_sc_hd__inv_1
xload52 t52 0 0 vdd vdd nc52 sky130_fd_sc_hd__inv_1
xload53 t53 0 0 vdd vdd nc53 sky130_fd_sc_hd__inv_1
xload54 t54 0 0 vdd vdd nc54 sky130_fd_sc_hd__inv_1
xload55 t55 0 0 vdd vdd nc55 sky130_fd_sc_hd__inv_1
xload56 t56 0 0 vdd vdd nc56 sky130_fd_sc_hd__inv_1
xload57 t57 0 0 vdd vdd nc57 sky130_fd_sc_hd__inv_1
xload58 t58 0 0 vdd vdd nc58 sky130_fd_sc_hd__inv_1
xload59 t59 0 0 vdd vdd nc59 sky130_fd_sc_hd__inv_1
xload60 t60 0 0 vdd vdd nc60 sky130_fd_sc_hd__inv_1
xload61 t61 0 0 vdd vdd nc61 sky130_fd_sc_hd__inv_1
xload62 t62 0 0 vdd vdd nc62 sky130_fd_sc_hd__inv_1

* KLU took 43% less CPU than the default solver and gave the same figures to six digits
.options klu
.tran 20p 100n

.control
set num_threads=1
save v(vdd) v(start) v(stop) v(clk) v(xv.arm) v(mark)
let k = 0
while k < 63
  save v(xv.ts$&k) v(xv.tf$&k) v(xv.xslow{$&k}.starved) v(xv.xfast{$&k}.starved)
  let k = k + 1
end
let k = 0
while k < 5
  save v(xv.xmid{$&k}.starved) v(xv.xlead{$&k}.starved)
  let k = k + 1
end
save v(xv.xslow_end.starved) v(xv.xfast_end.starved)

* End the run once both last taps of the second conversion are past mid-supply
stop when v(mark) > 0.5 when v(xv.ts62) > 1.2 when v(xv.tf62) > 1.2
run

* find the launch edges of both conversions
let half = v(vdd)[0]/2
let t_start1 = -1
let t_stop1 = -1
let t_start = -1
let t_stop = -1
let t_arm = -1
let t_clk = -1
meas tran t_start1 when v(start)=$&half rise=1
meas tran t_stop1 when v(stop)=$&half rise=1
meas tran t_start when v(start)=$&half rise=2
meas tran t_stop when v(stop)=$&half rise=2
meas tran t_arm when v(xv.arm)=$&half fall=1 from=2n
meas tran t_clk when v(clk)=$&half fall=2
if (t_start1 < 0) | (t_stop1 < 0) | (t_start < 0) | (t_stop < 0)
  echo "vernier_steps: a START or STOP edge is missing"
  quit 1
end
if (t_arm < t_start1) | (t_clk < t_arm)
  echo "vernier_steps: the lines were not reset between the conversions"
  quit 1
end
let t_armed = -1
meas tran t_armed when v(xv.arm)=$&half rise=1 from=$&t_clk
if (t_armed < t_clk) | (t_armed > t_start)
  echo "vernier_steps: ARM did not rise between CLK and the second launch"
  quit 1
end
let launch_lead_ps = (t_stop - t_start)*1e12
let precharge_ns = (t_clk - t_arm)*1e9
let arm_ns = (t_armed - t_clk)*1e9
echo "launch_lead_ps = $&launch_lead_ps"
echo "precharge_ns = $&precharge_ns"
echo "arm_ns = $&arm_ns"

* every starved node must be back at VDD by the measured conversion's sampling
* edge, after the late first conversion: print the largest distance from VDD
meas tran vdd_sampled find v(vdd) at=$&t_clk
let short_max = -1
let k = 0
while k < 63
  meas tran starved find v(xv.xslow{$&k}.starved) at=$&t_clk
  if abs(vdd_sampled - starved) > short_max
    let short_max = abs(vdd_sampled - starved)
  end
  meas tran starved find v(xv.xfast{$&k}.starved) at=$&t_clk
  if abs(vdd_sampled - starved) > short_max
    let short_max = abs(vdd_sampled - starved)
  end
  let k = k + 1
end
let k = 0
while k < 5
  meas tran starved find v(xv.xmid{$&k}.starved) at=$&t_clk
  if abs(vdd_sampled - starved) > short_max
    let short_max = abs(vdd_sampled - starved)
  end
  meas tran starved find v(xv.xlead{$&k}.starved) at=$&t_clk
  if abs(vdd_sampled - starved) > short_max
    let short_max = abs(vdd_sampled - starved)
  end
  let k = k + 1
end
meas tran starved find v(xv.xslow_end.starved) at=$&t_clk
if abs(vdd_sampled - starved) > short_max
  let short_max = abs(vdd_sampled - starved)
end
meas tran starved find v(xv.xfast_end.starved) at=$&t_clk
if abs(vdd_sampled - starved) > short_max
  let short_max = abs(vdd_sampled - starved)
end
let precharge_short_mv = short_max*1000
echo "precharge_short_mv = $&precharge_short_mv"

* check that both lines ran to their ends in the first conversion
let end_slow1 = -1
let end_fast1 = -1
meas tran end_slow1 when v(xv.ts62)=$&half rise=1
meas tran end_fast1 when v(xv.tf62)=$&half rise=1
if (end_slow1 < t_start1) | (end_fast1 < t_stop1) | (end_slow1 > t_arm) | (end_fast1 > t_arm)
  echo "vernier_steps: the first conversion did not reach the last taps before the reset"
  quit 1
end

* measure each tap of the second conversion from its own launch edge
let k = 0
while k < 63
  let at_slow = -1
  let at_fast = -1
  meas tran at_slow when v(xv.ts$&k)=$&half rise=2
  meas tran at_fast when v(xv.tf$&k)=$&half rise=2
  if (at_slow < t_start) | (at_fast < t_stop)
    echo "vernier_steps: tap $&k has no edge"
    quit 1
  end
  let ts = (at_slow - t_start)*1e12
  let tf = (at_fast - t_stop)*1e12
  echo "ts_$&k = $&ts"
  echo "tf_$&k = $&tf"
  if k = 0
    let ts_first = ts
    let tf_first = tf
  end
  let k = k + 1
end

* mean cell delays of the second conversion from taps 0 and 62
let slow_cell_ps = (ts - ts_first)/62
let fast_cell_ps = (tf - tf_first)/62
let step_ps = slow_cell_ps - fast_cell_ps
echo "slow_cell_ps = $&slow_cell_ps"
echo "fast_cell_ps = $&fast_cell_ps"
echo "step_ps = $&step_ps"
.endc

.end
