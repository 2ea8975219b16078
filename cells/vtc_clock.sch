v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -200 -280 0 0 {name=p4 lab=PRE_B}
C {devices/opin.sym} -200 -240 0 0 {name=p5 lab=SMP}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=DIS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum logic inverter} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -400 0 0 {name=MP1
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
C {devices/lab_pin.sym} 580 -430 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l7 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 -400 0 0 {name=MN2
L=0.3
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
C {devices/lab_pin.sym} 940 -430 0 1 {name=l9 sig_type=std_logic lab=CD1}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {long channel adds delay to the SMP path} 980 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -400 0 0 {name=MP2
L=0.3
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
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l14 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l15 sig_type=std_logic lab=CD1}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -400 0 0 {name=MN3
L=0.3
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
C {devices/lab_pin.sym} 1660 -430 0 1 {name=l17 sig_type=std_logic lab=CD2}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l18 sig_type=std_logic lab=CD1}
C {devices/lab_pin.sym} 1660 -370 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MP3
L=0.3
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
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l22 sig_type=std_logic lab=CD1}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l23 sig_type=std_logic lab=CD2}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MNAS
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
C {devices/lab_pin.sym} 220 -170 0 1 {name=l25 sig_type=std_logic lab=SMPRAW}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l26 sig_type=std_logic lab=CD2}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {SMP waits for DIS low} 260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -140 0 0 {name=MNBS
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
C {devices/lab_pin.sym} 580 -170 0 1 {name=l29 sig_type=std_logic lab=SMPRAW}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l30 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 -140 0 0 {name=MPAS
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 940 -170 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l34 sig_type=std_logic lab=CD2}
C {devices/lab_pin.sym} 940 -110 0 1 {name=l35 sig_type=std_logic lab=n_s}
C {devices/lab_pin.sym} 940 -140 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {series PMOS at twice the inverter width} 980 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -140 0 0 {name=MPBS
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l37 sig_type=std_logic lab=n_s}
C {devices/lab_pin.sym} 1260 -140 0 0 {name=l38 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l39 sig_type=std_logic lab=SMPRAW}
C {devices/lab_pin.sym} 1300 -140 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -140 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1660 -170 0 1 {name=l41 sig_type=std_logic lab=SMPX}
C {devices/lab_pin.sym} 1620 -140 0 0 {name=l42 sig_type=std_logic lab=SMPRAW}
C {devices/lab_pin.sym} 1660 -110 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -140 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -140 0 0 {name=MP4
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
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l46 sig_type=std_logic lab=SMPRAW}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l47 sig_type=std_logic lab=SMPX}
C {devices/lab_pin.sym} 2020 -140 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN5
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
C {devices/lab_pin.sym} 220 90 0 1 {name=l49 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 180 120 0 0 {name=l50 sig_type=std_logic lab=SMPX}
C {devices/lab_pin.sym} 220 150 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {drives both input switches} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 120 0 0 {name=MP5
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
C {devices/lab_pin.sym} 580 90 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 120 0 0 {name=l54 sig_type=std_logic lab=SMPX}
C {devices/lab_pin.sym} 580 150 0 1 {name=l55 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 580 120 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 120 0 0 {name=MNAD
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
C {devices/lab_pin.sym} 940 90 0 1 {name=l57 sig_type=std_logic lab=DISRAW}
C {devices/lab_pin.sym} 900 120 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 940 150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 120 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {DIS waits for SMP low} 980 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 120 0 0 {name=MNBD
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
C {devices/lab_pin.sym} 1300 90 0 1 {name=l61 sig_type=std_logic lab=DISRAW}
C {devices/lab_pin.sym} 1260 120 0 0 {name=l62 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 120 0 0 {name=MPAD
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1660 90 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1660 150 0 1 {name=l67 sig_type=std_logic lab=n_d}
C {devices/lab_pin.sym} 1660 120 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {series PMOS at twice the inverter width} 1700 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 120 0 0 {name=MPBD
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2020 90 0 1 {name=l69 sig_type=std_logic lab=n_d}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l70 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l71 sig_type=std_logic lab=DISRAW}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=MN6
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
C {devices/lab_pin.sym} 220 350 0 1 {name=l73 sig_type=std_logic lab=DISX}
C {devices/lab_pin.sym} 180 380 0 0 {name=l74 sig_type=std_logic lab=DISRAW}
C {devices/lab_pin.sym} 220 410 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 380 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 380 0 0 {name=MP6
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
C {devices/lab_pin.sym} 580 350 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 380 0 0 {name=l78 sig_type=std_logic lab=DISRAW}
C {devices/lab_pin.sym} 580 410 0 1 {name=l79 sig_type=std_logic lab=DISX}
C {devices/lab_pin.sym} 580 380 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 380 0 0 {name=MN7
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
C {devices/lab_pin.sym} 940 350 0 1 {name=l81 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 900 380 0 0 {name=l82 sig_type=std_logic lab=DISX}
C {devices/lab_pin.sym} 940 410 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 380 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {drives four switch gates} 980 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 380 0 0 {name=MP7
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
C {devices/lab_pin.sym} 1300 350 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 380 0 0 {name=l86 sig_type=std_logic lab=DISX}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l87 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 1300 380 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 380 0 0 {name=MN8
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
C {devices/lab_pin.sym} 1660 350 0 1 {name=l89 sig_type=std_logic lab=SMPB}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l90 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 1660 410 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 380 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 380 0 0 {name=MP8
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
C {devices/lab_pin.sym} 2020 350 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 380 0 0 {name=l94 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l95 sig_type=std_logic lab=SMPB}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MNAP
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
C {devices/lab_pin.sym} 220 610 0 1 {name=l97 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 180 640 0 0 {name=l98 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 220 670 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 640 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {precharge only inside SMP high} 260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 640 0 0 {name=MNBP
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
C {devices/lab_pin.sym} 580 610 0 1 {name=l101 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 540 640 0 0 {name=l102 sig_type=std_logic lab=SMPB}
C {devices/lab_pin.sym} 580 670 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 640 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 640 0 0 {name=MPAP
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 940 610 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 640 0 0 {name=l106 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 940 670 0 1 {name=l107 sig_type=std_logic lab=n_p}
C {devices/lab_pin.sym} 940 640 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {series PMOS at twice the inverter width} 980 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 640 0 0 {name=MPBP
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1300 610 0 1 {name=l109 sig_type=std_logic lab=n_p}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l110 sig_type=std_logic lab=SMPB}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l111 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 1300 640 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 640 0 0 {name=MN9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 610 0 1 {name=l113 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l114 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 1660 670 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 640 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {drives both precharge PMOS} 1700 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MP9
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2020 610 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l118 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l119 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 2020 640 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {Non-overlapping sampling phases. Wire loads are left to the device capacitance} -200 -700 0 0 0.3 0.3 {}
T {because the phases run less than 50 um to the two half-cells.} -200 -660 0 0 0.3 0.3 {}
