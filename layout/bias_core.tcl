# bias_core layout

# Device sizes (um, w per finger)
set nmos_size   {w 2 l 2}
set mn2_fingers 8
set pmos_size   {w 4 l 1}
set res_w       1
set res_l       51.5
set mns_size    {w 1 l 1}
set mni_size    {w 1 l 0.5}
set mps_size    {w 0.42 l 8}
set cap_size    {w 20 l 20}

# Gates are contacted on top only, so that sources can run straight down to the ring
set mos_options {nf 1 botc 0 viagt 100 viagb 100}

# Start from an empty cell, because load would read the last run's drawing
file mkdir build/layout
cd build/layout
file delete -force bias_core.mag
snap internal
load bias_core

# Allow a 1 um res_high_po, which the kit only offers in fixed widths
set res_defaults [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    [list w $res_w wmin $res_w wmax $res_w]]
proc sky130::sky130_fd_pr__res_high_po_1p41_defaults {} [list return $res_defaults]

proc i {value} {expr {round($value * 200.0)}}

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias are collected and drawn last, centred on a 10 nm grid
set vias {}
proc via1 {x y} {global vias; lappend vias [list via1 $x $y 0.16 0.13 m1 m2]}
proc via2 {x y} {global vias; lappend vias [list via2 $x $y 0.2 0.15 m2 m3]}
proc via3 {x y} {global vias; lappend vias [list via3 $x $y 0.2 0.16 m3 m4]}
proc stack {x y} {via1 $x $y; via2 $x $y}
proc draw_vias {} {
    global vias
    foreach via $vias {
        lassign $via type x y metal cut lower upper
        set x [expr {round($x * 100.0) / 100.0}]
        set y [expr {round($y * 100.0) / 100.0}]
        pad $lower $x $y $metal
        pad $upper $x $y $metal
        pad $type $x $y $cut
    }
}

proc hwire {layer y x1 x2 {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Place a PCell with its lower-left corner at x y, or centred on a height.
# Its contacts are read back from the written subcell, because gencell returns
# no geometry: sd holds diffusion and resistor heads (bottom row first, left to
# right), gate the poly contacts and ring the two tap rails.
proc place {device name x y parameters {centre ""}} {
    global cell
    box values [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::$device $name {*}$parameters
    snap internal

    # Redraw it once its height is known
    if {$centre ne ""} {
        lassign [instance list abutment $name] ax1 ay1 ax2 ay2
        select cell $name
        delete
        set y [expr {$centre - ($ay2 - $ay1) / 400.0}]
        box values [i $x] [i $y] [i $x] [i $y]
        magic::gencell sky130::$device $name {*}$parameters
        snap internal
    }
    set def [instance list celldef $name]
    writeall force $def
    lassign [cellname list property $def FIXED_BBOX] bx1 by1 bx2 by2
    lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    set dx [expr {$ax1 - $bx1}]
    set dy [expr {$ay1 - $by1}]
    set sd {}
    set gate {}
    set mag [open $def.mag]
    set section ""
    foreach line [split [read $mag] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {$section ne "viali" || ![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        if {$y2 > $by2 - 40 || $y1 < $by1 + 40} continue
        set box [list [expr {($x1 + $dx) / 200.0}] [expr {($y1 + $dy) / 200.0}] \
            [expr {($x2 + $dx) / 200.0}] [expr {($y2 + $dy) / 200.0}]]
        if {$y2 - $y1 > $x2 - $x1} {lappend sd $box} else {lappend gate $box}
    }
    close $mag
    set cell($name,sd) [lsort -real -index 1 [lsort -real -index 0 $sd]]
    set cell($name,gate) [lsort -real -index 0 $gate]
    set cell($name,ring) [list [expr {$ay1 / 200.0}] [expr {$ay2 / 200.0}]]
    set cell($name,box) [list [expr {$ax1 / 200.0}] [expr {$ay1 / 200.0}] [expr {$ax2 / 200.0}] [expr {$ay2 / 200.0}]]
    return [expr {$ax2 / 200.0}]
}

# Tracks at fractions of the height of a diffusion strap
proc tracks {name fractions} {
    lassign [contact $name sd 0] x y1 y2
    lmap f $fractions {expr {$y1 + $f * ($y2 - $y1)}}
}

proc join_rails {names} {
    global cell
    foreach name [lrange $names 0 end-1] {
        set x [lindex $cell($name,box) 2]
        foreach y $cell($name,ring) {
            rect m1 [expr {$x - 0.1}] [expr {$y - 0.115}] [expr {$x + 0.1}] [expr {$y + 0.115}]
        }
    }
}

proc port_label {name layer x y} {
    pad $layer $x $y 0.1
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    port make
}

proc contact {name kind k} {
    global cell
    lassign [lindex $cell($name,$kind) $k] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] $y1 $y2
}
proc cx {name kind k} {lindex [contact $name $kind $k] 0}
proc gy {name k} {
    lassign [contact $name gate $k] x y1 y2
    expr {($y1 + $y2) / 2.0}
}

proc to_bottom {name k} {
    global cell
    lassign [contact $name sd $k] x y1 y2
    rect m1 [expr {$x - 0.115}] [lindex $cell($name,ring) 0] [expr {$x + 0.115}] $y2
}

proc tie_dummy {name} {
    global cell
    lassign [lindex $cell($name,gate) 0] x1 y1 x2 y2
    rect m1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] [lindex $cell($name,ring) 1]
    to_bottom $name 0
    to_bottom $name 1
}

proc gate_bar {names} {
    global cell
    set xs {}
    foreach name $names {
        foreach g $cell($name,gate) {
            lappend xs [lindex $g 0] [lindex $g 2]
            set y [expr {([lindex $g 1] + [lindex $g 3]) / 2.0}]
        }
    }
    hwire m1 $y [expr {[::tcl::mathfunc::min {*}$xs] - 0.03}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.03}] 0.23
    return $y
}

set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8_lvt

# Place the resistors
# R1, RC1, RC2 and RC3 share one ring, side by side, so that they track.
place sky130_fd_pr__res_high_po_1p41 xres 0 0 [list l $res_l nx 4 viagt 100 viagb 100]
lassign $cell(xres,box) res_x1 res_y1 res_x2 res_y2

# Place the NMOS row
# MN1 sits between the two halves of MN2 with a dummy at each end, and MN3
# takes the resistor end. The rings abut, so the row shares both rails.
set row1_x [expr {$res_x2 + 1.0}]
set x $row1_x
set x [place $nmos xmn3 $x 0 [concat $nmos_size $mos_options]]
set x [place $nmos xdn1 $x 0 [concat $nmos_size $mos_options]]
set x [place $nmos xmn2a $x 0 [concat $nmos_size $mos_options nf [expr {$mn2_fingers / 2}]]]
set x [place $nmos xmn1 $x 0 [concat $nmos_size $mos_options]]
set x [place $nmos xmn2b $x 0 [concat $nmos_size $mos_options nf [expr {$mn2_fingers / 2}]]]
set x [place $nmos xdn2 $x 0 [concat $nmos_size $mos_options]]
set row1_end $x
set row1_top [lindex $cell(xmn3,box) 3]

# Place the start-up pull-downs beside the row
set x [place $nmos xmni [expr {$row1_end + 1.0}] 0 [concat $mni_size $mos_options] [expr {$row1_top / 2.0}]]
set small_y [lindex $cell(xmni,box) 1]
place $nmos xmns $x $small_y [concat $mns_size $mos_options]

# Place the PMOS mirror
# MP1, MP2 and MP3 are split into single fingers in the order A B | C C | B A,
# so that all three share one centroid. Each pair shares its source, and a
# dummy closes each end.
set row3_y [expr {$row1_top + 1.54}]
set x [lindex $cell(xmn2a,box) 0]
set x [place $pmos xdp1 $x $row3_y [concat $pmos_size $mos_options]]
set x [place $pmos xpab $x $row3_y [concat $pmos_size $mos_options nf 2]]
set x [place $pmos xpcc $x $row3_y [concat $pmos_size $mos_options nf 2]]
set x [place $pmos xpba $x $row3_y [concat $pmos_size $mos_options nf 2]]
set x [place $pmos xdp2 $x $row3_y [concat $pmos_size $mos_options]]
set row3_end $x
set row3_top [lindex $cell(xdp1,box) 3]

# Place the start-up pull-up in its own well
place sky130_fd_pr__pfet_01v8 xmps [expr {$row3_end + 2.0}] 0 [concat $mps_size $mos_options] \
    [expr {($row3_y + $row3_top) / 2.0}]
set mps_y [lindex $cell(xmps,box) 1]

# Place the decoupling capacitors
# They are stacked beside the resistors and kept off the transistors, because
# the MIM layer may not straddle any device or metal1 edge.
set cap_y [expr {$row3_top + 3.9}]
place sky130_fd_pr__cap_mim_m3_1 xcbn $row1_x $cap_y $cap_size
place sky130_fd_pr__cap_mim_m3_1 xccn $row1_x [expr {[lindex $cell(xcbn,box) 3] + 2.0}] $cap_size

# Close the rail gaps where rings abut
join_rails {xmn3 xdn1 xmn2a xmn1 xmn2b xdn2}
join_rails {xmni xmns}
join_rails {xdp1 xpab xpcc xpba xdp2}

# Tie dummies and sources to the rails
foreach name {xdn1 xdn2 xdp1 xdp2} {tie_dummy $name}
to_bottom xmn1 1
to_bottom xmni 1
to_bottom xmns 0
foreach name {xpab xpcc xpba} {to_bottom $name 1}
to_bottom xmps 0

# Join the substrate rails
rect m1 [expr {$res_x2 - 0.2}] -0.115 [expr {$row1_x + 0.2}] 0.115
rect m1 [expr {$row1_end - 0.2}] -0.115 [expr {$row1_end + 1.2}] [expr {$small_y + 0.115}]

# Join the well rails
rect m1 [expr {$row3_end - 0.2}] [expr {$row3_y - 0.115}] [expr {[lindex $cell(xmps,box) 0] + 0.2}] [expr {$mps_y + 0.115}]

# Wire the resistor heads
# Bottom: R1 is DEG, RC1 is CSRC, RC2 and RC3 join. Top: RC1 and RC2 join,
# R1 and RC3 go to the ring.
set ring_top [lindex $cell(xres,ring) 1]
foreach k {4 7} {
    lassign [contact xres sd $k] x y1 y2
    rect m1 [expr {$x - 0.2}] $y2 [expr {$x + 0.2}] $ring_top
}
foreach {left right} {2 3 5 6} {
    lassign [contact xres sd $left] x1 y1 y2
    hwire m1 [expr {($y1 + $y2) / 2.0}] $x1 [cx xres sd $right] 0.4
}

# Set the tracks and the metal3 trunks
lassign [tracks xmn2a {0.2 0.5 0.8}] deg_y vbp_y vbn_y
lassign [tracks xpcc {0.2 0.5 0.8}] vcn_p vbn_p vbp_p
set vcn_x [expr {[lindex $cell(xdn1,box) 0] + 1.0}]
set vbn_x [expr {$vcn_x + 1.0}]
set vbp_x [expr {([cx xmn2a sd 0] + [cx xmn2a sd 1]) / 2.0}]
set su_y [expr {$row1_top + 0.54}]

# Route DEG from R1 to every source of MN2
set r1 [cx xres sd 0]
via1 $r1 $deg_y
set deg_x {}
foreach name {xmn2a xmn2b} {
    foreach k {0 2 4} {lappend deg_x [cx $name sd $k]}
}
foreach x $deg_x {via1 $x $deg_y}
hwire m2 $deg_y $r1 [lindex $deg_x end]

# Route CSRC from RC1 to MN3
set rc1 [cx xres sd 1]
via1 $rc1 $vbn_y
via1 [cx xmn3 sd 0] $vbn_y
hwire m2 $vbn_y $rc1 [cx xmn3 sd 0]

# Tie MN3 as a diode on VCN
set g [cx xmn3 gate 0]
via1 $g [gy xmn3 0]
via1 [cx xmn3 sd 1] $vbp_y
vwire m2 $g [gy xmn3 0] $vbp_y
hwire m2 $vbp_y $g $vcn_x
via2 $vcn_x $vbp_y

# Tie the MN1 and MN2 gates to the MN1 drain
set bar_y [gate_bar {xmn2a xmn1 xmn2b}]
set g [cx xmn1 gate 0]
via1 $g $bar_y
via1 [cx xmn1 sd 0] $vbn_y
vwire m2 $g $bar_y $vbn_y
hwire m2 $vbn_y $vbn_x $g
via2 $vbn_x $vbn_y

# Route VBP to the MN2 drains and the MNI drain
set vbp_end [cx xmni sd 0]
foreach name {xmn2a xmn2b} {
    foreach k {1 3} {via1 [cx $name sd $k] $vbp_y}
}
via1 $vbp_end $vbp_y
hwire m2 $vbp_y $vbp_x $vbp_end
via2 $vbp_x $vbp_y

# Route the PMOS drains (A is MP1 on VBN, B is MP2 on VBP, C is MP3 on VCN)
foreach {name k y} [list xpab 0 $vbn_p xpab 2 $vbp_p xpcc 0 $vcn_p xpcc 2 $vcn_p xpba 0 $vbp_p xpba 2 $vbn_p] {
    via1 [cx $name sd $k] $y
}
hwire m2 $vcn_p $vcn_x [cx xpcc sd 2]
via2 $vcn_x $vcn_p

# Tie the PMOS gates to the MP2 drains
set bar_y [gate_bar {xpab xpcc xpba}]
set g [cx xpab gate 1]
via1 $g $bar_y
vwire m2 $g $bar_y $vbp_p
hwire m2 $vbp_p $vbp_x [cx xpba sd 0]
via2 $vbp_x $vbp_p
vwire m3 $vbp_x $vbp_y $vbp_p 0.4

# Route VBN to the MP1 drains, the MPS gate and the MNS gate
set mps_gate [cx xmps gate 0]
set mps_gate_y [gy xmps 0]
hwire m2 $vbn_p $vbn_x $mps_gate
via2 $vbn_x $vbn_p
via1 $mps_gate $mps_gate_y
vwire m2 $mps_gate $vbn_p $mps_gate_y
set right_x [expr {[lindex $cell(xmns,box) 2] + 0.6}]
hwire m2 $mps_gate_y $mps_gate $right_x
via2 $right_x $mps_gate_y
set mns_gate [cx xmns gate 0]
set small_gate_y [gy xmns 0]
vwire m3 $right_x $mps_gate_y $small_gate_y 0.4
via2 $right_x $small_gate_y
hwire m2 $small_gate_y $mns_gate $right_x
via1 $mns_gate $small_gate_y

# Route SU on metal3 from the MPS drain to the MNS drain and the MNI gate
lassign [contact xmps sd 1] mps_drain y1 y2
set mps_drain_y [expr {($y1 + $y2) / 2.0}]
stack $mps_drain $mps_drain_y
set mns_drain [cx xmns sd 1]
stack $mns_drain $vbp_y
set mni_gate [cx xmni gate 0]
stack $mni_gate $small_gate_y
vwire m3 $mps_drain $mps_drain_y $su_y 0.4
hwire m3 $su_y [expr {min($mps_drain, $mni_gate)}] [expr {max($mps_drain, $mns_drain)}] 0.4
vwire m3 $mns_drain $su_y $vbp_y 0.4
vwire m3 $mni_gate $su_y $small_gate_y 0.4

# Drop the top plates to the trunks
# Each plate leaves on metal4 and lands on metal3 2 um below the capacitors,
# clear of the 1.2 um that other metal3 must keep from a bottom plate.
set land_y [expr {$cap_y - 2.0}]
vwire m4 $vbn_x $land_y [expr {$cap_y + 1.0}] 0.6
via3 $vbn_x $land_y
vwire m3 $vbn_x $vbn_y $land_y 0.4

lassign $cell(xccn,box) cx1 cy1 cx2 cy2
set left_x [expr {$row1_x - 2.6}]
hwire m4 [expr {$cy1 + 4.0}] $left_x [expr {$cx1 + 1.0}] 0.6
vwire m4 $left_x $land_y [expr {$cy1 + 4.0}] 0.6
via3 $left_x $land_y
hwire m3 $land_y $left_x $vcn_x 0.4
vwire m3 $vcn_x $vbp_y $land_y 0.4

# Drop the bottom plates to the NMOS rail through the kit cell's metal4 heads
set head_x [expr {$cx1 + [dict get $cap_size w] + 1.6}]
vwire m4 $head_x $land_y [expr {$cy2 - 0.3}] 0.48
via3 $head_x $land_y
set rail_y [lindex $cell(xmn2b,ring) 1]
vwire m3 $head_x $rail_y $land_y 0.4
stack $head_x $rail_y

draw_vias

# Label the ports in the schematic's order
port_label VDD m1 [expr {[lindex $cell(xpcc,box) 0] + 1.0}] $row3_top
port_label VSS m1 [expr {[lindex $cell(xmn2a,box) 0] + 1.0}] 0
port_label VBN m2 [expr {$vbn_x + 1.0}] $vbn_y
port_label VBP m2 [expr {$vbp_x + 1.0}] $vbp_y
port_label VCN m2 [expr {$vcn_x - 0.6}] $vbp_y

select top cell
writeall force
quit -noprompt
