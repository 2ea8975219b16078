# Ramp code tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]

# Return errors, reversals and missing ends as a list
proc ramp_summary {codes} {
    set result [ramp_code_errors $codes]
    list [dict get $result errors] [dict get $result reversals] [dict get $result missing_ends]
}

set clean {0 0 1 7 12 18 23 29 34 40 45 51 56 62 63 63}

test ramp_codes-1.1 {monotonic ramp reaching both ends} -body {
    ramp_summary $clean
} -result {0 0 0}

test ramp_codes-1.2 {repeated codes are not reversals} -body {
    ramp_summary {0 0 0 5 5 5 30 30 63 63 63 63 63 63 63 63}
} -result {0 0 0}

test ramp_codes-2.1 {one reversal early} -body {
    ramp_summary {0 2 1 7 12 18 23 29 34 40 45 51 56 62 63 63}
} -result {1 1 0}

test ramp_codes-2.2 {one reversal late} -body {
    ramp_summary {0 0 1 7 12 18 23 29 34 40 45 51 56 62 63 61}
} -result {1 1 0}

test ramp_codes-2.3 {two reversals} -body {
    ramp_summary {0 0 1 7 6 18 23 29 34 40 45 44 56 62 63 63}
} -result {2 2 0}

test ramp_codes-2.4 {a falling ramp reverses at every step} -body {
    ramp_summary [lreverse $clean]
} -result {13 13 0}

test ramp_codes-3.1 {no 63} -body {
    ramp_summary {0 0 1 7 12 18 23 29 34 40 45 51 56 62 62 62}
} -result {1 0 1}

test ramp_codes-3.2 {no 0} -body {
    ramp_summary {1 1 1 7 12 18 23 29 34 40 45 51 56 62 63 63}
} -result {1 0 1}

test ramp_codes-3.3 {stuck at mid-scale} -body {
    ramp_summary [lrepeat 16 32]
} -result {2 0 2}

test ramp_codes-3.4 {saturated at 63} -body {
    ramp_summary [lrepeat 16 63]
} -result {1 0 1}

test ramp_codes-4.1 {an empty list fails} -body {
    ramp_code_errors {}
} -returnCodes error -result {ramp codes: the list is empty}

test ramp_codes-4.2 {a code above 63 fails} -body {
    ramp_code_errors {0 64}
} -returnCodes error -result {ramp codes: code_1 is not an integer 0..63 (64)}

test ramp_codes-4.3 {a negative code fails} -body {
    ramp_code_errors {-1 63}
} -returnCodes error -result {ramp codes: code_0 is not an integer 0..63 (-1)}

test ramp_codes-4.4 {a fractional code fails} -body {
    ramp_code_errors {0 12.5 63}
} -returnCodes error -result {ramp codes: code_1 is not an integer 0..63 (12.5)}

test ramp_codes-4.5 {a failed code fails} -body {
    ramp_code_errors {0 failed 63}
} -returnCodes error -result {ramp codes: code_1 is not an integer 0..63 (failed)}

test ramp_codes-5.1 {a decision after the limit is late} -body {
    late_decisions {decide_1561 12.5 decide_1562 31.0} 30
} -match near -result {late 1 never 0 latest_ns 31.0 latest decide_1562}

test ramp_codes-5.2 {the latest decision is found in either order} -body {
    late_decisions {decide_1562 31.0 decide_1561 12.5} 30
} -match near -result {late 1 never 0 latest_ns 31.0 latest decide_1562}

test ramp_codes-5.3 {decisions on both sides of the limit} -body {
    late_decisions {decide_0 29.9 decide_1 30.1 decide_2 15.0} 30
} -match near -result {late 1 never 0 latest_ns 30.1 latest decide_1}

test ramp_codes-5.4 {decisions well inside the limit} -body {
    late_decisions {decide_0 16.0 decide_1 15.0} 30
} -match near -result {late 0 never 0 latest_ns 16.0 latest decide_0}

test ramp_codes-5.5 {a detector that never decided is late} -body {
    late_decisions {decide_0 failed decide_1 15.0} 30
} -match near -result {late 1 never 1 latest_ns 15.0 latest decide_1}

test ramp_codes-6.1 {no detector decided} -body {
    late_decisions {decide_0 failed decide_1 failed} 30
} -returnCodes error -result {decisions: no detector decided}

test ramp_codes-6.2 {an empty list fails} -body {
    late_decisions {} 30
} -returnCodes error -result {decisions: expected name and time pairs, got 0 words}

test ramp_codes-6.3 {a name without a time fails} -body {
    late_decisions {decide_0 12.0 decide_1} 30
} -returnCodes error -result {decisions: expected name and time pairs, got 3 words}

test ramp_codes-6.4 {a garbled time fails} -body {
    late_decisions {decide_0 12.0 decide_1 1.2.3} 30
} -returnCodes error -result {decision decide_1 is not a number (1.2.3)}

test ramp_codes-6.5 {a decision before the sampling edge fails} -body {
    late_decisions {decide_0 12.0 decide_1 -0.5} 30
} -returnCodes error -result {decision decide_1 comes before its sampling edge (-0.5 ns)}

# Inputs of the converter's 16-sample ramp over 416 mV
set ramp_inputs [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {416.0 * ($k / 15.0 - 0.5)}}]

test ramp_codes-7.1 {an ideal 5 mV quantizer centred on code 32 reads 32} -body {
    ramp_zero_code {0 0 1 7 12 18 23 29 34 40 45 51 56 62 63 63} $ramp_inputs
} -match near -result {zero_code 31.999999999999993 codes_per_mv 0.19869553523399672}

test ramp_codes-7.2 {the same quantizer eight codes low reads 24} -body {
    dict get [ramp_zero_code {0 0 0 0 4 10 15 21 26 32 37 43 48 54 60 63} $ramp_inputs] zero_code
} -match near -result 23.999999999999996

test ramp_codes-7.3 {a ramp through a smaller gain keeps its zero code} -body {
    set codes [lmap input $ramp_inputs {expr {max(0, min(63, int(floor(32.0 + $input / 10.0))))}}]
    dict get [ramp_zero_code $codes $ramp_inputs] zero_code
} -match near -result 32.0

test ramp_codes-7.4 {a falling ramp fails} -body {
    ramp_zero_code [lreverse {0 0 1 7 12 18 23 29 34 40 45 51 56 62 63 63}] $ramp_inputs
} -returnCodes error -match glob -result {ramp zero code: codes fall with input*}

test ramp_codes-7.5 {a ramp that only clips fails} -body {
    ramp_zero_code {0 0 0 0 0 0 0 5 63 63 63 63 63 63 63 63} $ramp_inputs
} -returnCodes error -result {ramp zero code: only 1 samples lie between codes 0 and 63}

test ramp_codes-7.6 {a missing input fails} -body {
    ramp_zero_code {0 0 1 7 12 18 23 29 34 40 45 51 56 62 63 63} [lrange $ramp_inputs 1 end]
} -returnCodes error -result {ramp zero code: 16 codes for 15 inputs}

test ramp_codes-7.7 {a garbled code fails} -body {
    ramp_zero_code {0 0 1 7 12 18 23 29 3x 40 45 51 56 62 63 63} $ramp_inputs
} -returnCodes error -result {ramp zero code: code 3x is not an integer}

cleanupTests
