# Start-up settling tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]

test startup-1.1 {settled from below} -body {
    settle_error_pct {i_settle_ua 9.93 i_final_ua 10.02 i_design_ua 10}
} -match near -result 0.8982035928143719

test startup-1.2 {settled from above reads the same magnitude} -body {
    settle_error_pct {i_settle_ua 10.11 i_final_ua 10.02 i_design_ua 10}
} -match near -result 0.8982035928143719

test startup-1.3 {percent of the final current, not of the design current} -body {
    settle_error_pct {i_settle_ua 6.1 i_final_ua 6.0 i_design_ua 10}
} -match near -result 1.6666666666666667

test startup-1.4 {exactly settled} -body {
    settle_error_pct {i_settle_ua 10 i_final_ua 10 i_design_ua 10}
} -match near -result 0

test startup-2.1 {a bias that never started reads 100} -body {
    settle_error_pct {i_settle_ua 0.011 i_final_ua 0.012 i_design_ua 10}
} -match near -result 100

test startup-2.2 {a dead bias with equal currents still reads 100} -body {
    settle_error_pct {i_settle_ua 0 i_final_ua 0 i_design_ua 10}
} -match near -result 100

test startup-2.3 {half the design current counts as started} -body {
    settle_error_pct {i_settle_ua 5.05 i_final_ua 5 i_design_ua 10}
} -match near -result 1

test startup-2.4 {just under half the design current reads 100} -body {
    settle_error_pct {i_settle_ua 4.99 i_final_ua 4.99 i_design_ua 10}
} -match near -result 100

test startup-3.1 {a missing current fails} -body {
    settle_error_pct {i_final_ua 10 i_design_ua 10}
} -returnCodes error -result {startup: input i_settle_ua is missing}

test startup-3.2 {a non-finite current fails} -body {
    settle_error_pct {i_settle_ua nan i_final_ua 10 i_design_ua 10}
} -returnCodes error -result {startup: input i_settle_ua is not finite (nan)}

test startup-3.3 {a failed current fails} -body {
    settle_error_pct {i_settle_ua 10 i_final_ua failed i_design_ua 10}
} -returnCodes error -result {startup: input i_final_ua failed}

test startup-3.4 {a zero design current fails} -body {
    settle_error_pct {i_settle_ua 10 i_final_ua 10 i_design_ua 0}
} -returnCodes error -result {startup: i_design_ua is 0.0, it must be positive}

cleanupTests
