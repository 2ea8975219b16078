v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 -300 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p_D lab=D}
C {devices/ipin.sym} -400 -180 0 0 {name=p_CLK lab=CLK}
C {devices/opin.sym} -400 -140 0 0 {name=p_Q lab=Q}
C {devices/opin.sym} -400 -100 0 0 {name=p_QB lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 500 0 0 {name=l68 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 530 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {Tail switch} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 400 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 370 0 0 {name=l71 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -170 400 0 0 {name=l72 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -130 430 0 0 {name=l73 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -130 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {Input pair, W=1 for an offset of a few ps} -90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 400 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 370 0 0 {name=l75 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 130 400 0 0 {name=l76 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 170 430 0 0 {name=l77 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 170 400 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {Input pair} 210 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 300 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 270 0 0 {name=l79 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -170 300 0 0 {name=l80 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -130 330 0 0 {name=l81 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -130 300 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {Latch NMOS} -90 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 270 0 0 {name=l83 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 130 300 0 0 {name=l84 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 170 330 0 0 {name=l85 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 170 300 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {Latch NMOS} 210 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 150 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 180 0 0 {name=l87 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -170 150 0 0 {name=l88 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -130 120 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -130 150 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {Latch PMOS} -90 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 150 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 180 0 0 {name=l91 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 130 150 0 0 {name=l92 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 170 120 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 170 150 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {Latch PMOS} 210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 150 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 180 0 0 {name=l95 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -370 150 0 0 {name=l96 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -330 120 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -330 150 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {Precharge, minimum} -290 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 150 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 180 0 0 {name=l99 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 330 150 0 0 {name=l100 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 370 120 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 370 150 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {Precharge, minimum} 410 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 350 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 380 0 0 {name=l103 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -370 350 0 0 {name=l104 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -330 320 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -330 350 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {Precharge of the pair drains so no decision is remembered} -290 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 350 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 380 0 0 {name=l107 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 330 350 0 0 {name=l108 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 370 320 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 370 350 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {Precharge of the pair drains} 410 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 500 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 470 0 0 {name=l111 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -620 500 0 0 {name=l112 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -580 530 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 500 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {Data inverter, minimum} -540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 400 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 430 0 0 {name=l115 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -620 400 0 0 {name=l116 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -580 370 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 400 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {Data inverter, 2:1} -540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 500 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 470 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 500 0 0 {name=l120 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -780 530 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 500 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {Gate load on D so the D and CLK pins present about the same capacitance (each tap then sees one equal pin)} -740 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l123 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 580 100 0 0 {name=l124 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 70 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 100 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {NAND set side} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l127 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 100 0 0 {name=l128 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 820 70 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 100 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {NAND set side} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l131 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 680 250 0 0 {name=l132 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 280 0 0 {name=l133 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 720 250 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {NAND series pair} 760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 0 {name=l135 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 680 350 0 0 {name=l136 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 720 380 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 350 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {NAND series pair} 760 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l139 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 980 100 0 0 {name=l140 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {NAND reset side} 1060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l143 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l144 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {NAND reset side} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l147 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l148 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l149 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {NAND series pair} 1160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l151 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l152 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {NAND series pair} 1160 330 0 0 0.2 0.2 {}
T {Wire load: the detector sits beside its two taps and the device parasitics stand for the short wires. Q = 1 when D rose before CLK. outn falls on a 1, which sets the NAND latch.} -400 -20 0 0 0.25 0.25 {}
