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
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 0 {name=lM1d sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -420 100 0 0 {name=lM1g sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -380 130 0 0 {name=lM1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 100 0 0 {name=lM1b sig_type=std_logic lab=VSS}
T {Tail switch} -340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=lM2d sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 80 100 0 0 {name=lM2g sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 120 130 0 0 {name=lM2s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 100 0 0 {name=lM2b sig_type=std_logic lab=VSS}
T {Data input, W=1 for an offset of a few ps} 160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=lM3d sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 580 100 0 0 {name=lM3g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 130 0 0 {name=lM3s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 100 0 0 {name=lM3b sig_type=std_logic lab=VSS}
T {Reference input with its gate at VDD. Half the width of M2 puts the threshold where D is partly on, and both legs keep conducting while the latch regenerates.} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 100 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=lM4d sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 100 0 0 {name=lM4g sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 130 0 0 {name=lM4s sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1120 100 0 0 {name=lM4b sig_type=std_logic lab=VSS}
T {Latch NMOS, LVT so that the latch still has gain near its metastable point at 1.62 V and -40 C} 1160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 250 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 220 0 0 {name=lM5d sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -420 250 0 0 {name=lM5g sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -380 280 0 0 {name=lM5s sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -380 250 0 0 {name=lM5b sig_type=std_logic lab=VSS}
T {Latch NMOS, LVT} -340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 250 0 0 {name=M6 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 0 {name=lM6d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 250 0 0 {name=lM6g sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 280 0 0 {name=lM6s sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 250 0 0 {name=lM6b sig_type=std_logic lab=VDD}
T {Latch PMOS, LVT at its minimum length} 160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=M7 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=lM7d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 250 0 0 {name=lM7g sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 280 0 0 {name=lM7s sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 250 0 0 {name=lM7b sig_type=std_logic lab=VDD}
T {Latch PMOS, LVT at its minimum length} 660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 0 {name=lM8d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 250 0 0 {name=lM8g sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1120 280 0 0 {name=lM8s sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1120 250 0 0 {name=lM8b sig_type=std_logic lab=VDD}
T {Precharge, minimum} 1160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 400 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 370 0 0 {name=lM9d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 400 0 0 {name=lM9g sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -380 430 0 0 {name=lM9s sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -380 400 0 0 {name=lM9b sig_type=std_logic lab=VDD}
T {Precharge, minimum} -340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 0 {name=lM10d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 400 0 0 {name=lM10g sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 430 0 0 {name=lM10s sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 120 400 0 0 {name=lM10b sig_type=std_logic lab=VDD}
T {Precharge of the pair drains so no decision is remembered} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=lM11d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=lM11g sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 620 430 0 0 {name=lM11s sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 620 400 0 0 {name=lM11b sig_type=std_logic lab=VDD}
T {Precharge of the pair drains} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=lM12d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 400 0 0 {name=lM12g sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1120 430 0 0 {name=lM12s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 400 0 0 {name=lM12b sig_type=std_logic lab=VDD}
T {Gate load on D, sized so that D and CLK each draw 3.3 fF over a rising edge} 1160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 550 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 520 0 0 {name=lM13d sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -420 550 0 0 {name=lM13g sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -380 580 0 0 {name=lM13s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 550 0 0 {name=lM13b sig_type=std_logic lab=VSS}
T {Set inverter} -340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 550 0 0 {name=M14 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 520 0 0 {name=lM14d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 550 0 0 {name=lM14g sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 580 0 0 {name=lM14s sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 120 550 0 0 {name=lM14b sig_type=std_logic lab=VDD}
T {Set inverter, weak PMOS for a low trip level. It asserts set only once outn has split well below its partner, so set and reset are never high together.} 160 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=lM15d sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 580 550 0 0 {name=lM15g sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 580 0 0 {name=lM15s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 550 0 0 {name=lM15b sig_type=std_logic lab=VSS}
T {Reset inverter} 660 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 550 0 0 {name=M16 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 520 0 0 {name=lM16d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 550 0 0 {name=lM16g sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 580 0 0 {name=lM16s sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1120 550 0 0 {name=lM16b sig_type=std_logic lab=VDD}
T {Reset inverter, weak PMOS for a low trip level} 1160 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 700 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 670 0 0 {name=lM17d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 700 0 0 {name=lM17g sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -380 730 0 0 {name=lM17s sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -380 700 0 0 {name=lM17b sig_type=std_logic lab=VDD}
T {NOR latch, series PMOS at 2:1} -340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=lM18d sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 80 700 0 0 {name=lM18g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 730 0 0 {name=lM18s sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 700 0 0 {name=lM18b sig_type=std_logic lab=VDD}
T {NOR latch, series PMOS} 160 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=lM19d sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 580 700 0 0 {name=lM19g sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 620 730 0 0 {name=lM19s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 700 0 0 {name=lM19b sig_type=std_logic lab=VSS}
T {NOR latch, minimum} 660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=lM20d sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1080 700 0 0 {name=lM20g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1120 730 0 0 {name=lM20s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 0 {name=lM20b sig_type=std_logic lab=VSS}
T {NOR latch, minimum} 1160 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 850 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 820 0 0 {name=lM21d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 850 0 0 {name=lM21g sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -380 880 0 0 {name=lM21s sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} -380 850 0 0 {name=lM21b sig_type=std_logic lab=VDD}
T {NOR latch, series PMOS} -340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 850 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 820 0 0 {name=lM22d sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 80 850 0 0 {name=lM22g sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 880 0 0 {name=lM22s sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 850 0 0 {name=lM22b sig_type=std_logic lab=VDD}
T {NOR latch, series PMOS} 160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 820 0 0 {name=lM23d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 850 0 0 {name=lM23g sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 620 880 0 0 {name=lM23s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 850 0 0 {name=lM23b sig_type=std_logic lab=VSS}
T {NOR latch, minimum} 660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 850 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 820 0 0 {name=lM24d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1080 850 0 0 {name=lM24g sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1120 880 0 0 {name=lM24s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 850 0 0 {name=lM24b sig_type=std_logic lab=VSS}
T {NOR latch, minimum} 1160 830 0 0 0.2 0.2 {}
T {Q = 1 when D rose before CLK. outn falls on a 1 and sets the NOR latch through its inverter. Wire load: the detector sits beside its two taps and the device parasitics stand for the short wires.} -400 -20 0 0 0.25 0.25 {}
