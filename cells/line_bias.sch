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
C {devices/opin.sym} -400 -100 0 0 {name=p_VBP lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=2 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l101 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l102 sig_type=std_logic lab=VBN_IN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {Master mirror, 2 units of the W=2 L=2 contract: 20 uA (slow line)} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l105 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l106 sig_type=std_logic lab=VBN_IN}
C {devices/lab_pin.sym} 220 330 0 0 {name=l107 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 220 300 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {Switched master unit: with TUNE high the line takes 30 uA (fast line), so the line currents are exactly 3:2} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M3 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 0 {name=l109 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 180 450 0 0 {name=l110 sig_type=std_logic lab=TUNE}
C {devices/lab_pin.sym} 220 480 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 450 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {Trim switch at VSS, wide so its drop (about 1 mV) costs the switched unit well under 1 percent; between the end points TUNE trims the unit continuously} 260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M4 W=3 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l113 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 100 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 70 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 100 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {PMOS diode, 2 units (W=3 L=0.5) at 10 or 15 uA each, the reference of the cells' PMOS starving sources} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M5 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l117 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 180 100 0 0 {name=l118 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 70 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 100 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {PMOS mirror, 1 unit: 10 or 15 uA into the NMOS diode} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l121 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {NMOS diode, one unit (W=1 L=0.5) at the density of the cells' NMOS starving sources} 460 280 0 0 0.2 0.2 {}
T {Static current 30 uA with TUNE low (slow line) and 45 uA with TUNE high (fast line). Wire load: VBN and VBP run along a whole line, and the gate capacitance of the 80 starving sources on each (several pF) outweighs the wire.} -400 -20 0 0 0.25 0.25 {}
