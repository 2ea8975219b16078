* measure output probe
V1 in 0 PULSE(0 1.8 1n 100p 100p 10n 20n)
R1 in out 1k
C1 out 0 1p
.tran 10p 15n
.meas tran td trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
.meas tran tbad trig v(in) val=0.9 rise=1 targ v(out) val=2.5 rise=1
.meas tran vmax max v(out)
.meas tran tcross when v(out)=0.5 rise=1
.meas tran tnever when v(out)=3 rise=1
.meas tran dt_ps param='td*1e12'
.control
set num_threads=1
run
meas tran tc2 when v(out)=0.5 rise=1
meas tran tc3 when v(out)=5 rise=1
let tps = tc2*1e12
echo "tc_ps = $&tps"
print tc2
.endc
.end
