lanetimeadc detector decision time

* Two tap buffers as in delay_cell, each fed from its own source through 1 kOhm
.subckt tap_buffer VDD VSS SRC TAP
rsource SRC in 1k
xm1n mid in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1p mid in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2n TAP mid VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2p TAP mid VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* supplies, the detector's own read through its source
vdd vdd 0 {vdd}
vdet vdd_det 0 {vdd}

* Each run has two conversions. The first, at lead0, leaves the latch opposite to the
* decision expected from the second, at lead, so that Q and QB must both cross.
* CLK rises at 1 ns and 5 ns, and both pins fall together at 3 ns and 9 ns.
* The edges are smooth tanh steps (about 55 ps from 10% to 90%) rather than PWL corners,
* because a PWL breakpoint at some bisection leads stopped the run with a timestep too small.
.param lead=0 lead0=-200p tau=25p
bclk clk_src 0 v={vdd}*0.5*(tanh((time-1e-9)/{tau}) - tanh((time-3e-9)/{tau})
+ + tanh((time-5e-9)/{tau}) - tanh((time-9e-9)/{tau}))
bd d_src 0 v={vdd}*0.5*(tanh((time-1e-9+{lead0})/{tau}) - tanh((time-3e-9)/{tau})
+ + tanh((time-5e-9+{lead})/{tau}) - tanh((time-9e-9)/{tau}))
xbufd vdd 0 d_src d_tap tap_buffer
xbufc vdd 0 clk_src clk_tap tap_buffer

* pin current probes for the input capacitance
vpind d_tap d 0
vpinc clk_tap clk 0

* detector with an encoder input on Q, QB unloaded as in the vernier
xdet vdd_det 0 d clk q qb phase_det
xload q 0 0 vdd vdd nc sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option noinit
save d clk q qb xdet.set xdet.reset i(vdet) i(vpind) i(vpinc)

* Scalars live in the const plot, because every tran opens a new plot
setplot const
let low = -150p
let high = 150p
let half = 0
let rail = 0

* Check the brackets, and read the rail, pin charge and energy at the low one
alterparam lead0 = 200p
alterparam lead = $&low
reset
tran 0.5p 10n
meas tran rail find v(d) at=2.9n
meas tran q_end find v(q) at=8.9n
meas tran charge_d integ i(vpind) from=4.5n to=6n
meas tran charge_clk integ i(vpinc) from=4.5n to=6n
meas tran charge_det integ i(vdet) from=4.5n to=10n
meas tran idle_det avg i(vdet) from=9.8n to=10n
let level_low = 0.1*rail
let level_high = 0.9*rail
meas tran d_low when v(d)=$&level_low rise=2
meas tran d_high when v(d)=$&level_high rise=2
set run = $curplot
setplot const
let rail = {$run}.rail
let half = rail/2
let cin_d_ff = {$run}.charge_d/rail*1e15
let cin_clk_ff = {$run}.charge_clk/rail*1e15
* Add idle leakage for the rest of the 40 ns conversion
let energy = -({$run}.charge_det + {$run}.idle_det*34.5n)*rail
let power_63_mw = 63*energy*25e6*1e3
let q_end = {$run}.q_end
let pin_edge_ps = ({$run}.d_high - {$run}.d_low)*1e12
destroy $run
if q_end > half
  echo "detector: Q = 1 at the low bracket"
  quit 1
end
alterparam lead0 = -200p
alterparam lead = $&high
reset
tran 0.5p 10n
meas tran q_end find v(q) at=8.9n
set run = $curplot
setplot const
let q_end = {$run}.q_end
destroy $run
if q_end < half
  echo "detector: Q = 0 at the high bracket"
  quit 1
end
echo "cin_d_ff = $&cin_d_ff"
echo "cin_clk_ff = $&cin_clk_ff"
echo "power_63_mw = $&power_63_mw"
echo "pin_edge_ps = $&pin_edge_ps"

* Bisect the source lead to about 0.6 fs
alterparam lead0 = -200p
let step = 0
while step < 19
  let middle = (low + high)/2
  alterparam lead = $&middle
  reset
  tran 0.5p 10n
  meas tran q_end find v(q) at=8.9n
  set run = $curplot
  setplot const
  let q_end = {$run}.q_end
  destroy $run
  if q_end > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let source_threshold = (low + high)/2
let source_threshold_ps = source_threshold*1e12
echo "source_threshold_ps = $&source_threshold_ps"

* Decision time at each lead from the threshold, from the opposite state. The
* pin threshold is read from the two closest leads, because the pin capacitance
* depends a little on the lead.
compose magnitudes values 10e-12 1e-12 0.1e-12 0.01e-12
let latest = 0
let both_asserted = 0
let undecided = 0
let threshold_ps = 0
let count = 0
while count < 8
  let offset = magnitudes[floor(count/2)]
  if count - 2*floor(count/2) > 0
    let offset = -offset
  end
  let lead = source_threshold + offset
  if offset > 0
    alterparam lead0 = -200p
  else
    alterparam lead0 = 200p
  end
  alterparam lead = $&lead
  reset
  tran 0.5p 10n

  * Pin times, the last output crossings before the pins fall, and the held state
  let t_d = -1
  let t_clk = -1
  let t_q = -1
  let t_qb = -1
  meas tran t_d when v(d)=$&const.half rise=1 from=4n
  meas tran t_clk when v(clk)=$&const.half rise=1 from=4n
  meas tran t_q when v(q)=$&const.half cross=last from=4n to=9n
  meas tran t_qb when v(qb)=$&const.half cross=last from=4n to=9n
  meas tran q_end find v(q) at=8.9n
  meas tran qb_end find v(qb) at=8.9n
  meas tran q_hold find v(q) at=10n
  meas tran qb_hold find v(qb) at=10n
  let lower = (v(xdet.set) + v(xdet.reset) - abs(v(xdet.set) - v(xdet.reset)))/2
  meas tran both_max max lower from=4n to=10n
  set run = $curplot
  setplot const
  let t_d = {$run}.t_d
  let t_clk = {$run}.t_clk
  let t_q = {$run}.t_q
  let t_qb = {$run}.t_qb
  let q_end = {$run}.q_end
  let qb_end = {$run}.qb_end
  let q_hold = {$run}.q_hold
  let qb_hold = {$run}.qb_hold
  let both_max = {$run}.both_max
  if both_max > both_asserted
    let both_asserted = both_max
  end
  destroy $run
  let pin_lead_ps = (t_clk - t_d)*1e12

  * Count a decision that is missing, wrong, short of the rails or lost at precharge
  let good = 1
  if t_d < 0 or t_clk < 0 or t_q < t_clk or t_qb < t_clk
    let good = 0
  end
  if abs(q_end - qb_end) < 0.9*rail or abs(q_hold - qb_hold) < 0.9*rail
    let good = 0
  end
  if offset > 0 and (q_end < half or q_hold < half)
    let good = 0
  end
  if offset < 0 and (q_end > half or q_hold > half)
    let good = 0
  end
  let decision_ps = -1
  if good
    let decision_ps = (t_q - t_clk)*1e12
    if t_qb > t_q
      let decision_ps = (t_qb - t_clk)*1e12
    end
    if decision_ps > latest
      let latest = decision_ps
    end
  else
    let undecided = undecided + 1
  end
  let offset_ps = offset*1e12
  echo "lead $&offset_ps ps from threshold: pin lead $&pin_lead_ps ps, decision $&decision_ps ps"
  if count > 5
    let threshold_ps = threshold_ps + (pin_lead_ps - offset_ps)/2
  end
  let count = count + 1
end

echo "threshold_ps = $&threshold_ps"
echo "latest_decision_ps = $&latest"
echo "undecided = $&undecided"
echo "both_asserted_v = $&both_asserted"
.endc

.end
