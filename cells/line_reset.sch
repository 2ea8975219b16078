v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 -300 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p_CLK lab=CLK}
C {devices/ipin.sym} -400 -180 0 0 {name=p_END_S lab=END_S}
C {devices/ipin.sym} -400 -140 0 0 {name=p_END_F lab=END_F}
C {devices/opin.sym} -400 -100 0 0 {name=p_ARM lab=ARM}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MEN0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=e_s0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=END_S}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {Both line ends have fired} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 0 {name=MEN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 70 0 0 {name=l5 sig_type=std_logic lab=ends_b}
C {devices/lab_pin.sym} 200 100 0 0 {name=l6 sig_type=std_logic lab=END_F}
C {devices/lab_pin.sym} 240 130 0 0 {name=l7 sig_type=std_logic lab=e_s0}
C {devices/lab_pin.sym} 240 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 100 0 0 {name=MEP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 130 0 0 {name=l9 sig_type=std_logic lab=ends_b}
C {devices/lab_pin.sym} 420 100 0 0 {name=l10 sig_type=std_logic lab=END_S}
C {devices/lab_pin.sym} 460 70 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 100 0 0 {name=MEP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 130 0 0 {name=l13 sig_type=std_logic lab=ends_b}
C {devices/lab_pin.sym} 640 100 0 0 {name=l14 sig_type=std_logic lab=END_F}
C {devices/lab_pin.sym} 680 70 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 0 {name=l17 sig_type=std_logic lab=ends}
C {devices/lab_pin.sym} 860 100 0 0 {name=l18 sig_type=std_logic lab=ends_b}
C {devices/lab_pin.sym} 900 130 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MEP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l21 sig_type=std_logic lab=ends}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l22 sig_type=std_logic lab=ends_b}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MD0N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=delay0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=ends}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Hold-off chain, long devices: about 1 ns at tt so the last detectors decide first} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 300 0 0 {name=MD0P W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 330 0 0 {name=l29 sig_type=std_logic lab=delay0}
C {devices/lab_pin.sym} 200 300 0 0 {name=l30 sig_type=std_logic lab=ends}
C {devices/lab_pin.sym} 240 270 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=MD1N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 270 0 0 {name=l33 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l34 sig_type=std_logic lab=delay0}
C {devices/lab_pin.sym} 460 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 300 0 0 {name=MD1P W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 0 {name=l37 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 640 300 0 0 {name=l38 sig_type=std_logic lab=delay0}
C {devices/lab_pin.sym} 680 270 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=MD2N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l41 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 860 300 0 0 {name=l42 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 900 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MD2P W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l45 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l46 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MD3N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 20 530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 500 0 0 {name=MD3P W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 530 0 0 {name=l53 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 200 500 0 0 {name=l54 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 240 470 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 500 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 500 0 0 {name=MD4N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 470 0 0 {name=l57 sig_type=std_logic lab=delay4}
C {devices/lab_pin.sym} 420 500 0 0 {name=l58 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 460 530 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 500 0 0 {name=MD4P W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 530 0 0 {name=l61 sig_type=std_logic lab=delay4}
C {devices/lab_pin.sym} 640 500 0 0 {name=l62 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 680 470 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 500 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 500 0 0 {name=MD5N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l65 sig_type=std_logic lab=delay5}
C {devices/lab_pin.sym} 860 500 0 0 {name=l66 sig_type=std_logic lab=delay4}
C {devices/lab_pin.sym} 900 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=MD5P W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l69 sig_type=std_logic lab=delay5}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l70 sig_type=std_logic lab=delay4}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MSN0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l73 sig_type=std_logic lab=s_s0}
C {devices/lab_pin.sym} -20 700 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 730 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 700 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {Set while CLK is high} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 700 0 0 {name=MSN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 670 0 0 {name=l77 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 200 700 0 0 {name=l78 sig_type=std_logic lab=delay5}
C {devices/lab_pin.sym} 240 730 0 0 {name=l79 sig_type=std_logic lab=s_s0}
C {devices/lab_pin.sym} 240 700 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 700 0 0 {name=MSP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 730 0 0 {name=l81 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 420 700 0 0 {name=l82 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 460 670 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 700 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 700 0 0 {name=MSP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 730 0 0 {name=l85 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 640 700 0 0 {name=l86 sig_type=std_logic lab=delay5}
C {devices/lab_pin.sym} 680 670 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 700 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 700 0 0 {name=MHN0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 0 {name=l89 sig_type=std_logic lab=h_s0}
C {devices/lab_pin.sym} 860 700 0 0 {name=l90 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 900 730 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 700 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {Hold while CLK is high} 920 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MHN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l93 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l94 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l95 sig_type=std_logic lab=h_s0}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MHP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 870 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 220 900 0 0 {name=MHP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 930 0 0 {name=l101 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 200 900 0 0 {name=l102 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 240 870 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 900 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 900 0 0 {name=MRN0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 870 0 0 {name=l105 sig_type=std_logic lab=r_s0}
C {devices/lab_pin.sym} 420 900 0 0 {name=l106 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 460 930 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 900 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {Reset latch, cleared when CLK falls} 480 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 900 0 0 {name=MRN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 870 0 0 {name=l109 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 640 900 0 0 {name=l110 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 680 930 0 0 {name=l111 sig_type=std_logic lab=r_s0}
C {devices/lab_pin.sym} 680 900 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 900 0 0 {name=MRP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 930 0 0 {name=l113 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 860 900 0 0 {name=l114 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 900 870 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 900 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MRP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l117 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l118 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MB1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l121 sig_type=std_logic lab=arm1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {ARM buffer, taper of 4} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1100 0 0 {name=MB1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1130 0 0 {name=l125 sig_type=std_logic lab=arm1}
C {devices/lab_pin.sym} 200 1100 0 0 {name=l126 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 1100 0 0 {name=MB2N W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l129 sig_type=std_logic lab=arm2}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l130 sig_type=std_logic lab=arm1}
C {devices/lab_pin.sym} 460 1130 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 1100 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 1100 0 0 {name=MB2P W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1130 0 0 {name=l133 sig_type=std_logic lab=arm2}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l134 sig_type=std_logic lab=arm1}
C {devices/lab_pin.sym} 680 1070 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 1100 0 0 {name=MB3N W=6.72 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l137 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l138 sig_type=std_logic lab=arm2}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1100 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {ARM driver for about 1.2 pF of arming gates} 920 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1100 0 0 {name=MB3P W=13.44 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l141 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l142 sig_type=std_logic lab=arm2}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {Line reset. ARM goes low once CLK is high and both line ends have fired, held off about 1 ns so the} -400 -60 0 0 0.25 0.25 {}
T {last detectors decide first, and stays low until CLK falls. Every cell is then precharged at once.} -400 -20 0 0 0.25 0.25 {}
