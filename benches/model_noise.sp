lanetimeadc discharge noise of one VTC half-cell
.include benches/common.inc

* Integration window, the ramp time at zero input (replaced by the model bench)
.param window_ns=4
.param vtrip={0.5*vdd}
.csparam window_ns={window_ns}

* supply and master bias
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcn bias_core

* Hold the biases for AC, because their noise is common to both halves and
* moves the two ramps together, which cancels in the edge spacing at zero input
cbn vbn 0 1u
ccn vcn 0 1u

* half-cell in its ramp phase: precharge and input switch off, discharge on
vpre pre_b 0 {vdd}
vsmp smp 0 0
vdis dis 0 {vdd}
vin vin 0 dc 0.5 ac 1
xhalf vdd 0 vin pre_b smp dis vbn vcn out vtc_half

* Hold the top plate at the trip level and sense its current, 1 V per uA
vhold xhalf.top 0 {vtrip}
hsense isense 0 vhold 1e6

.control
set num_threads=1
op
let discharge_ua = -i(vhold)*1e6
echo "discharge_ua = $&discharge_ua"

noise v(isense) vin dec 20 1k 100g
setplot noise1

* Weight the current noise with the ramp window, |sin(pi f T)/(pi f)|^2, and integrate
let window = const.window_ns*1e-9
let f = real(frequency)
let psd = (real(onoise_spectrum)*1e-6)^2
let weight = (sin(pi*f*window)/(pi*f))^2
let g = psd*weight
let charge_var = 0
let k = 1
let points = length(f)
while k < points
  let charge_var = charge_var + 0.5*(g[k] + g[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let charge_fc = sqrt(charge_var)*1e15
let density_pa = sqrt(psd[length(f)/2])*1e12
echo "charge_fc = $&charge_fc"
echo "density_10meg_pa = $&density_pa"
.endc
.end
