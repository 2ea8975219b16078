# Bias start-up settling

source [file join [file dirname [info script]] figures.tcl]

# Return the settling error in percent of the final current
proc settle_error_pct {inputs} {
    set checked [require_inputs $inputs {i_settle_ua i_final_ua i_design_ua} startup]
    dict with checked {}
    if {$i_design_ua <= 0} {
        error "startup: i_design_ua is $i_design_ua, it must be positive"
    }

    # Count a bias that never started as fully unsettled
    if {$i_final_ua < $i_design_ua / 2.0} {
        return 100.0
    }
    return [expr {100.0 * abs($i_settle_ua - $i_final_ua) / $i_final_ua}]
}
