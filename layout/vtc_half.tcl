# vtc_half layout

# Device sizes (total W, L, fingers)
set switch_sizes {MSW {3 0.15 1} MBOT {2 0.15 1} MPRE {1 0.15 1} MDIS {4 0.15 1} MDUMP {1 0.15 1}}
set logic_sizes {MNDIS {0.42 0.15 1} MPDIS {0.84 0.15 1} MNB1 {1 0.5 1} MPB1 {2 0.5 1} MNB2 {1 0.15 1} MPB2 {2 0.15 1}}
set trip_sizes {MNTRIP {1 2 1} MPTRIP {14 0.65 2}}
set source_sizes {MCAS {4 2 2} MSRC {32 2 16}}
set resistor_size {1 51.5}
set cap_unit 3

set sizes [dict merge $switch_sizes $logic_sizes $trip_sizes $source_sizes]

# Work in internal units of 0.005 um. Each gencell call resets the snap, so
# make_cell sets it again.
drc off
snap internal
load vtc_half -force
snap internal

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Draw vias with their metal pads, centred on x y
proc via1 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# Strap a vertical li bar to metal1 with a column of mcon
proc strap {x y1 y2} {
    rect mcon [expr {$x - 17}] $y1 [expr {$x + 17}] $y2
    rect metal1 [expr {$x - 23}] [expr {$y1 - 12}] [expr {$x + 23}] [expr {$y2 + 12}]
}

# Make a PCell once and return its cell name and fixed box
proc make_cell {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device scratch {*}$args
    snap internal
    select cell scratch
    set cell [instance list celldef]
    delete
    return [list $cell [cellname property $cell FIXED_BBOX]]
}

# Return the full box of a cell placed at the origin
proc probe {cell} {
    set name [getcell $cell child 0 0 parent 0 0]
    select cell $name
    set area [select bbox]
    delete
    return $area
}

# Place a cell with its origin at x y
proc put {cell x y {orient 0}} {
    if {$orient == 0} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

# Make a MOS PCell, whose w is the width of one finger
proc mos_cell {kind w l nf} {
    return [make_cell sky130_fd_pr__$kind w [expr {double($w) / $nf}] l $l nf $nf \
        guard 1 topc 1 botc 0 full_metal 1]
}

# Return the finger geometry of a MOS PCell with its gate contacts on top only.
# The offsets were measured on the PCell's output for nfet and pfet.
proc mos_geometry {kind w l nf} {
    set finger [um [expr {double($w) / $nf}]]
    set length [um $l]
    set offset [expr {[string match nfet* $kind] ? -31 : -36}]
    set gap [expr {[string match nfet* $kind] ? 32 : 41}]
    set pitch [expr {$length + 58}]
    set half_pad [expr {max(29, $length / 2 - 4)}]
    dict create pitch $pitch bottom [expr {$offset - $finger / 2}] top [expr {$offset + $finger / 2}] \
        pad_bottom [expr {$offset + $finger / 2 + $gap}] half_pad $half_pad
}

# Floorplan constants
set track_pitch 120
set joiner_x {VSS 200 VDD 400 OUTB 600 DISB 1000 BOT 1400}
set port_x 100
set row_x 1700

# Rows of small devices: source and drain tracks below the row, gate tracks
# above it, then name, kind, stripe nets from left to right and gate net.
# VSS stays the second track of the first row, level with the resistor heads.
# The first row holds the trip and output stages with MPRE, which share TOP
# and the buffer nets. The second holds the switches, with MCAS at its right
# end, nearest the discharge source.
# TOP takes the channel edges and meets no TRIP track over the same span, so
# that the Miller coupling across the trip inverter stays small. The second
# row has no TOP track, and MDIS drops through to the one below.
set rows {
    {
        {OUT VSS VDD OUTB TRIP TOP}
        {PRE_B TRIP OUTB TOP}
        {
            MPB2   pfet_01v8     {VDD OUT}     OUTB
            MNB2   nfet_01v8     {VSS OUT}     OUTB
            MPB1   pfet_01v8     {VDD OUTB}    TRIP
            MNB1   nfet_01v8     {VSS OUTB}    TRIP
            MPTRIP pfet_01v8_lvt {VDD TRIP VDD} TOP
            MNTRIP nfet_01v8     {VSS TRIP}    TOP
            MPRE   pfet_01v8     {VDD TOP}     PRE_B
        }
    }
    {
        {VIN VSS SRC BOT VDD CAS DISB}
        {SMP DIS DISB VCN}
        {
            MSW    nfet_01v8     {VIN BOT}     SMP
            MBOT   nfet_01v8     {BOT VSS}     DIS
            MNDIS  nfet_01v8     {VSS DISB}    DIS
            MPDIS  pfet_01v8     {VDD DISB}    DIS
            MDUMP  nfet_01v8     {VDD CAS}     DISB
            MDIS   nfet_01v8     {TOP CAS}     DIS
            MCAS   nfet_01v8     {SRC CAS SRC} VCN
        }
    }
}

# Place each row with every device's lowest layer on one line
set tracks {}
set placed {}
set outlines {}
set row_end 0
set y 300
set row_index 0
foreach row $rows {
    lassign $row lower_nets upper_nets devices
    foreach net $lower_nets {
        dict set tracks [list $row_index lower $net] $y
        incr y $track_pitch
    }
    set row_bottom [expr {$y - $track_pitch + 200}]
    set cursor $row_x
    set row_top 0
    foreach {name kind nets gate} $devices {
        lassign [dict get $sizes $name] w l nf
        lassign [mos_cell $kind $w $l $nf] cell fixed
        set area [probe $cell]
        set cx [expr {$cursor - [lindex $area 0]}]
        set cy [expr {$row_bottom - [lindex $area 1]}]
        put $cell $cx $cy
        set cursor [expr {$cx + [lindex $area 2] + 200}]
        set geometry [mos_geometry $kind $w $l $nf]
        set row_top [expr {max($row_top, $cy + [lindex $area 3])}]
        lappend placed [list $row_index $kind $nets $gate $nf $cx $cy $fixed $geometry]
        dict set outlines $name [list [expr {$cx + [lindex $fixed 0]}] [expr {$cx + [lindex $fixed 2]}]]
    }
    set row_end [expr {max($row_end, $cursor)}]
    set y [expr {$row_top + 200}]
    foreach net $upper_nets {
        dict set tracks [list $row_index upper $net] $y
        incr y $track_pitch
    }
    set upper_top [expr {$y - $track_pitch}]
    incr y 200
    incr row_index
}

proc track {row channel net} {
    return [dict get $::tracks [list $row $channel $net]]
}

# Grow a track's extent as connections are made
proc reach {key x} {
    if {[dict exists $::extents $key]} {
        lassign [dict get $::extents $key] low high
        dict set ::extents $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::extents $key [list $x $x]
    }
}
set extents {}

# Connect every device to its tracks and its guard ring to its rail
foreach device $placed {
    lassign $device row kind nets gate nf cx cy fixed geometry
    set pitch [dict get $geometry pitch]
    set rail [expr {[string match nfet* $kind] ? "VSS" : "VDD"}]

    # Drop each stripe to its track, or to the gate track of the row below
    for {set index 0} {$index <= $nf} {incr index} {
        set net [lindex $nets $index]
        set x [expr {$cx + int(($index - $nf / 2.0) * $pitch)}]
        set key [list $row lower $net]
        if {![dict exists $tracks $key]} {
            set key [list [expr {$row - 1}] upper $net]
        }
        set y [dict get $tracks $key]
        rect metal1 [expr {$x - 23}] [expr {$y - 32}] [expr {$x + 23}] [expr {$cy + [dict get $geometry top]}]
        via1 $x $y
        reach $key $x
    }

    # Join the gate contacts and raise them to their track
    set first [expr {$cx + int((-($nf - 1) / 2.0) * $pitch)}]
    set last [expr {$cx + int((($nf - 1) / 2.0) * $pitch)}]
    set half_pad [dict get $geometry half_pad]
    set pad_bottom [expr {$cy + [dict get $geometry pad_bottom]}]
    rect metal1 [expr {$first - $half_pad}] $pad_bottom [expr {$last + $half_pad}] [expr {$pad_bottom + 46}]
    set y [track $row upper $gate]
    rect metal1 [expr {$cx - 23}] $pad_bottom [expr {$cx + 23}] [expr {$y + 32}]
    via1 $cx $y
    reach [list $row upper $gate] $cx

    # Strap both sides of the guard ring down to the rail
    lassign $fixed fx0 fy0 fx1 fy1
    foreach side [list $fx0 $fx1] {
        set x [expr {$cx + $side}]
        strap $x [expr {$cy + $fy0 + 100}] [expr {$cy + $fy1 - 100}]
        set y [track $row lower $rail]
        rect metal1 [expr {$x - 23}] [expr {$y - 32}] [expr {$x + 23}] [expr {$cy + $fy0 + 100}]
        via1 $x $y
        reach [list $row lower $rail] $x
    }
}

# Join the two TRIP tracks in the gap between MNB1 and MPTRIP, which keeps
# TRIP short and off the joiner columns
set trip_x [expr {([lindex [dict get $outlines MNB1] 1] + [lindex [dict get $outlines MPTRIP] 0]) / 2}]
set trip_low [track 0 lower TRIP]
set trip_high [track 0 upper TRIP]
rect metal1 [expr {$trip_x - 23}] [expr {$trip_low - 32}] [expr {$trip_x + 23}] [expr {$trip_high + 32}]
via1 $trip_x $trip_low
via1 $trip_x $trip_high
reach [list 0 lower TRIP] $trip_x
reach [list 0 upper TRIP] $trip_x

# Capacitor array of ten units in a symmetric block of two rows of five,
# ringed by dummy units with both plates on VSS. Each row of active units
# forms one bottom-plate strip, and the rows meet only at the left end, so
# that no bottom-plate metal3 lies under the top-plate wiring. The ring stands
# 1.2 um off the active metal3, so that every mimcap clears the other net's
# metal3 by the 1.34 um of capm.11. The array's right end lies over the
# resistors, which use no metal above metal2.
set cap_size [um $cap_unit]
set half [expr {$cap_size / 2}]
set columns 5
set unit_pitch_x [expr {$cap_size + 360}]

# Leave 2.4 um between the rows, so that the top-plate bar runs 1 um clear of
# both bottom-plate strips
set unit_pitch_y [expr {$cap_size + 560}]
set array_span [expr {($columns - 1) * $unit_pitch_x}]
set array_x 3200
set array_y [expr {$upper_top + 1500}]

# The unit PCell's metal3 reaches 0.93 um past the mimcap on the contact side
set m3_half_x [expr {$half + 186}]
set m3_half_y [expr {$half + 40}]
set ring_gap 240
set ring_x [expr {2 * $m3_half_x + $ring_gap}]
set ring_y [expr {2 * $m3_half_y + $ring_gap}]

# Cut the top-plate contact down to a 0.35 um square at the unit's upper
# edge, 0.73 um left of its origin. Extraction counts metal4 over the bottom
# plate as wiring even inside the mimcap, so the full contact added about
# 1.3 fF a unit to C_S. Units above the bar are flipped to face it.
set plate_x -146
set plate_y 225
set plate_half 35
lassign [make_cell sky130_fd_pr__cap_mim_m3_1 w $cap_unit l $cap_unit ccov 13] unit_cell unit_fixed
load $unit_cell
snap internal
box values [expr {$plate_x - 34}] -260 [expr {$plate_x + 34}] [expr {$plate_y - 35}]
erase mimcc
paint mimcap
box values [expr {$plate_x - 35}] -261 [expr {$plate_x + 35}] [expr {$plate_y - 35}]
erase metal4
load vtc_half
snap internal

set active {}
for {set column 0} {$column < $columns} {incr column} {
    for {set line 0} {$line < 2} {incr line} {
        lappend active [list [expr {$array_x + $unit_pitch_x * $column}] [expr {$array_y + $unit_pitch_y * $line}]]
    }
}
set left [expr {$array_x - $ring_x}]
set right [expr {$array_x + $array_span + $ring_x}]
set bar_y [expr {$array_y + $unit_pitch_y / 2}]
set bottom [expr {$array_y - $ring_y}]
set top [expr {$array_y + $unit_pitch_y + $ring_y}]
set dummies {}
set ring_columns [list $left $right]
for {set column 0} {$column < $columns} {incr column} {
    lappend ring_columns [expr {$array_x + $unit_pitch_x * $column}]
}
foreach x $ring_columns {
    lappend dummies [list $x $bottom] [list $x $top]
}
foreach y [list $array_y [expr {$array_y + $unit_pitch_y}]] {
    lappend dummies [list $left $y] [list $right $y]
}

proc facing {y} {
    return [expr {$y < $::bar_y ? 1 : -1}]
}
foreach unit [concat $active $dummies] {
    lassign $unit x y
    put $unit_cell $x $y [expr {[facing $y] > 0 ? 0 : "v"}]
}

# Join the two bottom-plate strips at the left end only
set sheet_x1 [expr {$array_x - $m3_half_x}]
rect metal3 $sheet_x1 $array_y [expr {$sheet_x1 + 160}] [expr {$array_y + $unit_pitch_y}]

# Join the dummy bottom plates into one ring. The lower side leaves a slot
# right of the last column, where the top plates leave the array.
set exit_x [expr {$array_x + $array_span + $ring_x / 2}]
set ring_x1 [expr {$left - $m3_half_x}]
set ring_x2 [expr {$right + $m3_half_x}]
set ring_y1 [expr {$bottom - $m3_half_y}]
set ring_y2 [expr {$top + $m3_half_y}]
rect metal3 $ring_x1 $ring_y1 [expr {$exit_x - $ring_gap / 2}] [expr {$bottom + $m3_half_y}]
rect metal3 [expr {$exit_x + $ring_gap / 2}] $ring_y1 $ring_x2 [expr {$bottom + $m3_half_y}]
rect metal3 $ring_x1 [expr {$top - $m3_half_y}] $ring_x2 $ring_y2
rect metal3 $ring_x1 $ring_y1 [expr {$left + $m3_half_x}] $ring_y2
rect metal3 [expr {$right - $m3_half_x}] $ring_y1 $ring_x2 $ring_y2

# Tie each dummy top plate to its own bottom-plate contact
foreach unit $dummies {
    lassign $unit x y
    set contact_y [expr {$y + [facing $y] * $plate_y}]
    rect metal4 [expr {$x + $plate_x - $plate_half}] [expr {$contact_y - $plate_half}] [expr {$x + $half + 100}] [expr {$contact_y + $plate_half}]
}

# Join the top plates with a narrow metal4 bar between the rows, over bare
# field, and a stub from each plate's contact
rect metal4 [expr {$array_x + $plate_x - 40}] [expr {$bar_y - 40}] [expr {$exit_x + 40}] [expr {$bar_y + 40}]
foreach unit $active {
    lassign $unit x y
    set stub_x [expr {$x + $plate_x}]
    set contact_y [expr {$y + [facing $y] * $plate_y}]
    rect metal4 [expr {$stub_x - $plate_half}] [expr {min($contact_y, $bar_y)}] [expr {$stub_x + $plate_half}] [expr {max($contact_y, $bar_y)}]
}

# Take the top plates out through the ring's slot and down on metal4 right of
# the rows, away from TRIP and the rails, to the TOP tracks
set top_x [expr {$row_end + 40}]
set jog_y [expr {($upper_top + $ring_y1) / 2}]
rect metal4 [expr {$exit_x - 40}] [expr {$jog_y - 40}] [expr {$exit_x + 40}] $bar_y
rect metal4 [expr {$top_x - 40}] [expr {$jog_y - 40}] [expr {$exit_x + 40}] [expr {$jog_y + 40}]
set top_keys {{0 lower TOP} {0 upper TOP}}
set top_low [dict get $tracks [lindex $top_keys 0]]
rect metal4 [expr {$top_x - 40}] [expr {$top_low - 40}] [expr {$top_x + 40}] $jog_y
foreach key $top_keys {
    set y [dict get $tracks $key]
    rect metal3 [expr {$top_x - 60}] [expr {$y - 60}] [expr {$top_x + 60}] [expr {$y + 60}]
    via3 $top_x $y
    via2 $top_x $y
    reach $key $top_x
}

# Take the bottom plates out on metal2 under the ring
set bot_x [dict get $joiner_x BOT]
via2 [expr {$sheet_x1 + 46}] $bar_y
rect metal2 [expr {$bot_x - 32}] [expr {$bar_y - 28}] [expr {$sheet_x1 + 46}] [expr {$bar_y + 28}]
via1 $bot_x $bar_y

# Tie the ring to VSS through a tab below its lower left corner
set vss_x [dict get $joiner_x VSS]
set tab_y [expr {$ring_y1 - 80}]
rect metal3 $ring_x1 [expr {$tab_y - 60}] [expr {$ring_x1 + 300}] $ring_y1
via2 [expr {$ring_x1 + 150}] $tab_y
rect metal2 [expr {$vss_x - 32}] [expr {$tab_y - 28}] [expr {$ring_x1 + 150}] [expr {$tab_y + 28}]
via1 $vss_x $tab_y

# Join each net's tracks with a metal1 column left of the rows
foreach {net x} $joiner_x {
    set stops {}
    foreach key [dict keys $tracks] {
        if {[lindex $key 2] eq $net} {
            lappend stops [dict get $tracks $key]
            reach $key $x
        }
    }
    switch $net {
        VSS {lappend stops $tab_y}
        BOT {lappend stops $bar_y}
    }
    set stops [lsort -integer $stops]
    rect metal1 [expr {$x - 28}] [expr {[lindex $stops 0] - 32}] [expr {$x + 28}] [expr {[lindex $stops end] + 32}]
    foreach y $stops {
        via1 $x $y
    }
}

# Degeneration resistors and the discharge source go along the right edge,
# the source outermost, so that the mirrored half's source lies beside it.
# Magic has no 1 um res_high_po PCell, so the 1p41 one is opened to 1 um.
lassign $resistor_size resistor_w resistor_l
proc sky130::sky130_fd_pr__res_high_po_1p41_defaults {} {
    return {w 1.000 l 2.00 m 1 nx 1 wmin 1.000 lmin 0.50 class resistor \
        rho 319.8 val 453.620 dummy 0 dw 0.0 term 194.82 \
        sterm 0.0 caplen 0 guard 1 glc 1 grc 1 gtc 1 gbc 1 \
        compatible {sky130_fd_pr__res_high_po_1p41} \
        snake 0 full_metal 1 wmax 1.000 n_guard 0 hv_guard 0 vias 1 \
        viagb 0 viagt 0 viagl 0 viagr 0}
}
lassign [make_cell sky130_fd_pr__res_high_po_1p41 w $resistor_w l $resistor_l] resistor_cell resistor_fixed
lassign $resistor_fixed rx0 ry0 rx1 ry1
set resistor_y [expr {150 - $ry0 + 17}]
set r2_x [expr {$row_end + 500}]
set r1_x [expr {$r2_x + 600}]
set source_x [expr {$r1_x + 800}]
set source_y $resistor_y

# Place both resistors, DEG at the top heads, and strap their guard rings
set vss_y [track 0 lower VSS]
set deg_y [expr {$resistor_y + $ry1 - 217}]
set strap_low [expr {$resistor_y + $ry0 + 700}]
set strap_high [expr {$resistor_y + $ry1 - 800}]
foreach x [list $r2_x $r1_x] {
    put $resistor_cell $x $resistor_y
    foreach side [list [expr {$x + $rx0}] [expr {$x + $rx1}]] {
        strap $side $strap_low $strap_high
        rect metal1 [expr {$side - 23}] [expr {$vss_y - 30}] [expr {$side + 23}] $strap_low
    }
}

# Turn the discharge source so that its fingers run down the edge
lassign [dict get $sizes MSRC] w l nf
set geometry [mos_geometry nfet_01v8 $w $l $nf]
set pitch [dict get $geometry pitch]
lassign [mos_cell nfet_01v8 $w $l $nf] source_cell source_fixed
put $source_cell $source_x $source_y 90
lassign $source_fixed sx0 sy0 sx1 sy1

# Add a dummy gate at each end of the finger row, sharing the guard ring.
# Its stripes and gate go to VSS, so LVS drops it as a shorted device.
lassign [mos_cell nfet_01v8 [expr {$w / $nf}] $l 1] dummy_cell dummy_fixed
set dummy_offset [expr {$sx1 - [lindex $dummy_fixed 0]}]
set dummy_geometry [mos_geometry nfet_01v8 [expr {$w / $nf}] $l 1]
foreach sign {1 -1} {
    set dy [expr {$source_y + $sign * $dummy_offset}]
    put $dummy_cell $source_x $dy 90
    foreach local [list [expr {-$pitch / 2}] [expr {$pitch / 2}]] {
        rect metal1 [expr {$source_x + $sy0 - 23}] [expr {$dy - $local - 23}] [expr {$source_x + [dict get $dummy_geometry bottom] + 20}] [expr {$dy - $local + 23}]
    }
    set pad [dict get $dummy_geometry pad_bottom]
    set half_pad [dict get $dummy_geometry half_pad]
    rect metal1 [expr {$source_x + $pad}] [expr {$dy - $half_pad}] [expr {$source_x + $sy1 + 23}] [expr {$dy + $half_pad}]
    set near [expr {$source_y + $sign * ($sx1 + 40)}]
    set far [expr {$source_y + $sign * ($dummy_offset + [lindex $dummy_fixed 2] - 40)}]
    strap [expr {$source_x + $sy0}] [expr {min($near, $far)}] [expr {max($near, $far)}]
}

# Strap the right guard bars and run them down to the resistor rail
set guard_top [expr {$source_y + $dummy_offset + [lindex $dummy_fixed 2] - 40}]
strap [expr {$source_x + $sy1}] [expr {$source_y - $dummy_offset - [lindex $dummy_fixed 2] + 40}] $guard_top
rect metal1 [expr {$source_x + $sy1 - 23}] [expr {$vss_y - 30}] [expr {$source_x + $sy1 + 23}] $guard_top
rect metal1 [expr {$r2_x - 90}] [expr {$vss_y - 30}] [expr {$source_x + $sy1 + 23}] [expr {$vss_y + 30}]
via1 [expr {$r2_x - 60}] $vss_y
reach [list 0 lower VSS] [expr {$r2_x - 60}]

# Comb the even stripes (DEG) to a bar on the left and lift the odd ones (SRC) to metal2
set deg_x [expr {$source_x - 470}]
set span [expr {$nf / 2 * $pitch}]
for {set index 0} {$index <= $nf} {incr index} {
    set y [expr {$source_y - ($index - $nf / 2) * $pitch}]
    if {$index % 2 == 0} {
        rect metal1 $deg_x [expr {$y - 23}] [expr {$source_x + [dict get $geometry bottom] + 20}] [expr {$y + 23}]
    } else {
        rect metal1 [expr {$source_x - 63}] [expr {$y - 32}] [expr {$source_x + 1}] [expr {$y + 32}]
        via1 [expr {$source_x - 31}] $y
    }
}
rect metal1 [expr {$deg_x - 30}] [expr {$source_y - $span - 23}] [expr {$deg_x + 30}] [expr {$deg_y + 50}]
rect metal1 [expr {$r2_x - 90}] [expr {$deg_y - 50}] [expr {$deg_x + 30}] [expr {$deg_y + 50}]

# Run SRC down to its track
set y [track 1 lower SRC]
rect metal2 [expr {$source_x - 71}] [expr {min($y, $source_y - $span) - 32}] [expr {$source_x + 9}] [expr {$source_y + $span + 32}]
reach [list 1 lower SRC] [expr {$source_x - 31}]

# Join the gate contacts and take VBN out to the edge on metal2 between two stripes
set pad [dict get $geometry pad_bottom]
set gate_span [expr {($nf - 1) / 2.0 * $pitch + [dict get $geometry half_pad]}]
rect metal1 [expr {$source_x + $pad}] [expr {$source_y - int($gate_span)}] [expr {$source_x + $pad + 46}] [expr {$source_y + int($gate_span)}]
set vbn_y [expr {$source_y - $pitch / 2}]
via1 [expr {$source_x + $pad + 23}] $vbn_y
set edge [expr {$source_x + $sy1 + 200}]
rect metal2 [expr {$source_x + $pad}] [expr {$vbn_y - 40}] $edge [expr {$vbn_y + 40}]

# Draw the tracks, the port ones out to the left edge
set port_nets {VDD VSS VIN PRE_B SMP DIS VBN VCN OUT}
foreach {key extent} $extents {
    lassign $extent low high
    set net [lindex $key 2]
    if {$net in $port_nets} {
        set low $port_x
    }
    set y [dict get $tracks $key]
    rect metal2 [expr {$low - 32}] [expr {$y - 28}] [expr {$high + 32}] [expr {$y + 28}]
}

# Label the ports in the schematic's order, each on its lowest track
proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
foreach net $port_nets {
    if {$net eq "VBN"} {
        port_label VBN metal2 [expr {$edge - 80}] [expr {$vbn_y - 28}] $edge [expr {$vbn_y + 28}]
        continue
    }
    set heights {}
    foreach key [dict keys $tracks] {
        if {[lindex $key 2] eq $net} {
            lappend heights [dict get $tracks $key]
        }
    }
    set y [lindex [lsort -integer $heights] 0]
    port_label $net metal2 [expr {$port_x - 32}] [expr {$y - 28}] [expr {$port_x + 48}] [expr {$y + 28}]
}

# Write the cell and its PCells
select top cell
file mkdir build/layout
cd build/layout
writeall force
quit -noprompt
