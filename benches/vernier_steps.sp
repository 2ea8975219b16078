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

* launch: START leads by 4 ns at 20 ns, so that every stage is measured with START
* ahead (the comparison with a 1.6 ns lead is recorded in the design review, DR-2)
vstart start_src 0 pwl(0 0 20n 0 20.1n {vdd})
vstop stop_src 0 pwl(0 0 24n 0 24.1n {vdd})
rstart start_src start_in 1k
rstop stop_src stop_in 1k

* drivers, two kit inverters for each path
xstart1n start_mid start_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstart1p start_mid start_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstart2n start start_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstart2p start start_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstop1n stop_mid stop_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstop1p stop_mid stop_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstop2n stop stop_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstop2p stop stop_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* vernier, outputs loaded as by the encoder inputs
xv vdd 0 start stop vbn tune_s tune_f t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 vernier
cl0 t0 0 2f
cl1 t1 0 2f
cl2 t2 0 2f
cl3 t3 0 2f
cl4 t4 0 2f
cl5 t5 0 2f
cl6 t6 0 2f
cl7 t7 0 2f
cl8 t8 0 2f
cl9 t9 0 2f
cl10 t10 0 2f
cl11 t11 0 2f
cl12 t12 0 2f
cl13 t13 0 2f
cl14 t14 0 2f
cl15 t15 0 2f
cl16 t16 0 2f
cl17 t17 0 2f
cl18 t18 0 2f
cl19 t19 0 2f
cl20 t20 0 2f
cl21 t21 0 2f
cl22 t22 0 2f
cl23 t23 0 2f
cl24 t24 0 2f
cl25 t25 0 2f
cl26 t26 0 2f
cl27 t27 0 2f
cl28 t28 0 2f
cl29 t29 0 2f
cl30 t30 0 2f
cl31 t31 0 2f
cl32 t32 0 2f
cl33 t33 0 2f
cl34 t34 0 2f
cl35 t35 0 2f
cl36 t36 0 2f
cl37 t37 0 2f
cl38 t38 0 2f
cl39 t39 0 2f
cl40 t40 0 2f
cl41 t41 0 2f
cl42 t42 0 2f
cl43 t43 0 2f
cl44 t44 0 2f
cl45 t45 0 2f
cl46 t46 0 2f
cl47 t47 0 2f
cl48 t48 0 2f
cl49 t49 0 2f
cl50 t50 0 2f
cl51 t51 0 2f
cl52 t52 0 2f
cl53 t53 0 2f
cl54 t54 0 2f
cl55 t55 0 2f
cl56 t56 0 2f
cl57 t57 0 2f
cl58 t58 0 2f
cl59 t59 0 2f
cl60 t60 0 2f
cl61 t61 0 2f
cl62 t62 0 2f

.tran 10p 45n

.control
set num_threads=1
save vdd start stop xv.xdet62.outn xv.ts0 xv.tf0 t0 xv.ts1 xv.tf1 t1 xv.ts2 xv.tf2 t2 xv.ts3 xv.tf3 t3 xv.ts4 xv.tf4 t4 xv.ts5 xv.tf5 t5 xv.ts6 xv.tf6 t6 xv.ts7 xv.tf7 t7 xv.ts8 xv.tf8 t8 xv.ts9 xv.tf9 t9 xv.ts10 xv.tf10 t10 xv.ts11 xv.tf11 t11 xv.ts12 xv.tf12 t12 xv.ts13 xv.tf13 t13 xv.ts14 xv.tf14 t14 xv.ts15 xv.tf15 t15 xv.ts16 xv.tf16 t16 xv.ts17 xv.tf17 t17 xv.ts18 xv.tf18 t18 xv.ts19 xv.tf19 t19 xv.ts20 xv.tf20 t20 xv.ts21 xv.tf21 t21 xv.ts22 xv.tf22 t22 xv.ts23 xv.tf23 t23 xv.ts24 xv.tf24 t24 xv.ts25 xv.tf25 t25 xv.ts26 xv.tf26 t26 xv.ts27 xv.tf27 t27 xv.ts28 xv.tf28 t28 xv.ts29 xv.tf29 t29 xv.ts30 xv.tf30 t30 xv.ts31 xv.tf31 t31 xv.ts32 xv.tf32 t32 xv.ts33 xv.tf33 t33 xv.ts34 xv.tf34 t34 xv.ts35 xv.tf35 t35 xv.ts36 xv.tf36 t36 xv.ts37 xv.tf37 t37 xv.ts38 xv.tf38 t38 xv.ts39 xv.tf39 t39 xv.ts40 xv.tf40 t40 xv.ts41 xv.tf41 t41 xv.ts42 xv.tf42 t42 xv.ts43 xv.tf43 t43 xv.ts44 xv.tf44 t44 xv.ts45 xv.tf45 t45 xv.ts46 xv.tf46 t46 xv.ts47 xv.tf47 t47 xv.ts48 xv.tf48 t48 xv.ts49 xv.tf49 t49 xv.ts50 xv.tf50 t50 xv.ts51 xv.tf51 t51 xv.ts52 xv.tf52 t52 xv.ts53 xv.tf53 t53 xv.ts54 xv.tf54 t54 xv.ts55 xv.tf55 t55 xv.ts56 xv.tf56 t56 xv.ts57 xv.tf57 t57 xv.ts58 xv.tf58 t58 xv.ts59 xv.tf59 t59 xv.ts60 xv.tf60 t60 xv.ts61 xv.tf61 t61 xv.ts62 xv.tf62 t62
run

* measure after the run, because results of dot measures are not vectors inside the control block
let half = v(vdd)[0]/2
meas tran t_start_a when v(start)=$&half rise=1
meas tran t_stop_a when v(stop)=$&half rise=1

* tap arrival times
meas tran at_ts_0 when v(xv.ts0)=$&half rise=1
meas tran at_tf_0 when v(xv.tf0)=$&half rise=1
meas tran at_ts_1 when v(xv.ts1)=$&half rise=1
meas tran at_tf_1 when v(xv.tf1)=$&half rise=1
meas tran at_ts_2 when v(xv.ts2)=$&half rise=1
meas tran at_tf_2 when v(xv.tf2)=$&half rise=1
meas tran at_ts_3 when v(xv.ts3)=$&half rise=1
meas tran at_tf_3 when v(xv.tf3)=$&half rise=1
meas tran at_ts_4 when v(xv.ts4)=$&half rise=1
meas tran at_tf_4 when v(xv.tf4)=$&half rise=1
meas tran at_ts_5 when v(xv.ts5)=$&half rise=1
meas tran at_tf_5 when v(xv.tf5)=$&half rise=1
meas tran at_ts_6 when v(xv.ts6)=$&half rise=1
meas tran at_tf_6 when v(xv.tf6)=$&half rise=1
meas tran at_ts_7 when v(xv.ts7)=$&half rise=1
meas tran at_tf_7 when v(xv.tf7)=$&half rise=1
meas tran at_ts_8 when v(xv.ts8)=$&half rise=1
meas tran at_tf_8 when v(xv.tf8)=$&half rise=1
meas tran at_ts_9 when v(xv.ts9)=$&half rise=1
meas tran at_tf_9 when v(xv.tf9)=$&half rise=1
meas tran at_ts_10 when v(xv.ts10)=$&half rise=1
meas tran at_tf_10 when v(xv.tf10)=$&half rise=1
meas tran at_ts_11 when v(xv.ts11)=$&half rise=1
meas tran at_tf_11 when v(xv.tf11)=$&half rise=1
meas tran at_ts_12 when v(xv.ts12)=$&half rise=1
meas tran at_tf_12 when v(xv.tf12)=$&half rise=1
meas tran at_ts_13 when v(xv.ts13)=$&half rise=1
meas tran at_tf_13 when v(xv.tf13)=$&half rise=1
meas tran at_ts_14 when v(xv.ts14)=$&half rise=1
meas tran at_tf_14 when v(xv.tf14)=$&half rise=1
meas tran at_ts_15 when v(xv.ts15)=$&half rise=1
meas tran at_tf_15 when v(xv.tf15)=$&half rise=1
meas tran at_ts_16 when v(xv.ts16)=$&half rise=1
meas tran at_tf_16 when v(xv.tf16)=$&half rise=1
meas tran at_ts_17 when v(xv.ts17)=$&half rise=1
meas tran at_tf_17 when v(xv.tf17)=$&half rise=1
meas tran at_ts_18 when v(xv.ts18)=$&half rise=1
meas tran at_tf_18 when v(xv.tf18)=$&half rise=1
meas tran at_ts_19 when v(xv.ts19)=$&half rise=1
meas tran at_tf_19 when v(xv.tf19)=$&half rise=1
meas tran at_ts_20 when v(xv.ts20)=$&half rise=1
meas tran at_tf_20 when v(xv.tf20)=$&half rise=1
meas tran at_ts_21 when v(xv.ts21)=$&half rise=1
meas tran at_tf_21 when v(xv.tf21)=$&half rise=1
meas tran at_ts_22 when v(xv.ts22)=$&half rise=1
meas tran at_tf_22 when v(xv.tf22)=$&half rise=1
meas tran at_ts_23 when v(xv.ts23)=$&half rise=1
meas tran at_tf_23 when v(xv.tf23)=$&half rise=1
meas tran at_ts_24 when v(xv.ts24)=$&half rise=1
meas tran at_tf_24 when v(xv.tf24)=$&half rise=1
meas tran at_ts_25 when v(xv.ts25)=$&half rise=1
meas tran at_tf_25 when v(xv.tf25)=$&half rise=1
meas tran at_ts_26 when v(xv.ts26)=$&half rise=1
meas tran at_tf_26 when v(xv.tf26)=$&half rise=1
meas tran at_ts_27 when v(xv.ts27)=$&half rise=1
meas tran at_tf_27 when v(xv.tf27)=$&half rise=1
meas tran at_ts_28 when v(xv.ts28)=$&half rise=1
meas tran at_tf_28 when v(xv.tf28)=$&half rise=1
meas tran at_ts_29 when v(xv.ts29)=$&half rise=1
meas tran at_tf_29 when v(xv.tf29)=$&half rise=1
meas tran at_ts_30 when v(xv.ts30)=$&half rise=1
meas tran at_tf_30 when v(xv.tf30)=$&half rise=1
meas tran at_ts_31 when v(xv.ts31)=$&half rise=1
meas tran at_tf_31 when v(xv.tf31)=$&half rise=1
meas tran at_ts_32 when v(xv.ts32)=$&half rise=1
meas tran at_tf_32 when v(xv.tf32)=$&half rise=1
meas tran at_ts_33 when v(xv.ts33)=$&half rise=1
meas tran at_tf_33 when v(xv.tf33)=$&half rise=1
meas tran at_ts_34 when v(xv.ts34)=$&half rise=1
meas tran at_tf_34 when v(xv.tf34)=$&half rise=1
meas tran at_ts_35 when v(xv.ts35)=$&half rise=1
meas tran at_tf_35 when v(xv.tf35)=$&half rise=1
meas tran at_ts_36 when v(xv.ts36)=$&half rise=1
meas tran at_tf_36 when v(xv.tf36)=$&half rise=1
meas tran at_ts_37 when v(xv.ts37)=$&half rise=1
meas tran at_tf_37 when v(xv.tf37)=$&half rise=1
meas tran at_ts_38 when v(xv.ts38)=$&half rise=1
meas tran at_tf_38 when v(xv.tf38)=$&half rise=1
meas tran at_ts_39 when v(xv.ts39)=$&half rise=1
meas tran at_tf_39 when v(xv.tf39)=$&half rise=1
meas tran at_ts_40 when v(xv.ts40)=$&half rise=1
meas tran at_tf_40 when v(xv.tf40)=$&half rise=1
meas tran at_ts_41 when v(xv.ts41)=$&half rise=1
meas tran at_tf_41 when v(xv.tf41)=$&half rise=1
meas tran at_ts_42 when v(xv.ts42)=$&half rise=1
meas tran at_tf_42 when v(xv.tf42)=$&half rise=1
meas tran at_ts_43 when v(xv.ts43)=$&half rise=1
meas tran at_tf_43 when v(xv.tf43)=$&half rise=1
meas tran at_ts_44 when v(xv.ts44)=$&half rise=1
meas tran at_tf_44 when v(xv.tf44)=$&half rise=1
meas tran at_ts_45 when v(xv.ts45)=$&half rise=1
meas tran at_tf_45 when v(xv.tf45)=$&half rise=1
meas tran at_ts_46 when v(xv.ts46)=$&half rise=1
meas tran at_tf_46 when v(xv.tf46)=$&half rise=1
meas tran at_ts_47 when v(xv.ts47)=$&half rise=1
meas tran at_tf_47 when v(xv.tf47)=$&half rise=1
meas tran at_ts_48 when v(xv.ts48)=$&half rise=1
meas tran at_tf_48 when v(xv.tf48)=$&half rise=1
meas tran at_ts_49 when v(xv.ts49)=$&half rise=1
meas tran at_tf_49 when v(xv.tf49)=$&half rise=1
meas tran at_ts_50 when v(xv.ts50)=$&half rise=1
meas tran at_tf_50 when v(xv.tf50)=$&half rise=1
meas tran at_ts_51 when v(xv.ts51)=$&half rise=1
meas tran at_tf_51 when v(xv.tf51)=$&half rise=1
meas tran at_ts_52 when v(xv.ts52)=$&half rise=1
meas tran at_tf_52 when v(xv.tf52)=$&half rise=1
meas tran at_ts_53 when v(xv.ts53)=$&half rise=1
meas tran at_tf_53 when v(xv.tf53)=$&half rise=1
meas tran at_ts_54 when v(xv.ts54)=$&half rise=1
meas tran at_tf_54 when v(xv.tf54)=$&half rise=1
meas tran at_ts_55 when v(xv.ts55)=$&half rise=1
meas tran at_tf_55 when v(xv.tf55)=$&half rise=1
meas tran at_ts_56 when v(xv.ts56)=$&half rise=1
meas tran at_tf_56 when v(xv.tf56)=$&half rise=1
meas tran at_ts_57 when v(xv.ts57)=$&half rise=1
meas tran at_tf_57 when v(xv.tf57)=$&half rise=1
meas tran at_ts_58 when v(xv.ts58)=$&half rise=1
meas tran at_tf_58 when v(xv.tf58)=$&half rise=1
meas tran at_ts_59 when v(xv.ts59)=$&half rise=1
meas tran at_tf_59 when v(xv.tf59)=$&half rise=1
meas tran at_ts_60 when v(xv.ts60)=$&half rise=1
meas tran at_tf_60 when v(xv.tf60)=$&half rise=1
meas tran at_ts_61 when v(xv.ts61)=$&half rise=1
meas tran at_tf_61 when v(xv.tf61)=$&half rise=1
meas tran at_ts_62 when v(xv.ts62)=$&half rise=1
meas tran at_tf_62 when v(xv.tf62)=$&half rise=1

* detector 62 decision after its clock
meas tran decide_s trig v(xv.tf62) val=$&half rise=1 targ v(xv.xdet62.outn) val=$&half fall=1

* codes held at the end of the conversion
meas tran qa_0 find v(t0) at=44n
meas tran qa_1 find v(t1) at=44n
meas tran qa_2 find v(t2) at=44n
meas tran qa_3 find v(t3) at=44n
meas tran qa_4 find v(t4) at=44n
meas tran qa_5 find v(t5) at=44n
meas tran qa_6 find v(t6) at=44n
meas tran qa_7 find v(t7) at=44n
meas tran qa_8 find v(t8) at=44n
meas tran qa_9 find v(t9) at=44n
meas tran qa_10 find v(t10) at=44n
meas tran qa_11 find v(t11) at=44n
meas tran qa_12 find v(t12) at=44n
meas tran qa_13 find v(t13) at=44n
meas tran qa_14 find v(t14) at=44n
meas tran qa_15 find v(t15) at=44n
meas tran qa_16 find v(t16) at=44n
meas tran qa_17 find v(t17) at=44n
meas tran qa_18 find v(t18) at=44n
meas tran qa_19 find v(t19) at=44n
meas tran qa_20 find v(t20) at=44n
meas tran qa_21 find v(t21) at=44n
meas tran qa_22 find v(t22) at=44n
meas tran qa_23 find v(t23) at=44n
meas tran qa_24 find v(t24) at=44n
meas tran qa_25 find v(t25) at=44n
meas tran qa_26 find v(t26) at=44n
meas tran qa_27 find v(t27) at=44n
meas tran qa_28 find v(t28) at=44n
meas tran qa_29 find v(t29) at=44n
meas tran qa_30 find v(t30) at=44n
meas tran qa_31 find v(t31) at=44n
meas tran qa_32 find v(t32) at=44n
meas tran qa_33 find v(t33) at=44n
meas tran qa_34 find v(t34) at=44n
meas tran qa_35 find v(t35) at=44n
meas tran qa_36 find v(t36) at=44n
meas tran qa_37 find v(t37) at=44n
meas tran qa_38 find v(t38) at=44n
meas tran qa_39 find v(t39) at=44n
meas tran qa_40 find v(t40) at=44n
meas tran qa_41 find v(t41) at=44n
meas tran qa_42 find v(t42) at=44n
meas tran qa_43 find v(t43) at=44n
meas tran qa_44 find v(t44) at=44n
meas tran qa_45 find v(t45) at=44n
meas tran qa_46 find v(t46) at=44n
meas tran qa_47 find v(t47) at=44n
meas tran qa_48 find v(t48) at=44n
meas tran qa_49 find v(t49) at=44n
meas tran qa_50 find v(t50) at=44n
meas tran qa_51 find v(t51) at=44n
meas tran qa_52 find v(t52) at=44n
meas tran qa_53 find v(t53) at=44n
meas tran qa_54 find v(t54) at=44n
meas tran qa_55 find v(t55) at=44n
meas tran qa_56 find v(t56) at=44n
meas tran qa_57 find v(t57) at=44n
meas tran qa_58 find v(t58) at=44n
meas tran qa_59 find v(t59) at=44n
meas tran qa_60 find v(t60) at=44n
meas tran qa_61 find v(t61) at=44n
meas tran qa_62 find v(t62) at=44n

* convert to ps from each line's own launch
let ts_0 = (at_ts_0 - t_start_a)*1e12
let tf_0 = (at_tf_0 - t_stop_a)*1e12
let ts_1 = (at_ts_1 - t_start_a)*1e12
let tf_1 = (at_tf_1 - t_stop_a)*1e12
let ts_2 = (at_ts_2 - t_start_a)*1e12
let tf_2 = (at_tf_2 - t_stop_a)*1e12
let ts_3 = (at_ts_3 - t_start_a)*1e12
let tf_3 = (at_tf_3 - t_stop_a)*1e12
let ts_4 = (at_ts_4 - t_start_a)*1e12
let tf_4 = (at_tf_4 - t_stop_a)*1e12
let ts_5 = (at_ts_5 - t_start_a)*1e12
let tf_5 = (at_tf_5 - t_stop_a)*1e12
let ts_6 = (at_ts_6 - t_start_a)*1e12
let tf_6 = (at_tf_6 - t_stop_a)*1e12
let ts_7 = (at_ts_7 - t_start_a)*1e12
let tf_7 = (at_tf_7 - t_stop_a)*1e12
let ts_8 = (at_ts_8 - t_start_a)*1e12
let tf_8 = (at_tf_8 - t_stop_a)*1e12
let ts_9 = (at_ts_9 - t_start_a)*1e12
let tf_9 = (at_tf_9 - t_stop_a)*1e12
let ts_10 = (at_ts_10 - t_start_a)*1e12
let tf_10 = (at_tf_10 - t_stop_a)*1e12
let ts_11 = (at_ts_11 - t_start_a)*1e12
let tf_11 = (at_tf_11 - t_stop_a)*1e12
let ts_12 = (at_ts_12 - t_start_a)*1e12
let tf_12 = (at_tf_12 - t_stop_a)*1e12
let ts_13 = (at_ts_13 - t_start_a)*1e12
let tf_13 = (at_tf_13 - t_stop_a)*1e12
let ts_14 = (at_ts_14 - t_start_a)*1e12
let tf_14 = (at_tf_14 - t_stop_a)*1e12
let ts_15 = (at_ts_15 - t_start_a)*1e12
let tf_15 = (at_tf_15 - t_stop_a)*1e12
let ts_16 = (at_ts_16 - t_start_a)*1e12
let tf_16 = (at_tf_16 - t_stop_a)*1e12
let ts_17 = (at_ts_17 - t_start_a)*1e12
let tf_17 = (at_tf_17 - t_stop_a)*1e12
let ts_18 = (at_ts_18 - t_start_a)*1e12
let tf_18 = (at_tf_18 - t_stop_a)*1e12
let ts_19 = (at_ts_19 - t_start_a)*1e12
let tf_19 = (at_tf_19 - t_stop_a)*1e12
let ts_20 = (at_ts_20 - t_start_a)*1e12
let tf_20 = (at_tf_20 - t_stop_a)*1e12
let ts_21 = (at_ts_21 - t_start_a)*1e12
let tf_21 = (at_tf_21 - t_stop_a)*1e12
let ts_22 = (at_ts_22 - t_start_a)*1e12
let tf_22 = (at_tf_22 - t_stop_a)*1e12
let ts_23 = (at_ts_23 - t_start_a)*1e12
let tf_23 = (at_tf_23 - t_stop_a)*1e12
let ts_24 = (at_ts_24 - t_start_a)*1e12
let tf_24 = (at_tf_24 - t_stop_a)*1e12
let ts_25 = (at_ts_25 - t_start_a)*1e12
let tf_25 = (at_tf_25 - t_stop_a)*1e12
let ts_26 = (at_ts_26 - t_start_a)*1e12
let tf_26 = (at_tf_26 - t_stop_a)*1e12
let ts_27 = (at_ts_27 - t_start_a)*1e12
let tf_27 = (at_tf_27 - t_stop_a)*1e12
let ts_28 = (at_ts_28 - t_start_a)*1e12
let tf_28 = (at_tf_28 - t_stop_a)*1e12
let ts_29 = (at_ts_29 - t_start_a)*1e12
let tf_29 = (at_tf_29 - t_stop_a)*1e12
let ts_30 = (at_ts_30 - t_start_a)*1e12
let tf_30 = (at_tf_30 - t_stop_a)*1e12
let ts_31 = (at_ts_31 - t_start_a)*1e12
let tf_31 = (at_tf_31 - t_stop_a)*1e12
let ts_32 = (at_ts_32 - t_start_a)*1e12
let tf_32 = (at_tf_32 - t_stop_a)*1e12
let ts_33 = (at_ts_33 - t_start_a)*1e12
let tf_33 = (at_tf_33 - t_stop_a)*1e12
let ts_34 = (at_ts_34 - t_start_a)*1e12
let tf_34 = (at_tf_34 - t_stop_a)*1e12
let ts_35 = (at_ts_35 - t_start_a)*1e12
let tf_35 = (at_tf_35 - t_stop_a)*1e12
let ts_36 = (at_ts_36 - t_start_a)*1e12
let tf_36 = (at_tf_36 - t_stop_a)*1e12
let ts_37 = (at_ts_37 - t_start_a)*1e12
let tf_37 = (at_tf_37 - t_stop_a)*1e12
let ts_38 = (at_ts_38 - t_start_a)*1e12
let tf_38 = (at_tf_38 - t_stop_a)*1e12
let ts_39 = (at_ts_39 - t_start_a)*1e12
let tf_39 = (at_tf_39 - t_stop_a)*1e12
let ts_40 = (at_ts_40 - t_start_a)*1e12
let tf_40 = (at_tf_40 - t_stop_a)*1e12
let ts_41 = (at_ts_41 - t_start_a)*1e12
let tf_41 = (at_tf_41 - t_stop_a)*1e12
let ts_42 = (at_ts_42 - t_start_a)*1e12
let tf_42 = (at_tf_42 - t_stop_a)*1e12
let ts_43 = (at_ts_43 - t_start_a)*1e12
let tf_43 = (at_tf_43 - t_stop_a)*1e12
let ts_44 = (at_ts_44 - t_start_a)*1e12
let tf_44 = (at_tf_44 - t_stop_a)*1e12
let ts_45 = (at_ts_45 - t_start_a)*1e12
let tf_45 = (at_tf_45 - t_stop_a)*1e12
let ts_46 = (at_ts_46 - t_start_a)*1e12
let tf_46 = (at_tf_46 - t_stop_a)*1e12
let ts_47 = (at_ts_47 - t_start_a)*1e12
let tf_47 = (at_tf_47 - t_stop_a)*1e12
let ts_48 = (at_ts_48 - t_start_a)*1e12
let tf_48 = (at_tf_48 - t_stop_a)*1e12
let ts_49 = (at_ts_49 - t_start_a)*1e12
let tf_49 = (at_tf_49 - t_stop_a)*1e12
let ts_50 = (at_ts_50 - t_start_a)*1e12
let tf_50 = (at_tf_50 - t_stop_a)*1e12
let ts_51 = (at_ts_51 - t_start_a)*1e12
let tf_51 = (at_tf_51 - t_stop_a)*1e12
let ts_52 = (at_ts_52 - t_start_a)*1e12
let tf_52 = (at_tf_52 - t_stop_a)*1e12
let ts_53 = (at_ts_53 - t_start_a)*1e12
let tf_53 = (at_tf_53 - t_stop_a)*1e12
let ts_54 = (at_ts_54 - t_start_a)*1e12
let tf_54 = (at_tf_54 - t_stop_a)*1e12
let ts_55 = (at_ts_55 - t_start_a)*1e12
let tf_55 = (at_tf_55 - t_stop_a)*1e12
let ts_56 = (at_ts_56 - t_start_a)*1e12
let tf_56 = (at_tf_56 - t_stop_a)*1e12
let ts_57 = (at_ts_57 - t_start_a)*1e12
let tf_57 = (at_tf_57 - t_stop_a)*1e12
let ts_58 = (at_ts_58 - t_start_a)*1e12
let tf_58 = (at_tf_58 - t_stop_a)*1e12
let ts_59 = (at_ts_59 - t_start_a)*1e12
let tf_59 = (at_tf_59 - t_stop_a)*1e12
let ts_60 = (at_ts_60 - t_start_a)*1e12
let tf_60 = (at_tf_60 - t_stop_a)*1e12
let ts_61 = (at_ts_61 - t_start_a)*1e12
let tf_61 = (at_tf_61 - t_stop_a)*1e12
let ts_62 = (at_ts_62 - t_start_a)*1e12
let tf_62 = (at_tf_62 - t_stop_a)*1e12
let slow_cell_ps = (ts_62 - ts_0)/62
let fast_cell_ps = (tf_62 - tf_0)/62
let step_ps = slow_cell_ps - fast_cell_ps
let decide_ps = decide_s*1e12
let lead_ps = (t_stop_a - t_start_a)*1e12
let ones_a = 0
let ones_a = ones_a + (qa_0 gt 0.9)
let ones_a = ones_a + (qa_1 gt 0.9)
let ones_a = ones_a + (qa_2 gt 0.9)
let ones_a = ones_a + (qa_3 gt 0.9)
let ones_a = ones_a + (qa_4 gt 0.9)
let ones_a = ones_a + (qa_5 gt 0.9)
let ones_a = ones_a + (qa_6 gt 0.9)
let ones_a = ones_a + (qa_7 gt 0.9)
let ones_a = ones_a + (qa_8 gt 0.9)
let ones_a = ones_a + (qa_9 gt 0.9)
let ones_a = ones_a + (qa_10 gt 0.9)
let ones_a = ones_a + (qa_11 gt 0.9)
let ones_a = ones_a + (qa_12 gt 0.9)
let ones_a = ones_a + (qa_13 gt 0.9)
let ones_a = ones_a + (qa_14 gt 0.9)
let ones_a = ones_a + (qa_15 gt 0.9)
let ones_a = ones_a + (qa_16 gt 0.9)
let ones_a = ones_a + (qa_17 gt 0.9)
let ones_a = ones_a + (qa_18 gt 0.9)
let ones_a = ones_a + (qa_19 gt 0.9)
let ones_a = ones_a + (qa_20 gt 0.9)
let ones_a = ones_a + (qa_21 gt 0.9)
let ones_a = ones_a + (qa_22 gt 0.9)
let ones_a = ones_a + (qa_23 gt 0.9)
let ones_a = ones_a + (qa_24 gt 0.9)
let ones_a = ones_a + (qa_25 gt 0.9)
let ones_a = ones_a + (qa_26 gt 0.9)
let ones_a = ones_a + (qa_27 gt 0.9)
let ones_a = ones_a + (qa_28 gt 0.9)
let ones_a = ones_a + (qa_29 gt 0.9)
let ones_a = ones_a + (qa_30 gt 0.9)
let ones_a = ones_a + (qa_31 gt 0.9)
let ones_a = ones_a + (qa_32 gt 0.9)
let ones_a = ones_a + (qa_33 gt 0.9)
let ones_a = ones_a + (qa_34 gt 0.9)
let ones_a = ones_a + (qa_35 gt 0.9)
let ones_a = ones_a + (qa_36 gt 0.9)
let ones_a = ones_a + (qa_37 gt 0.9)
let ones_a = ones_a + (qa_38 gt 0.9)
let ones_a = ones_a + (qa_39 gt 0.9)
let ones_a = ones_a + (qa_40 gt 0.9)
let ones_a = ones_a + (qa_41 gt 0.9)
let ones_a = ones_a + (qa_42 gt 0.9)
let ones_a = ones_a + (qa_43 gt 0.9)
let ones_a = ones_a + (qa_44 gt 0.9)
let ones_a = ones_a + (qa_45 gt 0.9)
let ones_a = ones_a + (qa_46 gt 0.9)
let ones_a = ones_a + (qa_47 gt 0.9)
let ones_a = ones_a + (qa_48 gt 0.9)
let ones_a = ones_a + (qa_49 gt 0.9)
let ones_a = ones_a + (qa_50 gt 0.9)
let ones_a = ones_a + (qa_51 gt 0.9)
let ones_a = ones_a + (qa_52 gt 0.9)
let ones_a = ones_a + (qa_53 gt 0.9)
let ones_a = ones_a + (qa_54 gt 0.9)
let ones_a = ones_a + (qa_55 gt 0.9)
let ones_a = ones_a + (qa_56 gt 0.9)
let ones_a = ones_a + (qa_57 gt 0.9)
let ones_a = ones_a + (qa_58 gt 0.9)
let ones_a = ones_a + (qa_59 gt 0.9)
let ones_a = ones_a + (qa_60 gt 0.9)
let ones_a = ones_a + (qa_61 gt 0.9)
let ones_a = ones_a + (qa_62 gt 0.9)

* report
echo "ts_0 = $&ts_0"
echo "ts_1 = $&ts_1"
echo "ts_2 = $&ts_2"
echo "ts_3 = $&ts_3"
echo "ts_4 = $&ts_4"
echo "ts_5 = $&ts_5"
echo "ts_6 = $&ts_6"
echo "ts_7 = $&ts_7"
echo "ts_8 = $&ts_8"
echo "ts_9 = $&ts_9"
echo "ts_10 = $&ts_10"
echo "ts_11 = $&ts_11"
echo "ts_12 = $&ts_12"
echo "ts_13 = $&ts_13"
echo "ts_14 = $&ts_14"
echo "ts_15 = $&ts_15"
echo "ts_16 = $&ts_16"
echo "ts_17 = $&ts_17"
echo "ts_18 = $&ts_18"
echo "ts_19 = $&ts_19"
echo "ts_20 = $&ts_20"
echo "ts_21 = $&ts_21"
echo "ts_22 = $&ts_22"
echo "ts_23 = $&ts_23"
echo "ts_24 = $&ts_24"
echo "ts_25 = $&ts_25"
echo "ts_26 = $&ts_26"
echo "ts_27 = $&ts_27"
echo "ts_28 = $&ts_28"
echo "ts_29 = $&ts_29"
echo "ts_30 = $&ts_30"
echo "ts_31 = $&ts_31"
echo "ts_32 = $&ts_32"
echo "ts_33 = $&ts_33"
echo "ts_34 = $&ts_34"
echo "ts_35 = $&ts_35"
echo "ts_36 = $&ts_36"
echo "ts_37 = $&ts_37"
echo "ts_38 = $&ts_38"
echo "ts_39 = $&ts_39"
echo "ts_40 = $&ts_40"
echo "ts_41 = $&ts_41"
echo "ts_42 = $&ts_42"
echo "ts_43 = $&ts_43"
echo "ts_44 = $&ts_44"
echo "ts_45 = $&ts_45"
echo "ts_46 = $&ts_46"
echo "ts_47 = $&ts_47"
echo "ts_48 = $&ts_48"
echo "ts_49 = $&ts_49"
echo "ts_50 = $&ts_50"
echo "ts_51 = $&ts_51"
echo "ts_52 = $&ts_52"
echo "ts_53 = $&ts_53"
echo "ts_54 = $&ts_54"
echo "ts_55 = $&ts_55"
echo "ts_56 = $&ts_56"
echo "ts_57 = $&ts_57"
echo "ts_58 = $&ts_58"
echo "ts_59 = $&ts_59"
echo "ts_60 = $&ts_60"
echo "ts_61 = $&ts_61"
echo "ts_62 = $&ts_62"
echo "tf_0 = $&tf_0"
echo "tf_1 = $&tf_1"
echo "tf_2 = $&tf_2"
echo "tf_3 = $&tf_3"
echo "tf_4 = $&tf_4"
echo "tf_5 = $&tf_5"
echo "tf_6 = $&tf_6"
echo "tf_7 = $&tf_7"
echo "tf_8 = $&tf_8"
echo "tf_9 = $&tf_9"
echo "tf_10 = $&tf_10"
echo "tf_11 = $&tf_11"
echo "tf_12 = $&tf_12"
echo "tf_13 = $&tf_13"
echo "tf_14 = $&tf_14"
echo "tf_15 = $&tf_15"
echo "tf_16 = $&tf_16"
echo "tf_17 = $&tf_17"
echo "tf_18 = $&tf_18"
echo "tf_19 = $&tf_19"
echo "tf_20 = $&tf_20"
echo "tf_21 = $&tf_21"
echo "tf_22 = $&tf_22"
echo "tf_23 = $&tf_23"
echo "tf_24 = $&tf_24"
echo "tf_25 = $&tf_25"
echo "tf_26 = $&tf_26"
echo "tf_27 = $&tf_27"
echo "tf_28 = $&tf_28"
echo "tf_29 = $&tf_29"
echo "tf_30 = $&tf_30"
echo "tf_31 = $&tf_31"
echo "tf_32 = $&tf_32"
echo "tf_33 = $&tf_33"
echo "tf_34 = $&tf_34"
echo "tf_35 = $&tf_35"
echo "tf_36 = $&tf_36"
echo "tf_37 = $&tf_37"
echo "tf_38 = $&tf_38"
echo "tf_39 = $&tf_39"
echo "tf_40 = $&tf_40"
echo "tf_41 = $&tf_41"
echo "tf_42 = $&tf_42"
echo "tf_43 = $&tf_43"
echo "tf_44 = $&tf_44"
echo "tf_45 = $&tf_45"
echo "tf_46 = $&tf_46"
echo "tf_47 = $&tf_47"
echo "tf_48 = $&tf_48"
echo "tf_49 = $&tf_49"
echo "tf_50 = $&tf_50"
echo "tf_51 = $&tf_51"
echo "tf_52 = $&tf_52"
echo "tf_53 = $&tf_53"
echo "tf_54 = $&tf_54"
echo "tf_55 = $&tf_55"
echo "tf_56 = $&tf_56"
echo "tf_57 = $&tf_57"
echo "tf_58 = $&tf_58"
echo "tf_59 = $&tf_59"
echo "tf_60 = $&tf_60"
echo "tf_61 = $&tf_61"
echo "tf_62 = $&tf_62"
echo "slow_cell_ps = $&slow_cell_ps"
echo "fast_cell_ps = $&fast_cell_ps"
echo "step_ps = $&step_ps"
echo "decide_ps = $&decide_ps"
echo "ones_a = $&ones_a"
.endc

.end
