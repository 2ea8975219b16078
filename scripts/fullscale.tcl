# Full scale from edge times

source [file join [file dirname [info script]] figures.tcl]

# Gather the edge figures of a VTC run and a line launch
proc fullscale_inputs {curve steps} {
    # Pick the VTC points at -100, 0 and +100 mV
    set inputs [dict create vdd [figure $curve supply] vtest_mv 100.0]
    foreach {name index expected} {dt_neg 3 -100 dt_zero 8 0 dt_pos 13 100} {
        set vin [figure $curve vin_$index]
        if {abs($vin - $expected) > 1e-6} {
            error "vtc point $index is at $vin mV, expected $expected mV"
        }
        dict set inputs $name [figure $curve dt_$index]
    }

    # Put both lines on the time axis of the START launch
    set lead [figure $steps launch_lead_ps]
    foreach tap {0 62} {
        dict set inputs ts_$tap [figure $steps ts_$tap]
        dict set inputs tf_$tap [expr {[figure $steps tf_$tap] + $lead}]
    }

    # Refer the tap-0 lead to zero input through the VTC's own edge spacing there
    dict set inputs lead0_zero [expr {[figure $steps tf_0] - [figure $steps ts_0] + [dict get $inputs dt_zero]}]
    return $inputs
}

# Compute full scale, step, gain and zero-input code from a dict of edge figures
proc fullscale_from_edges {inputs} {
    if {![dict exists $inputs vtest_mv]} {
        dict set inputs vtest_mv 100.0
    }
    set names {dt_neg dt_pos ts_0 ts_62 tf_0 tf_62 lead0_zero vdd vtest_mv}
    set checked [require_inputs $inputs $names fullscale]
    dict with checked {}

    if {$vtest_mv <= 0} {
        error "fullscale: test voltage is $vtest_mv mV, it must be positive"
    }
    if {$vdd <= 0} {
        error "fullscale: vdd is $vdd V, it must be positive"
    }

    # Check that START leads at both end taps
    foreach tap {0 62} {
        set slow [set ts_$tap]
        set fast [set tf_$tap]
        if {$slow >= $fast} {
            error "fullscale: START does not lead at tap $tap (ts_$tap $slow ps, tf_$tap $fast ps)"
        }
    }

    # Derive gain and mean step
    set gain [expr {($dt_pos - $dt_neg) / (2.0 * $vtest_mv)}]
    if {$gain <= 0} {
        error "fullscale: gain is $gain ps/mV (dt_neg $dt_neg ps, dt_pos $dt_pos ps), it must be positive"
    }
    set step [expr {(($ts_62 - $ts_0) - ($tf_62 - $tf_0)) / 62.0}]
    if {$step <= 0} {
        error "fullscale: step is $step ps, the slow line must be slower than the fast line"
    }

    # Scale to full scale and zero-input code; the cell delays are the mean
    # tap-to-tap times of each line
    set fs [expr {64.0 * $step / $gain}]
    return [dict create \
        slow_cell_ps [expr {($ts_62 - $ts_0) / 62.0}] \
        fast_cell_ps [expr {($tf_62 - $tf_0) / 62.0}] \
        fs_mv $fs \
        fs_norm_mv [expr {$fs * 1.8 / $vdd}] \
        step_ps $step \
        gain_ps_per_mv $gain \
        zero_code [expr {$lead0_zero / $step + 1.0}]]
}

# Launch times of the first of two back-to-back conversions, in ns after CLK
# falls, for an input of MIN_MV (the ramp's most negative level). START lags
# there, so the slow line ends last and the lines have the least time to
# precharge before the next conversion.
proc first_launch {curve {min_mv -208.0}} {
    set ramp [figure $curve ramp_ns]
    set vin_low [figure $curve vin_0]
    set dt_low [figure $curve dt_0]
    set dt_zero [figure $curve dt_8]
    if {[figure $curve vin_8] != 0.0} {
        error "first_launch: vtc point 8 is at [figure $curve vin_8] mV, expected 0 mV"
    }
    if {$vin_low >= 0 || $min_mv >= 0} {
        error "first_launch: inputs must be negative (vtc point 0 at $vin_low mV, ramp end at $min_mv mV)"
    }
    if {$ramp <= 0} {
        error "first_launch: ramp is $ramp ns, it must be positive"
    }

    # Extrapolate the edge spacing linearly to the ramp's end and split it between the edges
    set swing [expr {($dt_low - $dt_zero) * $min_mv / $vin_low / 1000.0}]
    if {$swing >= 0} {
        error "first_launch: STOP does not lead at $vin_low mV (dt_0 $dt_low ps, dt_8 $dt_zero ps)"
    }
    set stop_zero [expr {$ramp + $dt_zero / 1000.0}]
    set start [expr {$ramp - $swing / 2.0}]
    set stop [expr {$stop_zero + $swing / 2.0}]
    if {$stop <= 0} {
        error "first_launch: STOP would launch at $stop ns, before CLK falls"
    }
    return [dict create first_start_ns $start first_stop_ns $stop]
}

