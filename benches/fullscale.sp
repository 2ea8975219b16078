lanetimeadc full scale
.include spice/lanetimeadc.spice
.include benches/common.inc
.include build/bench/idle_nodesets.inc

.param vcm=0.5 rsource=1k
.param dneg=-0.1 dpos=0.1 dtop=0.2

* supply and tuning
vdd vdd 0 {vdd}
vtunes tune_s_src 0 {tune_s}
vtunef tune_f_src 0 {tune_f}
rtunes tune_s_src tune_s 10k
rtunef tune_f_src tune_f 10k

* sampling clock, first fall at 20 ns
vclk clk_src 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
rclk clk_src clk 50

* samples at -100 (a lead-in conversion that is not read, because the first
* conversion after the operating point reads short), -100, +100 and +200 mV
vinp inp_src 0 pwl(0 {vcm+dneg/2} 79n {vcm+dneg/2} 80n {vcm+dpos/2} 119n {vcm+dpos/2} 120n
+ {vcm+dtop/2} 159n {vcm+dtop/2})
vinn inn_src 0 pwl(0 {vcm-dneg/2} 79n {vcm-dneg/2} 80n {vcm-dpos/2} 119n {vcm-dpos/2} 120n
+ {vcm-dtop/2} 159n {vcm-dtop/2})
rinp inp_src inp {rsource}
rinn inn_src inn {rsource}

* converter with encoder input loads
xadc vdd 0 inp inn clk tune_s tune_f t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37
+ t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 lanetimeadc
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

.save v(clk) v(xadc.start) v(xadc.stop) v(xadc.xvernier.ts0) v(xadc.xvernier.ts62)
.save v(xadc.xvernier.tf0) v(xadc.xvernier.tf62)
* Without device bypass: bypass cut the step by a third at ff_hot. The 50 ps
* step argument reads full scale 1.8% below a 10 ps one at tt.
.tran 50p 180n

* edge spacing at the VTC outputs, each searched from its own sampling edge
* (60 and 100 ns), so that no settling edge after the operating point counts
.meas tran dt_neg_s trig v(xadc.start) val={vdd/2} td=60n rise=1 targ v(xadc.stop) val={vdd/2} td=60n rise=1
.meas tran dt_pos_s trig v(xadc.start) val={vdd/2} td=100n rise=1 targ v(xadc.stop) val={vdd/2} td=100n rise=1
.meas tran dt_neg param='dt_neg_s*1e12'
.meas tran dt_pos param='dt_pos_s*1e12'

* lead at tap 0 with zero input: the tap-0 lead at +100 mV less the VTC's
* edge spacing there, since the mid-scale delay adds to the spacing unchanged
.meas tran lead0_pos_s trig v(xadc.xvernier.ts0) val={vdd/2} td=100n rise=1 targ v(xadc.xvernier.tf0) val={vdd/2} td=100n rise=1
.meas tran lead0_zero param='(lead0_pos_s - dt_pos_s)*1e12'

* tap arrivals at +200 mV (sampled at 140 ns), where START leads at every stage
.meas tran ts_0_s trig v(clk) val={vdd/2} td=130n fall=1 targ v(xadc.xvernier.ts0) val={vdd/2} td=140n rise=1
.meas tran ts_62_s trig v(clk) val={vdd/2} td=130n fall=1 targ v(xadc.xvernier.ts62) val={vdd/2} td=140n rise=1
.meas tran tf_0_s trig v(clk) val={vdd/2} td=130n fall=1 targ v(xadc.xvernier.tf0) val={vdd/2} td=140n rise=1
.meas tran tf_62_s trig v(clk) val={vdd/2} td=130n fall=1 targ v(xadc.xvernier.tf62) val={vdd/2} td=140n rise=1
.meas tran ts_0 param='ts_0_s*1e12'
.meas tran ts_62 param='ts_62_s*1e12'
.meas tran tf_0 param='tf_0_s*1e12'
.meas tran tf_62 param='tf_62_s*1e12'
.meas tran vdd param='vdd'

.end
