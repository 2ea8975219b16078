v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 -300 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} -400 -180 0 0 {name=p_OUT lab=OUT}
C {devices/opin.sym} -400 -140 0 0 {name=p_TAP lab=TAP}
C {devices/ipin.sym} -400 -100 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -400 -60 0 0 {name=p_VBP lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=1 L=0.5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {Starving source, 12 units of the line_bias NMOS diode (W=1 L=0.5) at its density: 180 uA fast, 120 uA slow, for a 50 ps step} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Switch for the measured rising edge, wide enough that the starving source sets the slope} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M3 W=2.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l9 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {Reset-edge switch; its source sits near 1 V while the node rises, so it is wide enough to pass the PMOS current with a small drop} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4 W=3 L=0.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {PMOS starving source, 10 units of the line_bias PMOS diode (W=3 L=0.5), 10 against 12 NMOS units so the falling edge of a cell stays slower than its rising edge in both lines} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 220 0 0 {name=l17 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 200 280 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Timing capacitor, one MIM unit of 3 x 3 um (19.8 fF), the same unit as the VTC sampling capacitor} 240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l19 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 250 0 0 {name=l20 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 420 280 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 250 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {Restoring inverter NMOS, minimum width to keep the MOS share of the starved node small} 460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M6 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 180 0 0 {name=l23 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 150 0 0 {name=l24 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 420 120 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 150 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {Restoring inverter PMOS, sized with M5 for a trip level near VDD/2} 460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l27 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 580 250 0 0 {name=l28 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 280 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {Tap buffer first stage, minimum size, the only extra load on OUT} 660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 180 0 0 {name=l31 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 580 150 0 0 {name=l32 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 120 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 150 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {Tap buffer first stage, 2:1 for a mid-rail trip} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l35 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 780 250 0 0 {name=l36 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 820 280 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 250 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {Tap driver, sized for one detector pin (about 3 fF) and the tap wire} 860 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=M10 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 180 0 0 {name=l39 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 780 150 0 0 {name=l40 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 820 120 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 150 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {Tap driver, 2:1} 860 130 0 0 0.2 0.2 {}
T {Wire load: the cells abut in a row, so OUT and TAP are short and the device parasitics stand for the wire. The starved node has no wire outside the cell.} -400 20 0 0 0.25 0.25 {}
