v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -200 -320 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -200 -280 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -200 -240 0 0 {name=p5 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MN1
L=2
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {master unit, carries I_B} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -400 0 0 {name=MN2
L=2
W=16
nf=8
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
C {devices/lab_pin.sym} 580 -430 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l7 sig_type=std_logic lab=DEG}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {K = 8 units, large ratio for a well degenerated branch} 620 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 -400 0 0 {name=R1
W=1
L=51.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l9 sig_type=std_logic lab=DEG}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {51.5 um of high poly, 16.5 kOhm, sets I_B = 10 uA} 980 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -400 0 0 {name=MP1
L=1
W=8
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
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {LVT keeps headroom at 1.62 V and -40 C} 1340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -400 0 0 {name=MP2
L=1
W=8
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
C {devices/lab_pin.sym} 1660 -430 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1660 -370 0 1 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1660 -400 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {diode of the PMOS mirror, same as MP1} 1700 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=MP3
L=1
W=8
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
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l22 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {mirrors I_B into the cascode bias} 2060 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MN3
L=2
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
C {devices/lab_pin.sym} 220 -170 0 1 {name=l24 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l25 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l26 sig_type=std_logic lab=CSRC}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {unit replica of the VTC cascode density} 260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 -140 0 0 {name=RC1
W=1
L=51.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l28 sig_type=std_logic lab=CSRC}
C {devices/lab_pin.sym} 560 -110 0 0 {name=l29 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {three R1 units, 0.5 V under the cascode} 620 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 -140 0 0 {name=RC2
W=1
L=51.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l31 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l32 sig_type=std_logic lab=CR2}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1280 -140 0 0 {name=RC3
W=1
L=51.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -170 0 0 {name=l34 sig_type=std_logic lab=CR2}
C {devices/lab_pin.sym} 1280 -110 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -140 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -140 0 0 {name=MPS
L=8
W=0.42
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
C {devices/lab_pin.sym} 1660 -170 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -140 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1660 -110 0 1 {name=l39 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1660 -140 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {weak pull-up, nearly off once VBN is up} 1700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -140 0 0 {name=MNS
L=1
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
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l41 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {senses a running loop, overpowers MPS} 2060 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MNI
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
C {devices/lab_pin.sym} 220 90 0 1 {name=l45 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 120 0 0 {name=l46 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 220 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {injects start-up current, off when SU is low} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 120 0 0 {name=CBN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 90 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 560 150 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {0.8 pF holds VBN while the discharge sources switch} 620 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 120 0 0 {name=CCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 0 {name=l51 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 920 150 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {0.8 pF holds VCN against the cascode drain swing} 980 80 0 0 0.2 0.2 {}
T {Beta multiplier with start-up. Wire loads are left to the device capacitance} -200 -700 0 0 0.3 0.3 {}
T {because every net here is short and static.} -200 -660 0 0 0.3 0.3 {}
