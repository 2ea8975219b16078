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
