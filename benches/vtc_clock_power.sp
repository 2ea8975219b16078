vtc_clock supply power at 25 MS/s

* Load each output like the gates of two vtc_half cells. Each value is the gate charge of those devices
* over a full swing at tt divided by the swing: PRE_B 2 x MPRE, SMP 2 x MSW, DIS 2 x (MBOT, MDIS and the
* MNDIS/MPDIS inverter).
.param cpre=2.2f csmp=6.2f cdis=18.5f

* Feed the supply
vdd vdd 0 {vdd}

* Drive the sampling clock, first fall at 20 ns
vclk clk_src 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
rclk clk_src clk 50

* Place the block and its loads
xdut vdd 0 clk pre_b smp dis vtc_clock
cpre pre_b 0 {cpre}
csmp smp 0 {csmp}
cdis dis 0 {cdis}

.control
set num_threads=1
save v(clk) v(pre_b) v(smp) v(dis) v(vdd) i(vdd)
tran 10p 340n

* Average the power over six whole cycles after the first two
meas tran supply find v(vdd) at=10n
meas tran supply_current avg i(vdd) from=100n to=340n
let power_mw = -supply_current*supply*1e3
echo "power_mw = $&power_mw"

* Time the phases in the third cycle, CLK falling at 100 ns and rising at 120 ns
let half = supply/2
let t_fall = -1
let t_rise = -1
let t_smp = -1
let t_dis = -1
let t_pre = -1
meas tran t_fall when v(clk)=$&half fall=1 from=99n
meas tran t_rise when v(clk)=$&half rise=1 from=119n
meas tran t_smp when v(smp)=$&half fall=1 from=99n
meas tran t_dis when v(dis)=$&half rise=1 from=99n
meas tran t_pre when v(pre_b)=$&half fall=1 from=119n
if (t_fall > 0) & (t_smp > t_fall) & (t_dis > t_fall)
  let smp_fall_ns = (t_smp - t_fall)*1e9
  let dis_rise_ns = (t_dis - t_fall)*1e9
  echo "smp_fall_ns = $&smp_fall_ns"
  echo "dis_rise_ns = $&dis_rise_ns"
else
  echo "vtc_clock: no SMP fall or DIS rise after the CLK fall"
end
if (t_rise > 0) & (t_pre > t_rise)
  let pre_b_fall_ns = (t_pre - t_rise)*1e9
  echo "pre_b_fall_ns = $&pre_b_fall_ns"
else
  echo "vtc_clock: no PRE_B fall after the CLK rise"
end
.endc
.end
