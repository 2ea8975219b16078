vtc_half linearity
.param vcm=0.5 rsource=1k

* supply
vdd vdd 0 {vdd}

* bias diodes of bias_core, each fed 10 uA
ibn vdd vbn 10u
xmn1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xcbn vbn 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
icn vdd vcn 10u
xmn3 vcn vcn csrc 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xrc1 cr1 csrc 0 sky130_fd_pr__res_high_po W=1 L=51.5 mult=1
xrc2 cr2 cr1 0 sky130_fd_pr__res_high_po W=1 L=51.5 mult=1
xrc3 0 cr2 0 sky130_fd_pr__res_high_po W=1 L=51.5 mult=1
xccn vcn 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* clock phases of vtc_clock at 25 MS/s (its delays at tt)
* CLK falls at 20 ns and every 40 ns after. PRE_B rises, SMP falls and DIS
* rises in that order, and the next CLK rise undoes them.
vpre pre_b 0 pulse(0 {vdd} 20.17n 100p 100p 20.18n 40n)
vsmp smp 0 pulse({vdd} 0 20.37n 100p 100p 19.87n 40n)
vdis dis 0 pulse(0 {vdd} 20.48n 100p 100p 19.56n 40n)

* input of the half on the negative side (STOP), whose delay rises with vin
* A settling conversion comes first, then VIN = vcm - vin/2 for vin from
* -160 to +160 mV.
vin vin_src 0 pwl(0 {vcm+0.08} 79n {vcm+0.08}
+ 80n {vcm+0.07} 119n {vcm+0.07} 120n {vcm+0.06} 159n {vcm+0.06}
+ 160n {vcm+0.05} 199n {vcm+0.05} 200n {vcm+0.04} 239n {vcm+0.04}
+ 240n {vcm+0.03} 279n {vcm+0.03} 280n {vcm+0.02} 319n {vcm+0.02}
+ 320n {vcm+0.01} 359n {vcm+0.01} 360n {vcm} 399n {vcm}
+ 400n {vcm-0.01} 439n {vcm-0.01} 440n {vcm-0.02} 479n {vcm-0.02}
+ 480n {vcm-0.03} 519n {vcm-0.03} 520n {vcm-0.04} 559n {vcm-0.04}
+ 560n {vcm-0.05} 599n {vcm-0.05} 600n {vcm-0.06} 639n {vcm-0.06}
+ 640n {vcm-0.07} 679n {vcm-0.07} 680n {vcm-0.08})
rin vin_src vin {rsource}

xdut vdd 0 vin pre_b smp dis vbn vcn out vtc_half

.control
set num_threads=1
save v(dis) v(out) v(vdd)
tran 10p 740n
meas tran supply find v(vdd) at=10n
let half = supply/2

* time conversions 1 to 17 from their own DIS rise
let k = 0
while k < 17
  let t_from = 59n + 40n*k
  let vin_mv = -160 + 20*k
  let t_dis = -1
  let t_out = -1
  meas tran t_dis when v(dis)=$&half rise=1 from=$&t_from
  meas tran t_out when v(out)=$&half rise=1 from=$&t_from
  if (t_dis > 0) & (t_out > t_dis)
    let dt_ps = (t_out - t_dis)*1e12
    echo "vin_$&k = $&vin_mv"
    echo "dt_$&k = $&dt_ps"
  else
    echo "vtc_half: conversion $&k has no DIS or OUT edge"
  end
  let k = k + 1
end
.endc
.end
