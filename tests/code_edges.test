# Code edge tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]

# Build ideal stage data: 50 ps steps with 32 steps of mid-scale delay
proc ideal_stages {} {
    set start {}
    set stop {}
    for {set k 0} {$k < 63} {incr k} {
        lappend start [expr {150.0 * ($k + 1)}]
        lappend stop [expr {1600.0 + 100.0 * ($k + 1)}]
    }
    return [list $start $stop [lrepeat 63 0.0]]
}

# Run code_edges on a 10 ps/mV VTC with detector offsets moved by given ps
proc shifted {moves {vin {-200 200}} {dt {-2000 2000}}} {
    lassign [ideal_stages] start stop offsets
    foreach {k shift} $moves {
        lset offsets $k [expr {[lindex $offsets $k] + $shift}]
    }
    return [code_edges $vin $dt $start $stop $offsets]
}

# Pick DNL or INL entries by code (1..62 for DNL, 1..63 for INL)
proc pick {result key codes} {
    lmap code $codes {lindex [dict get $result $key] $code-1}
}

proc summary {result} {
    lmap name {lsb_mv fs_mv dnl_lsb inl_lsb missing_codes} {dict get $result $name}
}

# The ideal transfer has its code k edge at 5 * (k - 32) mV, so the zero input
# sits on the 31/32 edge and every threshold moved by 10 ps moves 1 mV.

test code_edges-1.1 {ideal transfer} -body {
    set result [shifted {}]
    list {*}[summary $result] [llength [dict get $result edges]] \
        [lindex [dict get $result edges] 0] [lindex [dict get $result edges] 31] \
        [lindex [dict get $result edges] end]
} -match near -result {5 320 0 0 0 63 -155 0 155}

test code_edges-1.2 {a VTC of twice the gain halves the full scale} -body {
    summary [shifted {} {-200 200} {-4000 4000}]
} -match near -result {2.5 160 0 0 0}

test code_edges-1.3 {a positive offset delays its edge} -body {
    set result [shifted {10 20}]
    list [lindex [dict get $result edges] 10] {*}[pick $result dnl {10 11}]
} -match near -result {-103 0.4 -0.4}

test code_edges-1.4 {transitions give the codes on both sides} -body {
    lrange [dict get [shifted {}] transitions] 30 32
} -match near -result {{-5 30 31} {0 31 32} {5 32 33}}

test code_edges-1.5 {swapped lines jump straight to 63 and fail} -body {
    lassign [ideal_stages] start stop offsets
    code_edges {-200 200} {-2000 2000} $stop $start $offsets
} -returnCodes error -result {code_edges: every code change falls at one input (0.0 mV)}

test code_edges-1.6 {longer stop delays move the transfer up} -body {
    lassign [ideal_stages] start stop offsets
    set stop [lmap value $stop {expr {$value + 100}}]
    lindex [dict get [code_edges {-200 200} {-2000 2000} $start $stop $offsets] edges] 31
} -match near -result -10

test code_edges-1.7 {a stage step of twice the size doubles the LSB} -body {
    lassign [ideal_stages] start stop offsets
    set start [lmap value $start {expr {$value * 4.0 / 3.0}}]
    summary [code_edges {-200 200} {-2000 2000} $start $stop $offsets]
} -match near -result {10 640 0 0 0}

test code_edges-2.1 {worst DNL early and positive} -body {
    set result [shifted {5 30 6 15}]
    list [dict get $result dnl_lsb] {*}[pick $result dnl {5 6 7}]
} -match near -result {0.6 0.6 -0.3 -0.3}

test code_edges-2.2 {worst DNL early and negative} -body {
    set result [shifted {5 -30 6 -15}]
    list [dict get $result dnl_lsb] {*}[pick $result dnl {5 6 7}]
} -match near -result {0.6 -0.6 0.3 0.3}

test code_edges-2.3 {worst DNL late and positive} -body {
    set result [shifted {50 30 51 15}]
    list [dict get $result dnl_lsb] {*}[pick $result dnl {50 51 52}]
} -match near -result {0.6 0.6 -0.3 -0.3}

test code_edges-2.4 {worst DNL late and negative} -body {
    set result [shifted {50 -30 51 -15}]
    list [dict get $result dnl_lsb] {*}[pick $result dnl {50 51 52}]
} -match near -result {0.6 -0.6 0.3 0.3}

test code_edges-2.5 {larger DNL first, smaller second} -body {
    dict get [shifted {5 30 6 15 50 -20 51 -10}] dnl_lsb
} -match near -result 0.6

test code_edges-2.6 {smaller DNL first, larger second} -body {
    dict get [shifted {5 -20 6 -10 50 30 51 15}] dnl_lsb
} -match near -result 0.6

test code_edges-3.1 {worst INL early and positive} -body {
    set result [shifted {20 30 40 -20}]
    list [dict get $result inl_lsb] {*}[pick $result inl {20 21 22 41}]
} -match near -result {0.6 0 0.6 0 -0.4}

test code_edges-3.2 {worst INL late and positive} -body {
    set result [shifted {20 -20 40 30}]
    list [dict get $result inl_lsb] {*}[pick $result inl {21 41}]
} -match near -result {0.6 -0.4 0.6}

test code_edges-3.3 {worst INL early and negative} -body {
    set result [shifted {20 -30 40 20}]
    list [dict get $result inl_lsb] {*}[pick $result inl {21 41}]
} -match near -result {0.6 -0.6 0.4}

test code_edges-3.4 {worst INL late and negative} -body {
    set result [shifted {20 20 40 -30}]
    list [dict get $result inl_lsb] {*}[pick $result inl {21 41}]
} -match near -result {0.6 0.4 -0.6}

test code_edges-3.5 {INL ends at zero on the end-point line} -body {
    set result [shifted {0 40 62 -40 30 25}]
    pick $result inl {1 63}
} -match near -result {0 0}

# Compressed beyond 100 mV: 9.5 ps/mV inside, 8.5 ps/mV outside, so
# the end points sit at +-2900/17 mV and the kinks give INL of 24/29 LSB.
test code_edges-4.1 {compressed VTC} -body {
    set result [shifted {} {-200 -100 0 100 200} {-1800 -950 0 950 1800}]
    list [dict get $result lsb_mv] [dict get $result inl_lsb] [dict get $result dnl_lsb] \
        {*}[pick $result inl {13 51}] [lindex [dict get $result edges] 0]
} -match near -result {5.502846299810247 0.8275862068965517 0.06896551724137934 0.8275862068965517 -0.8275862068965517 -170.58823529411765}

test code_edges-4.2 {the VTC is extrapolated past its ends} -body {
    set result [shifted {} {-100 -50 0 50 100} {-950 -475 0 500 1000}]
    list [lindex [dict get $result edges] 0] [lindex [dict get $result edges] end]
} -match near -result {-163.1578947368421 155}

test code_edges-5.1 {two equal thresholds lose one code} -body {
    set result [shifted {9 50}]
    list {*}[summary $result] [dict get $result missing_code_list] \
        [llength [dict get $result edges]] {*}[pick $result dnl {9 10 11}]
} -match near -result {5 320 1 1 1 10 62 1 -1 0}

# With T[5] below T[6] the tree encoder reads T[4] and holds code 5, so
# code 6 goes missing where a count of ones would still produce it.
test code_edges-5.2 {a bubble follows the tree encoder} -body {
    set result [shifted {5 75}]
    list [dict get $result missing_code_list] {*}[pick $result dnl {5 6 7}] \
        [lindex [dict get $result transitions] 5]
} -match near -result {6 1.5 -1 -0.5 {-122.5 5 7}}

test code_edges-5.3 {an early T[31] jumps to 32 and loses codes 12 to 31} -body {
    set result [shifted {31 -1020}]
    list [dict get $result missing_codes] [dict get $result missing_code_list] \
        {*}[pick $result dnl {32}] [lrange [dict get $result transitions] 10 12]
} -match near -result {20 {12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31} 20.4 {{-105 10 11} {-102 11 32} {5 32 33}}}

test code_edges-6.1 {the encoder counts a clean thermometer code} -body {
    set codes {}
    for {set ones 0} {$ones <= 63} {incr ones} {
        lappend codes [thermometer_code [concat [lrepeat $ones 1] [lrepeat [expr {63 - $ones}] 0]]]
    }
    expr {$codes eq [lsearch -all [lrepeat 64 x] x]}
} -result 1

test code_edges-6.2 {the encoder follows its tree on bubbles} -body {
    set bits [lrepeat 63 0]
    set lone [lreplace $bits 31 31 1]
    set bubble [lreplace $bits 0 6 1 1 1 1 1 0 1]
    set upper [lreplace [lrepeat 63 1] 47 47 0]
    list [thermometer_code $lone] [thermometer_code $bubble] [thermometer_code $upper]
} -result {32 5 47}

test code_edges-7.1 {62 offsets fail} -body {
    lassign [ideal_stages] start stop offsets
    code_edges {-200 200} {-2000 2000} $start $stop [lrange $offsets 1 end]
} -returnCodes error -result {code_edges: offset has 62 values, expected 63}

test code_edges-7.2 {64 start delays fail} -body {
    lassign [ideal_stages] start stop offsets
    code_edges {-200 200} {-2000 2000} [linsert $start 0 0] $stop $offsets
} -returnCodes error -result {code_edges: start_delay has 64 values, expected 63}

test code_edges-7.3 {a VTC that saturates fails} -body {
    shifted {} {-200 -100 0 100 200} {-1500 -1000 0 1000 1000}
} -returnCodes error -match glob -result {code_edges: VTC curve is not strictly increasing at point 4 *}

test code_edges-7.4 {a VTC in falling order fails} -body {
    shifted {} {200 -200} {2000 -2000}
} -returnCodes error -match glob -result {code_edges: VTC curve is not strictly increasing at point 1 *}

test code_edges-7.5 {one VTC point fails} -body {
    shifted {} {0} {0}
} -returnCodes error -result {code_edges: VTC curve needs at least 2 points, got 1}

test code_edges-7.6 {unequal VTC lists fail} -body {
    shifted {} {-200 0 200} {-2000 2000}
} -returnCodes error -result {code_edges: VTC vin has 3 points but dt has 2}

test code_edges-7.7 {a failed stage figure fails} -body {
    lassign [ideal_stages] start stop offsets
    code_edges {-200 200} {-2000 2000} $start [lreplace $stop 7 7 failed] $offsets
} -returnCodes error -result {code_edges: stop_delay_7 failed}

test code_edges-7.8 {a garbled offset fails} -body {
    lassign [ideal_stages] start stop offsets
    code_edges {-200 200} {-2000 2000} $start $stop [lreplace $offsets 40 40 1e]
} -returnCodes error -result {code_edges: offset_40 is not a number (1e)}

test code_edges-7.9 {an empty offset list fails} -body {
    lassign [ideal_stages] start stop offsets
    code_edges {-200 200} {-2000 2000} $start $stop {}
} -returnCodes error -result {code_edges: offset has 0 values, expected 63}

test code_edges-7.10 {a nan start delay fails} -body {
    lassign [ideal_stages] start stop offsets
    code_edges {-200 200} {-2000 2000} [lreplace $start 3 3 nan] $stop $offsets
} -returnCodes error -result {code_edges: start_delay_3 is not finite (nan)}

test code_edges-8.1 {offsets read from a detector bench log} -body {
    set offsets [figure_list [read_figures [file join $cases detector_offsets_good.log]] off 63]
    list [llength $offsets] [lindex $offsets 0] [lindex $offsets 62]
} -match near -result {63 -31.39 -28.8645}

test code_edges-8.2 {a detector that never flipped fails} -body {
    figure_list [read_figures [file join $cases detector_offsets_failed.log]] off 63
} -returnCodes error -result {measure off_17 failed}

test code_edges-8.3 {a log cut short fails at its first missing offset} -body {
    figure_list [read_figures [file join $cases detector_offsets_short.log]] off 63
} -returnCodes error -result {figure off_40 is missing}

test code_edges-8.4 {the linearity bench stops outside signoff} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    run_post linearity
} -cleanup {
    array set env $saved
} -result {1 {} {linearity: SIGNOFF_DIR is not set; run this bench through signoff}}

# Write ideal block figures as their benches print them
proc ideal_blocks {} {
    lassign [ideal_stages] start stop offsets
    set curve [dict create]
    for {set k 0} {$k < 17} {incr k} {
        dict set curve vin_$k [expr {-200.0 + 25.0 * $k}]
        dict set curve dt_$k [expr {-2000.0 + 250.0 * $k}]
    }
    set steps [dict create slow_cell_ps 150.0 fast_cell_ps 100.0 step_ps 50.0]
    set detectors [dict create]
    for {set k 0} {$k < 63} {incr k} {
        dict set steps ts_$k [lindex $start $k]
        dict set steps tf_$k [lindex $stop $k]
        dict set detectors off_$k [lindex $offsets $k]
    }
    return [list $curve $steps $detectors]
}

test code_edges-9.1 {block figures give the ideal transfer and keep their inputs} -body {
    set result [block_edges {*}[ideal_blocks]]
    list {*}[summary $result] [dict get $result step_ps] [llength [dict get $result offsets]] \
        [lindex [dict get $result vin] end] [lindex [dict get $result start_delays] 1]
} -match near -result {5 320 0 0 0 50 63 200 300}

test code_edges-9.2 {a detector offset moved in the block figures moves its edge} -body {
    lassign [ideal_blocks] curve steps detectors
    dict set detectors off_10 20.0
    lindex [dict get [block_edges $curve $steps $detectors] edges] 10
} -match near -result {-103}

test code_edges-9.3 {a line log without its step fails} -body {
    lassign [ideal_blocks] curve steps detectors
    block_edges $curve [dict remove $steps step_ps] $detectors
} -returnCodes error -result {figure step_ps is missing}

test code_edges-9.4 {a VTC log short of its last point fails} -body {
    lassign [ideal_blocks] curve steps detectors
    block_edges [dict remove $curve dt_16] $steps $detectors
} -returnCodes error -result {figure dt_16 is missing}

cleanupTests
