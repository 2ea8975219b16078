# Post script tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]

# Run a post on a case log and return its exit code and figures
proc post_figures {name log} {
    lassign [run_post $name [file join $::cases $log]] code output
    list $code [printed_figures $output]
}

# Run a post expected to fail and return its exit code, figure count and message
proc post_failure {name log} {
    lassign [run_post $name [file join $::cases $log]] code output message
    list $code [llength [printed_figures $output]] $message
}


# Write a convert log from a case of codes and decision times for all 16 samples and 63 detectors
proc convert_log {case {changes {}}} {
    set channel [open [file join $::cases $case]]
    set text [read $channel]
    close $channel
    for {set sample 0} {$sample < 16} {incr sample} {
        for {set detector 0} {$detector < 63} {incr detector} {
            set name decide_[expr {$sample * 100 + $detector}]
            set value [format %.4f [expr {10.0 + 0.1 * $detector + 0.01 * $sample}]]
            if {[dict exists $changes $name]} {
                set value [dict get $changes $name]
            }
            if {$value ne "absent"} {
                append text "$name = $value\n"
            }
        }
    }
    return [makeFile $text convert_[incr ::convert_logs].log]
}
set convert_logs 0

# Run convert_post on a written log and return its exit code and figures, or its message
proc convert_run {case {changes {}}} {
    lassign [run_post convert_post [convert_log $case $changes]] code output message
    if {$code} {
        return [list $code $message]
    }
    list $code [printed_figures $output]
}

test posts-1.1 {vtc_post on 17 points} -body {
    post_figures vtc_post vtc_good.log
} -match near -result {0 {inl_pct 0.1875 gain_ps_per_mv 10 range_ps 3200}}

test posts-1.2 {vtc_post fails on a failed measure with a stale value} -body {
    post_failure vtc_post vtc_failed.log
} -result {1 0 {vtc_post: measure dt_7 failed}}

test posts-1.3 {vtc_post fails on a missing point} -body {
    post_failure vtc_post vtc_short.log
} -result {1 0 {vtc_post: figure vin_16 is missing}}

test posts-1.4 {vtc_post fails on a garbled number} -body {
    post_failure vtc_post vtc_garbled.log
} -result {1 0 {vtc_post: figure dt_4 is not a number (-7.88.00e+02)}}

test posts-2.1 {offset_post} -body {
    post_figures offset_post offset_good.log
} -match near -result {0 {offset_mv -2.5 gain_ps_per_mv 9.6}}

test posts-2.2 {offset_post fails on a failed measure} -body {
    post_failure offset_post offset_failed.log
} -result {1 0 {offset_post: measure dt_zero failed}}

test posts-3.1 {fullscale_post on a nominal part at 1.62 V} -body {
    post_figures fullscale_post fullscale_good.log
} -match near -result {0 {fs_mv 320 fs_norm_mv 355.556 step_ps 47.5 gain_ps_per_mv 9.5 zero_code 30.5 slow_cell_ps 142.5 fast_cell_ps 95}}

test posts-3.2 {DR-6: fullscale_post reads 280 although the codes saturate} -body {
    post_figures fullscale_post fullscale_280.log
} -match near -result {0 {fs_mv 280 fs_norm_mv 280 step_ps 43.75 gain_ps_per_mv 10 zero_code 32 slow_cell_ps 150 fast_cell_ps 106.25}}

test posts-3.3 {fullscale_post fails on a failed tap measure} -body {
    post_failure fullscale_post fullscale_failed.log
} -result {1 0 {fullscale_post: measure tf_62 failed}}

test posts-4.1 {convert_post on a clean ramp with timely decisions} -body {
    lassign [run_post convert_post [convert_log convert_good.log]] code output
    list $code [lsearch -inline [split $output \n] "ramp codes:*"] [lsearch -inline [split $output \n] "latest decision:*"] [printed_figures $output]
} -match near -result {0 {ramp codes: 0 0 1 7 12 18 23 29 34 40 45 51 56 62 63 63} {latest decision: decide_1562} {errors 0 reversals 0 missing_ends 0 late_decisions 0 t_last_ns 16.35 power_mw 0.912 zero_code 32}}

test posts-4.2 {convert_post counts a reversal and a missing 63} -body {
    convert_run convert_reversal.log
} -match near -result {0 {errors 2 reversals 1 missing_ends 1 late_decisions 0 t_last_ns 16.35 power_mw 0.912 zero_code 30.8615}}

test posts-4.10 {convert_post fails without power} -body {
    set log [convert_log convert_good.log]
    set text [string map {"power_mw            =  9.120000e-01\n" ""} [viewFile $log]]
    lassign [run_post convert_post [makeFile $text convert_nopower.log]] code output message
    list $code $message
} -result {1 {convert_post: figure power_mw is missing}}

test posts-4.3 {convert_post fails on a failed code} -body {
    convert_run convert_failed.log
} -result {1 {convert_post: measure code_9 failed}}

test posts-4.4 {convert_post fails on a fractional code} -body {
    convert_run convert_fraction.log
} -result {1 {convert_post: code_12 is not a whole code (56.5)}}

test posts-4.5 {a decision 34 ns after the sampling edge is an error although the codes are right} -body {
    convert_run convert_good.log {decide_1562 34.0}
} -match near -result {0 {errors 1 reversals 0 missing_ends 0 late_decisions 1 t_last_ns 34.0 power_mw 0.912 zero_code 32}}

test posts-4.6 {an early sample's late decision counts too} -body {
    convert_run convert_good.log {decide_3 30.5}
} -match near -result {0 {errors 1 reversals 0 missing_ends 0 late_decisions 1 t_last_ns 30.5 power_mw 0.912 zero_code 32}}

test posts-4.7 {a detector that never decided counts as late} -body {
    convert_run convert_good.log {decide_731 failed}
} -match near -result {0 {errors 1 reversals 0 missing_ends 0 late_decisions 1 t_last_ns 16.35 power_mw 0.912 zero_code 32}}

test posts-4.8 {convert_post fails on a missing decision} -body {
    convert_run convert_good.log {decide_1062 absent}
} -result {1 {convert_post: figure decide_1062 is missing}}

test posts-4.9 {convert_post fails on a garbled decision} -body {
    convert_run convert_good.log {decide_1062 1.2.3}
} -result {1 {convert_post: decision decide_1062 is not a number (1.2.3)}}

test posts-5.1 {startup_post} -body {
    post_figures startup_post startup_good.log
} -match near -result {0 {settle_error_pct 0.898204}}

test posts-5.2 {startup_post reads 100 for a dead bias} -body {
    post_figures startup_post startup_dead.log
} -match near -result {0 {settle_error_pct 100}}

test posts-5.3 {startup_post fails on a failed measure} -body {
    post_failure startup_post startup_failed.log
} -result {1 0 {startup_post: measure i_settle_ua failed}}

test posts-6.1 {a post reads run.log in SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $cases run_folder]
} -body {
    lassign [run_post startup_post] code output
    list $code [printed_figures $output]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -match near -result {0 {settle_error_pct 0.898204}}

test posts-6.2 {a post with no log and no SIGNOFF_DIR fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    lassign [run_post vtc_post] code output message
    list $code $message
} -cleanup {
    array set env $saved
} -result {1 {vtc_post: no log given and SIGNOFF_DIR is not set}}

test posts-6.3 {a missing log fails} -body {
    lassign [post_failure offset_post no_such.log] code count message
    list $code $count [string match "offset_post: log */tests/cases/no_such.log does not exist" $message]
} -result {1 0 1}

test posts-6.4 {an empty SIGNOFF_DIR run folder fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $cases
} -body {
    lassign [run_post fullscale_post] code output message
    list $code [string match "fullscale_post: log */tests/cases/run.log does not exist" $message]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -result {1 1}

test posts-6.5 {progress lines are never figures} -body {
    set lines {}
    foreach post {vtc_post offset_post fullscale_post convert_post startup_post} log [list \
            [file join $cases vtc_good.log] [file join $cases offset_good.log] [file join $cases fullscale_good.log] \
            [convert_log convert_good.log] [file join $cases startup_good.log]] {
        lassign [run_post $post $log] code output
        foreach line [split $output \n] {
            if {[string match "*_post: *" $line] && [dict size [parse_figures $line]] > 0} {
                lappend lines $line
            }
        }
    }
    set lines
} -result {}

cleanupTests
