# Figure parser tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]

set probe [read_figures [file join $cases ngspice_meas.log]]
set edge [read_figures [file join $cases figures_edge.log]]

test figures-1.1 {meas value is the first number, not targ or trig} -body {
    figure $probe td
} -match near -result 6.935673e-10

test figures-1.2 {trailing at= is ignored} -body {
    figure $probe vmax
} -match near -result 1.799922

test figures-1.3 {echo output is a figure} -body {
    figure $probe tc_ps
} -match near -result 1375.84

test figures-1.4 {a figure printed twice with one value reads once} -body {
    list [dict get $probe tc2] [figure $probe tc2]
} -match near -result {{1.375843e-9 1.375843e-9} 1.375843e-9}

test figures-1.5 {names are lower-cased} -body {
    list [dict exists $edge vmax_out] [figure $edge VMAX_OUT]
} -match near -result {1 1.25}

test figures-1.6 {prose lines of the log are not figures} -body {
    list [dict exists $probe temp] [dict exists $probe total] [dict exists $edge total]
} -result {0 0 0}

test figures-2.1 {a measure reported as failed! fails} -body {
    figure $probe tnever
} -returnCodes error -result {measure tnever failed}

test figures-2.2 {a trig/targ measure that failed fails} -body {
    figure $probe tbad
} -returnCodes error -result {measure tbad failed}

test figures-2.3 {a failed rerun fails despite an earlier value} -body {
    figure $probe dt_ps
} -returnCodes error -result {measure dt_ps failed}

test figures-2.4 {a failed control-block meas fails} -body {
    figure $probe tc3
} -returnCodes error -result {measure tc3 failed}

test figures-2.5 {a missing figure fails by name} -body {
    figure $probe t_missing
} -returnCodes error -result {figure t_missing is missing}

test figures-2.6 {nan fails} -body {
    figure $edge noisy
} -returnCodes error -result {figure noisy is not finite (nan)}

test figures-2.7 {inf fails} -body {
    figure $edge huge
} -returnCodes error -result {figure huge is not finite (-inf)}

test figures-2.8 {a garbled number fails} -body {
    figure $edge garbled
} -returnCodes error -result {figure garbled is not a number (1.2.3)}

test figures-2.9 {a word fails} -body {
    figure $edge word
} -returnCodes error -result {figure word is not a number (fast)}

test figures-2.10 {one name with two values fails} -body {
    figure $edge drift
} -returnCodes error -result {figure drift has 2 different values (1.0 2.0)}

test figures-2.11 {one name repeated with one value reads} -body {
    figure $edge spread
} -match near -result 3.0

test figures-3.1 {figure_list returns figures in index order} -body {
    figure_list $edge p 3
} -match near -result {0 10 20}

test figures-3.2 {figure_list names a gap} -body {
    figure_list $edge q 3
} -returnCodes error -result {figure q_1 is missing}

test figures-4.1 {a missing log fails} -body {
    read_figures [file join $cases no_such.log]
} -returnCodes error -match glob -result {log */no_such.log does not exist}

test figures-4.2 {a folder is not a log} -body {
    read_figures $cases
} -returnCodes error -match glob -result {log */cases is not a file}

test figures-4.3 {an empty log has no figures} -body {
    figure [parse_figures ""] td
} -returnCodes error -result {figure td is missing}

test figures-5.1 {require_inputs converts numbers} -body {
    require_inputs {a 1 b 2.5e1} {a b}
} -match near -result {a 1 b 25}

test figures-5.2 {require_inputs names a missing input} -body {
    require_inputs {a 1} {a b} demo
} -returnCodes error -result {demo: input b is missing}

test figures-5.3 {require_inputs rejects hex} -body {
    require_inputs {a 0x10} {a}
} -returnCodes error -result {input a is not a number (0x10)}

test figures-5.4 {require_inputs rejects an odd list} -body {
    require_inputs {a 1 b} {a}
} -returnCodes error -result {inputs are not a dict of name and value}

cleanupTests
