# Input offset tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]

# Return offset and gain as a list
proc offset_summary {inputs} {
    set result [input_offset $inputs]
    list [dict get $result offset_mv] [dict get $result gain_ps_per_mv]
}

# dt = 9.6 ps/mV * (vin + 2.5 mV) at -50, 0 and +50 mV
set negative {dt_neg -456 dt_zero 24 dt_pos 504 vstep_mv 50}

test offset-1.1 {a part that needs a negative input} -body {
    offset_summary $negative
} -match near -result {-2.5 9.6}

test offset-1.2 {a part that needs a positive input} -body {
    offset_summary {dt_neg -530 dt_zero -30 dt_pos 470 vstep_mv 50}
} -match near -result {3 10}

test offset-1.3 {no offset} -body {
    offset_summary {dt_neg -1000 dt_zero 0 dt_pos 1000 vstep_mv 100}
} -match near -result {0 10}

test offset-1.4 {the step sets the gain} -body {
    offset_summary [dict merge $negative {vstep_mv 25}]
} -match near -result {-1.25 19.2}

test offset-2.1 {swapped test inputs fail} -body {
    input_offset {dt_neg 504 dt_zero 24 dt_pos -456 vstep_mv 50}
} -returnCodes error -match glob -result {offset: gain is -9.6 ps/mV*}

test offset-2.2 {equal spacings fail} -body {
    input_offset {dt_neg 24 dt_zero 24 dt_pos 24 vstep_mv 50}
} -returnCodes error -match glob -result {offset: gain is 0.0 ps/mV*}

test offset-2.3 {a missing spacing fails} -body {
    input_offset [dict remove $negative dt_zero]
} -returnCodes error -result {offset: input dt_zero is missing}

test offset-2.4 {a failed spacing fails} -body {
    input_offset [dict merge $negative {dt_zero failed}]
} -returnCodes error -result {offset: input dt_zero failed}

test offset-2.5 {a garbled step fails} -body {
    input_offset [dict merge $negative {vstep_mv fifty}]
} -returnCodes error -result {offset: input vstep_mv is not a number (fifty)}

test offset-2.6 {a zero step fails} -body {
    input_offset [dict merge $negative {vstep_mv 0}]
} -returnCodes error -result {offset: vstep_mv is 0.0, it must be positive}

cleanupTests
