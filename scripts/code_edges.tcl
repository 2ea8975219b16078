# Static transfer from block runs

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] fullscale.tcl]

# Encode T[62:0] (list index k is T[k]) as the mux-tree encoder does
proc thermometer_code {bits} {
    set index 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set weight [expr {1 << $bit}]
        if {[lindex $bits [expr {$index + $weight - 1}]]} {
            incr index $weight
        }
    }
    return $index
}

# Map an edge spacing (ps) to input (mV) through the VTC curve
proc vtc_inverse {vin dt spacing} {
    set last_segment [expr {[llength $vin] - 2}]
    set segment 0
    while {$segment < $last_segment && $spacing > [lindex $dt $segment+1]} {
        incr segment
    }

    # Extrapolate the end segments past the curve
    set x0 [lindex $vin $segment]
    set x1 [lindex $vin $segment+1]
    set y0 [lindex $dt $segment]
    set y1 [lindex $dt $segment+1]
    return [expr {$x0 + ($spacing - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

# Check a list of finite numbers of an expected length
proc require_number_list {name values count} {
    if {$count ne "" && [llength $values] != $count} {
        error "code_edges: $name has [llength $values] values, expected $count"
    }
    set numbers {}
    set index 0
    foreach value $values {
        lappend numbers [require_number "code_edges: ${name}_$index" $value]
        incr index
    }
    return $numbers
}

# Sweep the detector thresholds and return code edges, DNL and INL
proc code_edges {vin dt start_delays stop_delays offsets} {
    if {[llength $vin] != [llength $dt]} {
        error "code_edges: VTC vin has [llength $vin] points but dt has [llength $dt]"
    }
    if {[llength $vin] < 2} {
        error "code_edges: VTC curve needs at least 2 points, got [llength $vin]"
    }
    set vin [require_number_list vin $vin ""]
    set dt [require_number_list dt $dt ""]
    set start_delays [require_number_list start_delay $start_delays 63]
    set stop_delays [require_number_list stop_delay $stop_delays 63]
    set offsets [require_number_list offset $offsets 63]

    # Check that the VTC curve rises
    for {set index 1} {$index < [llength $vin]} {incr index} {
        if {[lindex $vin $index] <= [lindex $vin $index-1]
                || [lindex $dt $index] <= [lindex $dt $index-1]} {
            error "code_edges: VTC curve is not strictly increasing at point $index\
                (vin [lindex $vin $index-1] to [lindex $vin $index] mV,\
                dt [lindex $dt $index-1] to [lindex $dt $index] ps)"
        }
    }

    # Place each detector threshold on the input edge spacing
    set thresholds {}
    foreach start $start_delays stop $stop_delays offset $offsets {
        lappend thresholds [expr {$start - $stop + $offset}]
    }
    set levels [lsort -real -unique $thresholds]
    set count [llength $levels]

    # Evaluate the code below, between and above the thresholds
    set probes [list [expr {[lindex $levels 0] - 1.0}]]
    for {set index 1} {$index < $count} {incr index} {
        lappend probes [expr {([lindex $levels $index-1] + [lindex $levels $index]) / 2.0}]
    }
    lappend probes [expr {[lindex $levels end] + 1.0}]
    set codes {}
    foreach spacing $probes {
        set bits {}
        foreach threshold $thresholds {
            lappend bits [expr {$spacing > $threshold}]
        }
        lappend codes [thermometer_code $bits]
    }

    # Collect the code changes as input voltages
    set volts {}
    foreach level $levels {
        lappend volts [vtc_inverse $vin $dt $level]
    }
    set edges {}
    set transitions {}
    set changes {}
    for {set index 0} {$index < $count} {incr index} {
        set below [lindex $codes $index]
        set above [lindex $codes $index+1]
        if {$below != $above} {
            lappend edges [lindex $volts $index]
            lappend transitions [list [lindex $volts $index] $below $above]
            lappend changes $index
        }
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    if {$last <= $first} {
        error "code_edges: every code change falls at one input ($first mV)"
    }

    # Add up each code's width between the first and last change
    set widths [lrepeat 64 0.0]
    for {set index [expr {[lindex $changes 0] + 1}]} {$index <= [lindex $changes end]} {incr index} {
        set code [lindex $codes $index]
        set span [expr {[lindex $volts $index] - [lindex $volts $index-1]}]
        lset widths $code [expr {[lindex $widths $code] + $span}]
    }
    set missing {}
    for {set code 0} {$code < 64} {incr code} {
        if {$code ni $codes} {
            lappend missing $code
        }
    }

    # Compare widths with the end-point LSB
    set lsb [expr {($last - $first) / 62.0}]
    set dnl {}
    set worst_dnl 0.0
    foreach width [lrange $widths 1 62] {
        set value [expr {$width / $lsb - 1.0}]
        lappend dnl $value
        set worst_dnl [expr {max($worst_dnl, abs($value))}]
    }

    # Build the transition levels from the code widths, so that INL stays defined
    # when a code is missing or the tree encoder makes a code appear twice. For a
    # monotonic transfer these levels are exactly the edges.
    set inl {}
    set worst_inl 0.0
    set level $first
    for {set code 1} {$code <= 63} {incr code} {
        set value [expr {($level - $first) / $lsb - ($code - 1)}]
        lappend inl $value
        set worst_inl [expr {max($worst_inl, abs($value))}]
        if {$code < 63} {
            set level [expr {$level + [lindex $widths $code]}]
        }
    }

    return [dict create \
        edges $edges \
        transitions $transitions \
        widths [lrange $widths 1 62] \
        lsb_mv $lsb \
        dnl $dnl \
        dnl_lsb $worst_dnl \
        inl $inl \
        inl_lsb $worst_inl \
        missing_codes [llength $missing] \
        missing_code_list $missing \
        fs_mv [expr {64.0 * $lsb}]]
}

# Read the VTC curve, line delays and detector offsets from their block runs and
# return the code edges with those inputs beside them
proc block_edges {curve steps detectors} {
    set inputs [dict create \
        vin [figure_list $curve vin 17] \
        dt [figure_list $curve dt 17] \
        start_delays [figure_list $steps ts 63] \
        stop_delays [figure_list $steps tf 63] \
        offsets [figure_list $detectors off 63]]
    set result [code_edges {*}[dict values $inputs]]
    foreach name {slow_cell_ps fast_cell_ps step_ps} {
        dict set result $name [figure $steps $name]
    }
    return [dict merge $result $inputs]
}

# Simulate the three blocks of the static transfer and return their code edges,
# with the VTC and line figures under curve and steps (needs spice_run.tcl)
proc linearity_blocks {tag} {
    set curve [run_block $tag vtc]
    set steps [run_steps $tag $curve]
    set detectors [run_block $tag detector_offsets]
    set result [block_edges $curve $steps $detectors]
    dict set result curve $curve
    dict set result steps $steps
    return $result
}
