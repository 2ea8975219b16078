# VTC fit tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]

# Build 17 points at 10 ps/mV plus 12 ps, with a bow given by input
proc vtc_points {bow} {
    set vin {}
    set dt {}
    for {set index 0} {$index < 17} {incr index} {
        set v [expr {-160 + 20 * $index}]
        set extra [expr {[dict exists $bow $v] ? [dict get $bow $v] : 0}]
        lappend vin $v
        lappend dt [expr {10.0 * $v + 12 + $extra}]
    }
    return [list $vin $dt]
}

# Return the three results as a list
proc fit_summary {vin dt} {
    set fit [vtc_fit $vin $dt]
    return [list [dict get $fit gain_ps_per_mv] [dict get $fit range_ps] [dict get $fit inl_pct]]
}

# The bows below have zero mean and zero slope, so the fitted line stays
# 10 ps/mV and the worst deviation is the largest bow entry.

test vtc_fit-1.1 {straight line} -body {
    fit_summary {*}[vtc_points {}]
} -match near -result {10 3200 0}

test vtc_fit-1.2 {gain and range at 5 ps/mV over 100 mV} -body {
    fit_summary {0 25 50 75 100} {100 225 350 475 600}
} -match near -result {5 500 0}

test vtc_fit-2.1 {worst at both ends, positive} -body {
    fit_summary {*}[vtc_points {-160 6 -80 -4 0 -4 80 -4 160 6}]
} -match near -result {10 3200 0.1875}

test vtc_fit-2.2 {worst at both ends, negative} -body {
    fit_summary {*}[vtc_points {-160 -6 -80 4 0 4 80 4 160 -6}]
} -match near -result {10 3200 0.1875}

test vtc_fit-2.3 {worst in the middle, negative} -body {
    fit_summary {*}[vtc_points {-160 2 -80 2 0 -8 80 2 160 2}]
} -match near -result {10 3200 0.25}

test vtc_fit-2.4 {worst in the middle, positive} -body {
    fit_summary {*}[vtc_points {-160 -2 -80 -2 0 8 80 -2 160 -2}]
} -match near -result {10 3200 0.25}

test vtc_fit-2.5 {S-shaped bow of 16 ps at 9.6 ps/mV} -body {
    fit_summary {-160 -80 0 80 160} {-1560 -816 -32 752 1496}
} -match near -result {9.6 3072 0.5208333333333334}

test vtc_fit-2.6 {points out of order fit the same} -body {
    fit_summary {160 -160 0 80 -80} {1496 -1560 -32 752 -816}
} -match near -result {9.6 3072 0.5208333333333334}

test vtc_fit-3.1 {falling dt fails} -body {
    lassign [vtc_points {}] vin dt
    vtc_fit $vin [lreverse $dt]
} -returnCodes error -match glob -result {vtc_fit: slope is -10.0* ps/mV, but dt must rise with vin}

test vtc_fit-3.2 {flat dt fails} -body {
    vtc_fit {-100 0 100} {5 5 5}
} -returnCodes error -match glob -result {vtc_fit: slope is 0.0 ps/mV*}

test vtc_fit-3.3 {two points fail} -body {
    vtc_fit {-100 100} {-1000 1000}
} -returnCodes error -result {vtc_fit: needs at least 3 points, got 2}

test vtc_fit-3.4 {unequal lengths fail} -body {
    vtc_fit {-100 0 100} {-1000 0}
} -returnCodes error -result {vtc_fit: vin has 3 points but dt has 2}

test vtc_fit-3.5 {a failed point fails} -body {
    vtc_fit {-100 0 100} {-1000 failed 1000}
} -returnCodes error -result {vtc_fit: dt_1 failed}

test vtc_fit-3.6 {a garbled point fails} -body {
    vtc_fit {-100 0x0 100} {-1000 0 1000}
} -returnCodes error -result {vtc_fit: vin_1 is not a number (0x0)}

test vtc_fit-3.7 {one repeated input fails} -body {
    vtc_fit {50 50 50} {-1000 0 1000}
} -returnCodes error -result {vtc_fit: every vin is the same (50.0 mV)}

test vtc_fit-3.8 {an empty point fails} -body {
    vtc_fit {-100 {} 100} {-1000 0 1000}
} -returnCodes error -result {vtc_fit: vin_1 is missing}

cleanupTests
