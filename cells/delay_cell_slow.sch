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
C {devices/ipin.sym} -400 -60 0 0 {name=p_ARM lab=ARM}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPRE W=1.26 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {Precharge while ARM is low, two fingers of 0.63 sharing the drain, the least that leaves two units within 0.6 mV of VDD at the sampling edge after the latest conversion at ss_cold (2.5 ns)} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 0 {name=MARM W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 70 0 0 {name=l5 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 200 100 0 0 {name=l6 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 240 130 0 0 {name=l7 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 240 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Arming switch, as wide as the input switch so their drop leaves the starving source in saturation at 1.62 V} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MIN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 0 {name=l9 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 420 100 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 460 130 0 0 {name=l11 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 460 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Input switch, wide enough to pass the full starving current before a fast cell trips} 480 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 100 0 0 {name=MSRC W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 70 0 0 {name=l13 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 640 100 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 680 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Starving source, L=1 against channel-length modulation, 12 um for about 380 uA at tt} 700 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 100 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 70 0 0 {name=l17 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 880 130 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Two MIM units, one step over the fast cell} 920 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l19 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {Restoring inverter, sized for a sharp edge into the next input switch and the tap buffer} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 300 0 0 {name=MRP W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 330 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 200 300 0 0 {name=l26 sig_type=std_logic lab=starved}
C {devices/lab_pin.sym} 240 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {Restoring inverter pull-up, 2:1 for a trip near mid-supply} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=MBN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 270 0 0 {name=l29 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 420 300 0 0 {name=l30 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 460 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {Tap buffer pull-down, twice the narrowest, because the kit gives the narrowest NMOS four times its area's threshold sigma and this edge times the tap} 480 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 300 0 0 {name=MBP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 0 {name=l33 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 640 300 0 0 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 680 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {Tap buffer pull-up, narrowest, so the pair loads OUT as much as before; it only restores the buffer while ARM is low} 700 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=MTN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l37 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 860 300 0 0 {name=l38 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 900 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Tap driver for one detector pin} 920 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MTP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l41 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l42 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {Tap driver, 2:1} 1140 280 0 0 0.2 0.2 {}
T {Slow delay cell: two MIM units on the starved node, one Vernier step more than a fast cell.} -400 -60 0 0 0.25 0.25 {}
T {The starved node is precharged only while ARM is low, so no reset current flows during a ramp.} -400 -20 0 0 0.25 0.25 {}
T {Slow and fast cells share every device and differ only in their count of MIM units,} -400 20 0 0 0.25 0.25 {}
T {so the step is one unit of charge over the starving current. Wire loads are left to the device} -400 60 0 0 0.25 0.25 {}
T {parasitics because the cells abut in a row.} -400 100 0 0 0.25 0.25 {}
