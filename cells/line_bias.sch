v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 -300 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p_VBN_IN lab=VBN_IN}
C {devices/ipin.sym} -400 -180 0 0 {name=p_TUNE lab=TUNE}
C {devices/opin.sym} -400 -140 0 0 {name=p_VBN lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MMAST W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=VBN_IN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {Master mirror, one bias_core unit: 10 uA} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 100 0 0 {name=MPD W=32 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 0 {name=l5 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 200 100 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 240 70 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {PMOS diode, wide so the mirror keeps its ratio with 0.5 V across the fixed share} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 100 0 0 {name=MPF W=59.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 130 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 100 0 0 {name=l10 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 460 70 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {Fixed share, 1.86 units: 18.6 uA, which centres full scale between the corners} 480 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 100 0 0 {name=MTAIL W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 70 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 100 0 0 {name=l14 sig_type=std_logic lab=VBN_IN}
C {devices/lab_pin.sym} 680 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Trim tail, half a bias_core unit: about 5 uA} 700 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 100 0 0 {name=MNREF W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 100 0 0 {name=l18 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 900 130 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {Trim pair, reference side takes current from the diode; long and LVT for a wide linear range with the tail in saturation at 1.62 V} 920 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 100 0 0 {name=MNTUNE W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l22 sig_type=std_logic lab=TUNE}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {Trim pair, TUNE side dumps to VDD, so a higher TUNE speeds the line} 1140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RTOP
W=0.5
L=450
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {Reference divider, 290 kOhm each, VREF = VDD/2} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 300 0 0 {name=RBOT
W=0.5
L=450
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 270 0 0 {name=l28 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 220 330 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=MND W=0.43 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 270 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 460 330 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {Diode at the density of the starving sources (W/L 12/1 over 28): 16.1 uA at TUNE = VDD/2 sets about 375 uA a cell} 480 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 300 0 0 {name=CDEC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 270 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 660 330 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {0.8 pF holds VBN against the drain swing of the starving sources} 700 280 0 0 0.2 0.2 {}
T {Line bias with a trim pin. TUNE steers a 5 uA tail against VDD/2; a higher TUNE speeds the line,} -400 -60 0 0 0.25 0.25 {}
T {but over the whole pin range the line moves by only a few percent. Wire load: the gate capacitance of the starving} -400 -20 0 0 0.25 0.25 {}
T {sources along the line (about 8 pF) outweighs the wire.} -400 20 0 0 0.25 0.25 {}
