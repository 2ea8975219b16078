# vtc_clock layout

# Set device sizes, {nmos_w pmos_w l} in um
set size(inv)    {0.42 0.84 0.15}
set size(slow)   {0.42 0.84 0.3}
set size(nor)    {0.42 1.68 0.15}
set size(driver) {1 2 0.15}
set size(pre)    {0.84 1.68 0.15}

# List columns from left to right: nmos pmos size gate_side {nmos_left nmos_right pmos_left pmos_right gate}
# Each column is one complementary pair on a shared vertical gate. The gate is picked up on one side
# and the drains that reach the channel sit on the other, so that an output can jog straight into the
# gate of the next column. CLK to SMP runs left to right, the DIS and PRE_B chains run right to left,
# and the three drivers meet near the middle, under their pins.
set columns {
    {MN1  MP1  inv    L {VSS CLKB VDD CLKB CLK}}
    {MN2  MP2  slow   L {VSS CD1 VDD CD1 CLKB}}
    {MN3  MP3  slow   L {VSS CD2 VDD CD2 CD1}}
    {MNAS MPAS nor    L {VSS SMPRAW VDD n_s CD2}}
    {MNBS MPBS nor    L {VSS SMPRAW n_s SMPRAW DIS}}
    {MN4  MP4  inv    L {VSS SMPX VDD SMPX SMPRAW}}
    {MN5  MP5  driver L {VSS SMP VDD SMP SMPX}}
    {MN7  MP7  driver R {DIS VSS DIS VDD DISX}}
    {MN6  MP6  inv    R {DISX VSS DISX VDD DISRAW}}
    {MNBD MPBD nor    R {DISRAW VSS DISRAW n_d SMP}}
    {MNAD MPAD nor    R {DISRAW VSS n_d VDD CLK}}
    {MN9  MP9  pre    R {PRE_B VSS PRE_B VDD PRE}}
    {MNBP MPBP nor    R {PRE VSS PRE n_p SMPB}}
    {MNAP MPAP nor    R {PRE VSS n_p VDD CLKB}}
    {MN8  MP8  inv    R {SMPB VSS SMPB VDD SMP}}
}

# Assign metal2 channel tracks, 0 nearest the NMOS row; nets not listed jog on metal1
set track {SMPRAW 0 DISRAW 0 PRE 0 DIS 1 PRE_B 1 SMPB 1 SMP 2 CLKB 3 CLK 4}

# Convert um to internal units (5 nm), in which everything below is drawn
proc u {um} {return [expr {int(round($um * 200))}]}

# Take the extremes of a list
proc lmin {values} {return [tcl::mathfunc::min {*}$values]}
proc lmax {values} {return [tcl::mathfunc::max {*}$values]}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Stack the rows from the widest devices up
set widest_n 0
set widest_p 0
foreach {kind sizes} [array get size] {
    set widest_n [expr {max($widest_n, [u [lindex $sizes 0]])}]
    set widest_p [expr {max($widest_p, [u [lindex $sizes 1]])}]
}
set vss_top 96
set nmos_top [expr {150 + $widest_n}]
set landing_y [expr {$nmos_top + 55}]
set track_y0 [expr {$nmos_top + 120}]
set track_pitch 84
set pmos_bottom [expr {$track_y0 + $track_pitch * [lmax [dict values $track]] + 70}]
set vdd_bottom [expr {$pmos_bottom + $widest_p + 60}]
set cell_top [expr {$vdd_bottom + 120}]
set diff_space 54

# Start the cell in place of the empty startup cell, which writeall would otherwise try to save
snap internal
cellname rename "(UNNAMED)" vtc_clock
load vtc_clock
snap internal
box values 0 0 0 0

# Space column centres by diffusion spacing
set x 160
set previous 0
foreach column $columns {
    set half [expr {[u [lindex $size([lindex $column 2]) 2]] / 2 + 58}]
    if {$previous > 0} {incr x [expr {$previous + $half + $diff_space}]}
    lappend centres $x
    set previous $half
}
set cell_right [expr {$x + $previous + 100}]

# Place the devices from the kit's PCells
proc device {type name w l x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf 1 m 1 guard 0 viagate 0 {*}$args]
    snap internal
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
    snap internal
}

set pins {}
set bridges {}
foreach column $columns centre $centres {
    lassign $column nmos pmos kind side nets
    lassign $size($kind) wn wp l
    set contact [expr {[u $l] / 2 + 29}]
    set left [expr {$centre - $contact}]
    set right [expr {$centre + $contact}]
    if {$side eq "L"} {
        set gate_x $left
        set channel_x $right
        set channel_n [lindex $nets 1]
        set channel_p [lindex $nets 3]
    } else {
        set gate_x $right
        set channel_x $left
        set channel_n [lindex $nets 0]
        set channel_p [lindex $nets 2]
    }

    # Place the NMOS with its diffusion top on the row line and its gate contact above. The offsets are
    # the PCell's own: contacts 0.145 um beyond the gate, poly 0.13 um below the diffusion and 0.44 um
    # above it to the contact's top, and the cell centred on its bounding box.
    set height [expr {[u $wn] + 114}]
    device nfet $nmos $wn $l $centre [expr {$nmos_top + 88 - $height / 2}] topc 1 botc 0
    set nmos_bottom [expr {$nmos_top - [u $wn]}]

    # Place the PMOS with its diffusion bottom on the row line and no gate contact of its own
    set pmos_top [expr {$pmos_bottom + [u $wp]}]
    device pfet $pmos $wp $l $centre [expr {($pmos_bottom + $pmos_top) / 2}] topc 0 botc 0

    # Join the gates through the channel
    set half_l [expr {[u $l] / 2}]
    rect poly [expr {$centre - $half_l}] [expr {$nmos_top + 70}] [expr {$centre + $half_l}] $pmos_bottom

    # Bring the gate contact out to the gate side on li
    set y1 [expr {$landing_y - 17}]
    set y2 [expr {$landing_y + 17}]
    if {$side eq "L"} {
        rect locali [expr {$gate_x - 17}] $y1 [expr {$centre + 33}] $y2
    } else {
        rect locali [expr {$centre - 33}] $y1 [expr {$gate_x + 17}] $y2
    }
    rect mcon [expr {$gate_x - 17}] $y1 [expr {$gate_x + 17}] $y2
    rect metal1 [expr {$gate_x - 29}] [expr {$landing_y - 23}] [expr {$gate_x + 29}] [expr {$landing_y + 23}]
    lappend pins [lindex $nets 4] [list gate $gate_x]

    # Strap sources to the rails
    foreach net [lrange $nets 0 1] x [list $left $right] {
        if {$net eq "VSS"} {
            rect metal1 [expr {$x - 23}] 48 [expr {$x + 23}] [expr {$nmos_bottom + 20}]
        }
    }
    foreach net [lrange $nets 2 3] x [list $left $right] {
        if {$net eq "VDD"} {
            rect metal1 [expr {$x - 23}] [expr {$pmos_top - 20}] [expr {$x + 23}] [expr {$vdd_bottom + 20}]
        } elseif {[string match n_* $net]} {
            dict lappend bridges $net [list $x $wp]
        }
    }

    # Collect the drains that reach the channel, as one line when both rows share the net
    if {$channel_n eq $channel_p} {
        lappend pins $channel_n [list full $channel_x]
    } else {
        lappend pins $channel_n [list partial $channel_x]
    }
}

# Join the series PMOS pairs in the PMOS row
dict for {net ends} $bridges {
    lassign $ends a b
    set w [expr {min([u [lindex $a 1]], [u [lindex $b 1]])}]
    set y [expr {$pmos_bottom + $w / 2}]
    rect metal1 [expr {[lindex $a 0] - 23}] [expr {$y - 30}] [expr {[lindex $b 0] + 23}] [expr {$y + 30}]
}

# Put the output pins on metal3 at the top edge, around the middle
set middle [expr {$cell_right / 2}]
set port_x [dict create DIS [expr {$middle - 130}] SMP $middle PRE_B [expr {$middle + 130}]]

# Route every channel net, on a track or by a jog at the gate landings
set nets {}
foreach {net pin} $pins {dict lappend nets $net $pin}
dict for {net net_pins} $nets {
    if {[dict exists $track $net]} {
        set y [expr {$track_y0 + $track_pitch * [dict get $track $net]}]
        set xs {}
        foreach pin $net_pins {
            lassign $pin kind x
            switch $kind {
                gate    {rect metal1 [expr {$x - 26}] [expr {$landing_y - 23}] [expr {$x + 26}] [expr {$y + 32}]}
                partial {rect metal1 [expr {$x - 26}] [expr {$nmos_top - 40}] [expr {$x + 26}] [expr {$y + 32}]}
                full    {rect metal1 [expr {$x - 26}] [expr {$nmos_top - 40}] [expr {$x + 26}] [expr {$pmos_bottom + 40}]}
            }
            rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
            rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
            lappend xs $x
        }
        set x1 [expr {[lmin $xs] - 32}]
        set x2 [expr {[lmax $xs] + 32}]
        if {$net eq "CLK"} {set x1 0}
        if {[dict exists $port_x $net]} {
            set x [dict get $port_x $net]
            set x1 [expr {min($x1, $x - 37)}]
            set x2 [expr {max($x2, $x + 37)}]
            rect metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
            rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
            rect metal3 [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] $cell_top
        }
        rect metal2 $x1 [expr {$y - 26}] $x2 [expr {$y + 26}]
    } else {
        set xs {}
        foreach pin $net_pins {
            lassign $pin kind x
            if {$kind eq "full"} {
                rect metal1 [expr {$x - 26}] [expr {$nmos_top - 40}] [expr {$x + 26}] [expr {$pmos_bottom + 40}]
            }
            lappend xs $x
        }
        rect metal1 [expr {[lmin $xs] - 23}] [expr {$landing_y - 23}] \
            [expr {[lmax $xs] + 23}] [expr {$landing_y + 23}]
    }
}

# Tap the substrate under VSS and the well under VDD, all along both rails
foreach {diff cut y} [list psd psc 0 nsd nsc $vdd_bottom] {
    rect $diff 40 [expr {$y + 17}] [expr {$cell_right - 40}] [expr {$y + 79}]
    rect $cut 70 [expr {$y + 31}] [expr {$cell_right - 70}] [expr {$y + 65}]
    rect locali 50 [expr {$y + 31}] [expr {$cell_right - 50}] [expr {$y + 65}]
    rect mcon 90 [expr {$y + 31}] [expr {$cell_right - 90}] [expr {$y + 65}]
}
rect nwell 0 [expr {$pmos_bottom - 36}] $cell_right $cell_top
rect metal1 0 0 $cell_right $vss_top
rect metal1 0 $vdd_bottom $cell_right [expr {$vdd_bottom + 96}]

# Label the ports in the schematic's order
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
set clk_y [expr {$track_y0 + $track_pitch * [dict get $track CLK]}]
pin VDD metal1 0 $vdd_bottom 200 [expr {$vdd_bottom + 96}]
pin VSS metal1 0 0 200 $vss_top
pin CLK metal2 0 [expr {$clk_y - 26}] 52 [expr {$clk_y + 26}]
foreach name {PRE_B SMP DIS} {
    set x [dict get $port_x $name]
    pin $name metal3 [expr {$x - 34}] [expr {$cell_top - 68}] [expr {$x + 34}] $cell_top
}

# Write the cell and its devices
file mkdir build/layout
cd build/layout
writeall force
quit -noprompt
