lanetimeadc VTC offset
.include spice/vtc.spice
.include benches/common.inc

.param vcm=0.5 rsource=1k

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcn bias_core

* sampling clock, first fall at 20 ns
vclk clk_src 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
rclk clk_src clk 50

* a settling conversion at zero input, then -vstep, 0 and +vstep
.param vstep=0.05
vinp inp_src 0 pwl(0 {vcm}
+ 39n {vcm} 40n {vcm+0.5*(-vstep)}
+ 79n {vcm+0.5*(-vstep)} 80n {vcm}
+ 119n {vcm} 120n {vcm+0.5*vstep})
vinn inn_src 0 pwl(0 {vcm}
+ 39n {vcm} 40n {vcm-0.5*(-vstep)}
+ 79n {vcm-0.5*(-vstep)} 80n {vcm}
+ 119n {vcm} 120n {vcm-0.5*vstep})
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
tran 10p 180n
meas tran supply find v(vdd) at=10n
let half = supply/2
echo "vstep_mv = 50"

* time conversions 1 to 3 from their own CLK fall
let k = 1
while k < 4
  let t_from = 19n + 40n*k
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(start)=$&half rise=1 from=$&t_from
  meas tran t_stop when v(stop)=$&half rise=1 from=$&t_from
  if (t_start > t_from) & (t_stop > t_from)
    let dt_ps = (t_stop - t_start)*1e12
    if k = 1
      echo "dt_neg = $&dt_ps"
    end
    if k = 2
      echo "dt_zero = $&dt_ps"
    end
    if k = 3
      echo "dt_pos = $&dt_ps"
    end
  else
    echo "offset: conversion $&k has no START or STOP edge"
  end
  let k = k + 1
end
.endc
.end
