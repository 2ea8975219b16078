v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=PRE_B}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=SMP}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=DIS}
C {devices/ipin.sym} -200 -160 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -200 -120 0 0 {name=p8 lab=VCN}
C {devices/opin.sym} -200 -80 0 0 {name=p9 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MSW
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input switch, about 300 Ohm against 1 kOhm source} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -400 0 0 {name=MBOT
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l5 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l6 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {bottom plate to VSS, tau near 60 ps} 620 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -400 0 0 {name=MPRE
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l10 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l11 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 940 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {precharge, small to limit injection} 980 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -400 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -430 0 0 {name=l13 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1280 -370 0 0 {name=l14 sig_type=std_logic lab=BOT}
T {C_S = 10 units of 3 x 3 um, 198 fF} 1340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -400 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -430 0 0 {name=l15 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1640 -370 0 0 {name=l16 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -400 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l17 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l18 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -140 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l19 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 200 -110 0 0 {name=l20 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -140 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l21 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 560 -110 0 0 {name=l22 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -140 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l23 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l24 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -140 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -170 0 0 {name=l25 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1280 -110 0 0 {name=l26 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -140 0 0 {name=C8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -170 0 0 {name=l27 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1640 -110 0 0 {name=l28 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -140 0 0 {name=C9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l29 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 2000 -110 0 0 {name=l30 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 120 0 0 {name=C10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 90 0 0 {name=l31 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 200 150 0 0 {name=l32 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 560 120 0 0 {name=MDIS
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 90 0 1 {name=l33 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 540 120 0 0 {name=l34 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 580 150 0 1 {name=l35 sig_type=std_logic lab=CAS}
C {devices/lab_pin.sym} 580 120 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {discharge switch, wide so CAS follows the top plate} 620 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 120 0 0 {name=MDUMP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 90 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 120 0 0 {name=l38 sig_type=std_logic lab=DISB}
C {devices/lab_pin.sym} 940 150 0 1 {name=l39 sig_type=std_logic lab=CAS}
C {devices/lab_pin.sym} 940 120 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {steers the source to VDD between ramps, holds CAS near 1.1 V} 980 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 120 0 0 {name=MNDIS
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l41 sig_type=std_logic lab=DISB}
C {devices/lab_pin.sym} 1260 120 0 0 {name=l42 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {local complement of DIS for the steering pair} 1340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 120 0 0 {name=MPDIS
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 90 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l46 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 1660 150 0 1 {name=l47 sig_type=std_logic lab=DISB}
C {devices/lab_pin.sym} 1660 120 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=MCAS
L=2
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l49 sig_type=std_logic lab=CAS}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l50 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l51 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {two units at 2 I_B, same density as MN3 of bias_core} 2060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=MSRC
L=2
W=32
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 350 0 1 {name=l53 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 180 380 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 410 0 1 {name=l55 sig_type=std_logic lab=DEG}
C {devices/lab_pin.sym} 220 380 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {2 K units, twice the degenerated branch} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 380 0 0 {name=R1
W=1
L=51.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 350 0 0 {name=l57 sig_type=std_logic lab=DEG}
C {devices/lab_pin.sym} 560 410 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 380 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {two R1 units in parallel} 620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 380 0 0 {name=R2
W=1
L=51.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 350 0 0 {name=l60 sig_type=std_logic lab=DEG}
C {devices/lab_pin.sym} 920 410 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 380 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 380 0 0 {name=MNTRIP
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 350 0 1 {name=l63 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 1260 380 0 0 {name=l64 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 380 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {long and weak, puts the trip level near 1.1 V with MPTRIP} 1340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 380 0 0 {name=MPTRIP
L=0.65
W=14
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 350 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l68 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1660 410 0 1 {name=l69 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 1660 380 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {LVT lifts the trip level; W/L of 21 trips 2 ns sooner at ss_cold, 9 um2 of gate keeps the trip sigma} 1700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 380 0 0 {name=MNB1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l71 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1980 380 0 0 {name=l72 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {squares up the slow trip edge; 16 times the minimum area, because its threshold mismatch over the trip edge's slope gave 3.6 mV of offset at minimum size} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MPB1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 610 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 640 0 0 {name=l76 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 220 670 0 1 {name=l77 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 220 640 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 640 0 0 {name=MNB2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 610 0 1 {name=l79 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 540 640 0 0 {name=l80 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 580 670 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 640 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {drives the first delay cell} 620 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 640 0 0 {name=MPB2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 610 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 640 0 0 {name=l84 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 940 670 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 940 640 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {VTC half-cell. Every net is drawn, so its wire load comes from extraction. The route} -200 -700 0 0 0.3 0.3 {}
T {from OUT to the line is estimated in the vtc level.} -200 -660 0 0 0.3 0.3 {}
