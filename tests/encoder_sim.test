# Encoder testbench log tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]
source [file join $root scripts encoder_sim.tcl]

test encoder_sim-1.1 {a clean run reads zero and zero} -body {
    encoder_figures [case_text encoder_sim_good.log]
} -result {failures 0 unknown_outputs 0}

test encoder_sim-1.2 {a run with failures reads the count and its mismatch lines} -body {
    set text [case_text encoder_sim_failures.log]
    list [encoder_figures $text] [llength [encoder_mismatches $text]] [lindex [encoder_mismatches $text] 0]
} -result {{failures 3 unknown_outputs 0} 3 {mismatch: therm 000000000000000000000000000000000000000000000000000000000000111 expected 3 got 4}}

test encoder_sim-1.3 {progress and mismatch lines are not figures} -body {
    encoder_figures "mismatch: therm 0 expected 3 got 4\nfailures = 1\nunknown_outputs = 12\n"
} -result {failures 1 unknown_outputs 12}

test encoder_sim-2.1 {a missing figure fails} -body {
    encoder_figures [case_text encoder_sim_missing.log]
} -returnCodes error -result {figure unknown_outputs is missing}

test encoder_sim-2.2 {a garbled figure fails} -body {
    encoder_figures [case_text encoder_sim_garbled.log]
} -returnCodes error -result {figure failures is not a count (0x1)}

test encoder_sim-2.3 {a repeated figure fails} -body {
    encoder_figures [case_text encoder_sim_repeated.log]
} -returnCodes error -result {figure unknown_outputs is printed 2 times (0, 6)}

test encoder_sim-2.4 {an empty log fails} -body {
    encoder_figures ""
} -returnCodes error -result {figure failures is missing}

test encoder_sim-2.5 {a negative or empty count fails} -body {
    list [catch {encoder_figures "failures = -1\nunknown_outputs = 0"} message] $message \
        [catch {encoder_figures "failures = 0\nunknown_outputs ="} message] $message
} -result {1 {figure failures is not a count (-1)} 1 {figure unknown_outputs is not a count ()}}

cleanupTests
