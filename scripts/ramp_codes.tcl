# Ramp code check

# Count reversals and missing end codes of a rising ramp
proc ramp_code_errors {codes} {
    if {[llength $codes] == 0} {
        error "ramp codes: the list is empty"
    }
    set index 0
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "ramp codes: code_$index is not an integer 0..63 ($code)"
        }
        incr index
    }

    # Count falling steps
    set reversals 0
    for {set index 1} {$index < [llength $codes]} {incr index} {
        if {[lindex $codes $index] < [lindex $codes $index-1]} {
            incr reversals
        }
    }

    # Check both end codes
    set missing_ends 0
    foreach end {0 63} {
        if {[lsearch -integer -exact $codes $end] < 0} {
            incr missing_ends
        }
    }

    return [dict create \
        errors [expr {$reversals + $missing_ends}] \
        reversals $reversals \
        missing_ends $missing_ends]
}

# Count detector decisions that come later than the limit after their sampling edge
proc late_decisions {decisions limit_ns} {
    set limit_ns [require_number "decision limit" $limit_ns]
    if {[llength $decisions] == 0 || [llength $decisions] % 2} {
        error "decisions: expected name and time pairs, got [llength $decisions] words"
    }
    set late 0
    set never 0
    set latest {}
    set latest_name {}
    foreach {name value} $decisions {
        # A detector that never decided counts as late
        if {$value eq "failed"} {
            incr late
            incr never
            continue
        }
        set time [require_number "decision $name" $value]
        if {$time < 0} {
            error "decision $name comes before its sampling edge ($value ns)"
        }
        if {$time > $limit_ns} {
            incr late
        }
        if {$latest eq "" || $time > $latest} {
            set latest $time
            set latest_name $name
        }
    }
    if {$latest eq ""} {
        error "decisions: no detector decided"
    }
    return [dict create late $late never $never latest_ns $latest latest $latest_name]
}

# Zero-input code of a ramp: a least-squares line through the samples whose
# codes are off both ends, read at 0 mV. Half a code is added back, because a
# code is the floor of the input's position on the code scale.
proc ramp_zero_code {codes inputs_mv} {
    if {[llength $codes] != [llength $inputs_mv]} {
        error "ramp zero code: [llength $codes] codes for [llength $inputs_mv] inputs"
    }
    set xs {}
    set ys {}
    foreach code $codes input $inputs_mv {
        set input [require_number "ramp input" $input]
        if {![string is integer -strict $code]} {
            error "ramp zero code: code $code is not an integer"
        }
        if {$code > 0 && $code < 63} {
            lappend xs $input
            lappend ys $code
        }
    }
    set count [llength $xs]
    if {$count < 3} {
        error "ramp zero code: only $count samples lie between codes 0 and 63"
    }

    # Fit code against input
    set line [line_fit $xs $ys]
    if {![llength $line]} {
        error "ramp zero code: every sample between the ends is at one input"
    }
    lassign $line slope intercept
    if {$slope <= 0} {
        error "ramp zero code: codes fall with input (slope $slope codes/mV)"
    }
    return [dict create \
        zero_code [expr {$intercept + 0.5}] \
        codes_per_mv $slope]
}
