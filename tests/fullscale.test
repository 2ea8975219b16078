# Full-scale measurement tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]

# Build consistent edge figures for a part of given full scale and gain
proc edge_inputs {fs_mv gain vdd} {
    set step [expr {$fs_mv * $gain / 64.0}]
    set ts_0 6630.0
    set tf_0 [expr {$ts_0 + 4000.0}]
    return [dict create \
        dt_neg [expr {-100.0 * $gain + 5.0}] \
        dt_pos [expr {100.0 * $gain + 5.0}] \
        ts_0 $ts_0 \
        ts_62 [expr {$ts_0 + 62 * 150.0}] \
        tf_0 $tf_0 \
        tf_62 [expr {$tf_0 + 62 * (150.0 - $step)}] \
        lead0_zero [expr {31 * $step}] \
        vdd $vdd]
}

# Return the five results as a list
proc fullscale_summary {inputs} {
    set result [fullscale_from_edges $inputs]
    lmap name {fs_mv fs_norm_mv step_ps gain_ps_per_mv zero_code} {dict get $result $name}
}

set nominal {dt_neg -960 dt_pos 940 ts_0 6630 ts_62 15465 tf_0 11000 tf_62 16890 lead0_zero 1401.25 vdd 1.62}

test fullscale-1.1 {nominal part at 1.62 V} -body {
    fullscale_summary $nominal
} -match near -result {320 355.55555555555554 47.5 9.5 30.5}

test fullscale-1.2 {full scale scales with VDD over 1.8 V} -body {
    fullscale_summary [edge_inputs 352 10 1.98]
} -match near -result {352 320 55 10 32}

test fullscale-1.3 {a 50 mV test voltage doubles the gain} -body {
    fullscale_summary [dict merge $nominal {vtest_mv 50}]
} -match near -result {160 177.77777777777777 47.5 19 30.5}

test fullscale-1.4 {a zero-input lead below mid-scale gives a low code} -body {
    dict get [fullscale_from_edges [dict merge $nominal {lead0_zero 950}]] zero_code
} -match near -result 21

test fullscale-1.5 {cell delays are each line's mean tap-to-tap time} -body {
    set result [fullscale_from_edges $nominal]
    list [dict get $result slow_cell_ps] [dict get $result fast_cell_ps]
} -match near -result {142.5 95}

# Full scale comes from edge times alone, so a part of any full scale reads
# its own value, including the small parts whose half-scale codes saturate.
test fullscale-2.1 {DR-6: a 280 mVpp part reads 280, not a saturated pass} -body {
    fullscale_summary [edge_inputs 280 10 1.8]
} -match near -result {280 280 43.75 10 32}

test fullscale-2.2 {DR-6: every full scale reads its own value} -body {
    lmap fs {200 250 288 300 320 352 400} {
        dict get [fullscale_from_edges [edge_inputs $fs 10 1.8]] fs_mv
    }
} -match near -result {200 250 288 300 320 352 400}

test fullscale-2.3 {DR-6: gain and step trade at one full scale} -body {
    lmap gain {5 10 12} {
        dict get [fullscale_from_edges [edge_inputs 280 $gain 1.8]] fs_mv
    }
} -match near -result {280 280 280}

test fullscale-3.1 {swapped test inputs fail} -body {
    fullscale_from_edges [dict merge $nominal {dt_neg 940 dt_pos -960}]
} -returnCodes error -match glob -result {fullscale: gain is -9.5 ps/mV*}

test fullscale-3.2 {swapped lines fail} -body {
    fullscale_from_edges [dict merge $nominal {ts_0 11000 ts_62 16890 tf_0 6630 tf_62 15465}]
} -returnCodes error -result {fullscale: START does not lead at tap 0 (ts_0 11000.0 ps, tf_0 6630.0 ps)}

test fullscale-3.3 {START lagging at tap 62 fails} -body {
    fullscale_from_edges [dict merge $nominal {tf_62 15400}]
} -returnCodes error -result {fullscale: START does not lead at tap 62 (ts_62 15465.0 ps, tf_62 15400.0 ps)}

test fullscale-3.4 {equal lines fail} -body {
    fullscale_from_edges [dict merge $nominal {tf_62 19835}]
} -returnCodes error -match glob -result {fullscale: step is 0.0 ps*}

test fullscale-3.5 {zero VDD fails} -body {
    fullscale_from_edges [dict merge $nominal {vdd 0}]
} -returnCodes error -result {fullscale: vdd is 0.0 V, it must be positive}

test fullscale-3.6 {a missing input fails} -body {
    fullscale_from_edges [dict remove $nominal lead0_zero]
} -returnCodes error -result {fullscale: input lead0_zero is missing}

test fullscale-3.7 {a failed input fails} -body {
    fullscale_from_edges [dict merge $nominal {ts_62 failed}]
} -returnCodes error -result {fullscale: input ts_62 failed}

test fullscale-3.8 {a garbled input fails} -body {
    fullscale_from_edges [dict merge $nominal {vdd 1.8V}]
} -returnCodes error -result {fullscale: input vdd is not a number (1.8V)}

test fullscale-3.9 {a zero test voltage fails} -body {
    fullscale_from_edges [dict merge $nominal {vtest_mv 0}]
} -returnCodes error -result {fullscale: test voltage is 0.0 mV, it must be positive}

# VTC figures as a run prints them: -160 mV at point 0, zero at point 8
proc curve_figures {ramp_ns dt_low dt_zero {vin_low -160.0}} {
    return [dict create ramp_ns [list $ramp_ns] vin_0 [list $vin_low] dt_0 [list $dt_low] \
        vin_8 [list 0.0] dt_8 [list $dt_zero]]
}


test fullscale-4.1 {the first launch sits at the ramp end, START late and STOP early} -body {
    set launch [first_launch [curve_figures 11.5 -3200 0]]
    list [dict get $launch first_start_ns] [dict get $launch first_stop_ns]
} -match near -result {13.58 9.42}

test fullscale-4.2 {the zero-input spacing moves STOP alone} -body {
    set launch [first_launch [curve_figures 5.0 -1500 100]]
    list [dict get $launch first_start_ns] [dict get $launch first_stop_ns]
} -match near -result {6.04 4.06}

test fullscale-4.3 {a VTC that falls with input fails} -body {
    first_launch [curve_figures 11.5 3200 0]
} -returnCodes error -result {first_launch: STOP does not lead at -160.0 mV (dt_0 3200.0 ps, dt_8 0.0 ps)}

test fullscale-4.4 {a missing ramp time fails} -body {
    first_launch [dict remove [curve_figures 11.5 -3200 0] ramp_ns]
} -returnCodes error -result {figure ramp_ns is missing}

test fullscale-4.5 {a garbled spacing fails} -body {
    first_launch [dict merge [curve_figures 11.5 -3200 0] {dt_0 -3.2ns}]
} -returnCodes error -result {figure dt_0 is not a number (-3.2ns)}


cleanupTests
