lanetimeadc convert
.include spice/lanetimeadc.spice
.include benches/common.inc
.include build/bench/idle_nodesets.inc

* Seventeen conversions: the first repeats sample 0 so that every measured
* sample has a conversion before it, then the 16-sample ramp over 130% of
* 320 mVpp differential.
.param vcm=0.5 span=0.416 rsource=1k
.func level(k) {vcm+span*(k/15-0.5)/2}

* KLU with device bypass: the default sparse solver took more than twice the time,
* and KLU without bypass fails at the first time point (design notes)
.options klu bypass=1

* supply and tuning
vdd vdd 0 {vdd}
vtunes tune_s_src 0 {tune_s}
vtunef tune_f_src 0 {tune_f}
rtunes tune_s_src tune_s 10k
rtunef tune_f_src tune_f 10k

* sampling clock through a 50 Ohm driver, first fall at 20 ns
vclk clk_src 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
rclk clk_src clk 50

* ramp, one level each track phase
vinp inp_src 0 pwl(0 {level(0)} 39n {level(0)}
+ 40n {level(0)} 79n {level(0)}
+ 80n {level(1)} 119n {level(1)}
+ 120n {level(2)} 159n {level(2)}
+ 160n {level(3)} 199n {level(3)}
+ 200n {level(4)} 239n {level(4)}
+ 240n {level(5)} 279n {level(5)}
+ 280n {level(6)} 319n {level(6)}
+ 320n {level(7)} 359n {level(7)}
+ 360n {level(8)} 399n {level(8)}
+ 400n {level(9)} 439n {level(9)}
+ 440n {level(10)} 479n {level(10)}
+ 480n {level(11)} 519n {level(11)}
+ 520n {level(12)} 559n {level(12)}
+ 560n {level(13)} 599n {level(13)}
+ 600n {level(14)} 639n {level(14)}
+ 640n {level(15)} 679n {level(15)})
vinn inn_src 0 pwl(0 {2*vcm-level(0)} 39n {2*vcm-level(0)}
+ 40n {2*vcm-level(0)} 79n {2*vcm-level(0)}
+ 80n {2*vcm-level(1)} 119n {2*vcm-level(1)}
+ 120n {2*vcm-level(2)} 159n {2*vcm-level(2)}
+ 160n {2*vcm-level(3)} 199n {2*vcm-level(3)}
+ 200n {2*vcm-level(4)} 239n {2*vcm-level(4)}
+ 240n {2*vcm-level(5)} 279n {2*vcm-level(5)}
+ 280n {2*vcm-level(6)} 319n {2*vcm-level(6)}
+ 320n {2*vcm-level(7)} 359n {2*vcm-level(7)}
+ 360n {2*vcm-level(8)} 399n {2*vcm-level(8)}
+ 400n {2*vcm-level(9)} 439n {2*vcm-level(9)}
+ 440n {2*vcm-level(10)} 479n {2*vcm-level(10)}
+ 480n {2*vcm-level(11)} 519n {2*vcm-level(11)}
+ 520n {2*vcm-level(12)} 559n {2*vcm-level(12)}
+ 560n {2*vcm-level(13)} 599n {2*vcm-level(13)}
+ 600n {2*vcm-level(14)} 639n {2*vcm-level(14)}
+ 640n {2*vcm-level(15)} 679n {2*vcm-level(15)})
rinp inp_src inp {rsource}
rinn inn_src inn {rsource}

* converter
xadc vdd 0 inp inn clk tune_s tune_f t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37
+ t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 lanetimeadc

* encoder input pins: at the typical corner the encoder itself on transistors,
* from its own supply, elsewhere one inverter a pin (written by convert.tcl)
@encoder_cells@

* encoder in Icarus
vreset reset_src 0 pwl(0 0 5n 0 5.1n {vdd})
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tolevel dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
.model encoder d_cosim simulation="ivlng" sim_args=["encoder_cosim.vvp"]
abits [clk reset_src] [dclk dreset] tobits
atherm [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62] [d0 d1 d2 d3 d4
+ d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27
+ d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49
+ d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62] tobits
aencoder [dclk dreset d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46
+ d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24
+ d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [c5 c4 c3 c2 c1 c0] encoder
alevel [c5 c4 c3 c2 c1 c0] [b5 b4 b3 b2 b1 b0] tolevel

.control
* Keep ngspice's default truncation tolerance, which the encoder's XSPICE devices would otherwise lower to 1
set xtrtol=7

save b0 b1 b2 b3 b4 b5 vdd i(vdd) xadc.xvernier.ts62 xadc.xvernier.tf62
@encoder_save@
let detector = 0
while detector < 63
  save xadc.xvernier.xdet{$&detector}.outp xadc.xvernier.xdet{$&detector}.outn
  let detector = detector + 1
end
tran 0.1n 720n

* read each code 50 ns after its sampling edge, after the register's falling edge
let sample = 0
while sample < 16
  let at = 110n + 40n*sample
  meas tran bit0 find v(b0) at=$&at
  meas tran bit1 find v(b1) at=$&at
  meas tran bit2 find v(b2) at=$&at
  meas tran bit3 find v(b3) at=$&at
  meas tran bit4 find v(b4) at=$&at
  meas tran bit5 find v(b5) at=$&at
  let code = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5
  echo "code_$&sample = $&code"
  let sample = sample + 1
end

* average supply power over the 16 ramp conversions
meas tran supply avg v(vdd) from=60n to=700n
meas tran supply_current avg i(vdd) from=60n to=700n
let power_mw = -supply_current*supply*1000
echo "power_mw = $&power_mw"
@encoder_power@

* narrowest pulse at the last taps, from each rising edge to the line reset
let half = supply/2
let narrowest_d = 1
let narrowest_clk = 1
let sample = 0
while sample < 16
  let sampled = 60n + 40n*sample
  let next = sampled + 40n
  let rise_d = -1
  let fall_d = -1
  let rise_clk = -1
  let fall_clk = -1
  meas tran rise_d when v(xadc.xvernier.ts62)=$&half rise=1 from=$&sampled to=$&next
  meas tran fall_d when v(xadc.xvernier.ts62)=$&half fall=1 from=$&sampled to=$&next
  meas tran rise_clk when v(xadc.xvernier.tf62)=$&half rise=1 from=$&sampled to=$&next
  meas tran fall_clk when v(xadc.xvernier.tf62)=$&half fall=1 from=$&sampled to=$&next
  if (rise_d > sampled) & (fall_d > rise_d) & (rise_clk > sampled) & (fall_clk > rise_clk)
    if fall_d - rise_d < narrowest_d
      let narrowest_d = fall_d - rise_d
    end
    if fall_clk - rise_clk < narrowest_clk
      let narrowest_clk = fall_clk - rise_clk
    end
  else
    let narrowest_d = 0
    let narrowest_clk = 0
  end
  let sample = sample + 1
end
let narrowest_d_ps = narrowest_d*1e12
let narrowest_clk_ps = narrowest_clk*1e12
echo "narrowest_d_ps = $&narrowest_d_ps"
echo "narrowest_clk_ps = $&narrowest_clk_ps"

* time each detector's decision after its sampling edge, named decide_<sample*100+detector>
let sample = 0
while sample < 16
  let sampled = 60n + 40n*sample
  let next = sampled + 40n
  let detector = 0
  while detector < 63
    let spread = abs(v(xadc.xvernier.xdet{$&detector}.outp) - v(xadc.xvernier.xdet{$&detector}.outn))
    let decided = 0
    meas tran decided when spread=$&half rise=1 from=$&sampled to=$&next
    let index = sample*100 + detector
    if decided gt sampled
      let delay_ns = (decided - sampled)*1e9
      echo "decide_$&index = $&delay_ns"
    else
      echo "decide_$&index = failed"
    end
    let detector = detector + 1
  end
  let sample = sample + 1
end
.endc
.end
