lanetimeadc VTC transfer
.include spice/vtc.spice
.include benches/common.inc

.param vcm=0.5 rsource=1k

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcn bias_core

* sampling clock, first fall at 20 ns
vclk clk_src 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
rclk clk_src clk 50

* a settling conversion, then 17 differential inputs from -160 to +160 mV
vinp inp_src 0 pwl(0 {vcm+0.5*(-0.16)} 39n {vcm+0.5*(-0.16)} 40n {vcm+0.5*(-0.16)}
+ 79n {vcm+0.5*(-0.16)} 80n {vcm+0.5*(-0.14)} 119n {vcm+0.5*(-0.14)}
+ 120n {vcm+0.5*(-0.12)} 159n {vcm+0.5*(-0.12)} 160n {vcm+0.5*(-0.1)}
+ 199n {vcm+0.5*(-0.1)} 200n {vcm+0.5*(-0.08)} 239n {vcm+0.5*(-0.08)}
+ 240n {vcm+0.5*(-0.06)} 279n {vcm+0.5*(-0.06)} 280n {vcm+0.5*(-0.04)}
+ 319n {vcm+0.5*(-0.04)} 320n {vcm+0.5*(-0.02)} 359n {vcm+0.5*(-0.02)}
+ 360n {vcm+0.5*0} 399n {vcm+0.5*0} 400n {vcm+0.5*0.02} 439n {vcm+0.5*0.02}
+ 440n {vcm+0.5*0.04} 479n {vcm+0.5*0.04} 480n {vcm+0.5*0.06} 519n {vcm+0.5*0.06}
+ 520n {vcm+0.5*0.08} 559n {vcm+0.5*0.08} 560n {vcm+0.5*0.1} 599n {vcm+0.5*0.1}
+ 600n {vcm+0.5*0.12} 639n {vcm+0.5*0.12} 640n {vcm+0.5*0.14} 679n {vcm+0.5*0.14}
+ 680n {vcm+0.5*0.16})
vinn inn_src 0 pwl(0 {vcm-0.5*(-0.16)} 39n {vcm-0.5*(-0.16)} 40n {vcm-0.5*(-0.16)}
+ 79n {vcm-0.5*(-0.16)} 80n {vcm-0.5*(-0.14)} 119n {vcm-0.5*(-0.14)}
+ 120n {vcm-0.5*(-0.12)} 159n {vcm-0.5*(-0.12)} 160n {vcm-0.5*(-0.1)}
+ 199n {vcm-0.5*(-0.1)} 200n {vcm-0.5*(-0.08)} 239n {vcm-0.5*(-0.08)}
+ 240n {vcm-0.5*(-0.06)} 279n {vcm-0.5*(-0.06)} 280n {vcm-0.5*(-0.04)}
+ 319n {vcm-0.5*(-0.04)} 320n {vcm-0.5*(-0.02)} 359n {vcm-0.5*(-0.02)}
+ 360n {vcm-0.5*0} 399n {vcm-0.5*0} 400n {vcm-0.5*0.02} 439n {vcm-0.5*0.02}
+ 440n {vcm-0.5*0.04} 479n {vcm-0.5*0.04} 480n {vcm-0.5*0.06} 519n {vcm-0.5*0.06}
+ 520n {vcm-0.5*0.08} 559n {vcm-0.5*0.08} 560n {vcm-0.5*0.1} 599n {vcm-0.5*0.1}
+ 600n {vcm-0.5*0.12} 639n {vcm-0.5*0.12} 640n {vcm-0.5*0.14} 679n {vcm-0.5*0.14}
+ 680n {vcm-0.5*0.16})
rinp inp_src inp {rsource}
rinn inn_src inn {rsource}

* converter front end
xvtc vdd 0 inp inn clk vbn vcn start stop vtc

* first cells of both paths, as in the vernier
xline_fast vdd 0 vbn tune_f vbn_fast line_bias
vtunef tune_f_src 0 {tune_f}
rtunef tune_f_src tune_f 10k
xfirstp vdd 0 start lead0 leadtap0 vbn_fast arm delay_cell_lead
xfirstn vdd 0 stop mid0 midtap0 vbn_fast arm delay_cell_mid

* line reset phase: the cells are precharged while CLK is high, as by the line reset
varm arm_src 0 pulse(0 {vdd} 20.5n 100p 100p 19.9n 40n)
rarm arm_src arm 1k

.control
set num_threads=1
save v(start) v(stop) v(clk) v(vdd)

* A 25 ps step argument reads every dt within 0.6 ps of a 2 ps run at tt, at a
* quarter of the CPU time of 10 ps
tran 25p 740n
meas tran supply find v(vdd) at=10n
let half = supply/2

* time conversions 1 to 17 from their own CLK fall
let k = 0
while k < 17
  let t_from = 59n + 40n*k
  let vin_mv = -160 + 20*k
  let t_clk = -1
  let t_start = -1
  let t_stop = -1
  meas tran t_clk when v(clk)=$&half fall=1 from=$&t_from
  meas tran t_start when v(start)=$&half rise=1 from=$&t_from
  meas tran t_stop when v(stop)=$&half rise=1 from=$&t_from
  if (t_clk > 0) & (t_start > t_clk) & (t_stop > t_clk)
    let dt_ps = (t_stop - t_start)*1e12
    echo "vin_$&k = $&vin_mv"
    echo "dt_$&k = $&dt_ps"
    if k = 8
      let ramp_ns = (t_start - t_clk)*1e9
      echo "ramp_ns = $&ramp_ns"
    end
  else
    echo "vtc: conversion $&k has no START or STOP edge"
  end
  let k = k + 1
end
.endc
.end
