# Model parameters from block runs

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] fullscale.tcl]

# Write the model's parameter file in the order lanetimeadc_model reads it
proc write_model_parameters {path corner noise_mv seed vin dt start_delays stop_delays offsets} {
    if {[llength $vin] != 17 || [llength $dt] != 17} {
        error "model: the VTC curve needs 17 points, got [llength $vin] and [llength $dt]"
    }
    foreach name {start_delays stop_delays offsets} {
        if {[llength [set $name]] != 63} {
            error "model: $name has [llength [set $name]] values, expected 63"
        }
    }
    if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
        error "model: corner name '$corner' is not one word"
    }
    set channel [open $path w]
    puts $channel "corner $corner"
    puts $channel [format "noise_mv %.6g" [require_number "model: noise_mv" $noise_mv]]
    puts $channel "seed [expr {int($seed)}]"
    set index 0
    foreach x $vin y $dt {
        puts $channel [format "vtc %d %.9g %.9g" $index \
            [require_number "model: vin_$index" $x] [require_number "model: dt_$index" $y]]
        incr index
    }
    set index 0
    foreach start $start_delays stop $stop_delays offset $offsets {
        puts $channel [format "stage %d %.9g %.9g %.9g" $index \
            [require_number "model: ts_$index" $start] [require_number "model: tf_$index" $stop] \
            [require_number "model: off_$index" $offset]]
        incr index
    }
    close $channel
}

# Refer the half-cell noise to the differential input (mV rms). This is an
# estimate from .noise: the discharge current noise, weighted by the ramp
# window and integrated from 1 kHz to 100 GHz by the deck, plus kT/C of the
# top-plate reset and of the bottom-plate sampling, in each of the two
# independent halves. C_S is the discharge current times the VTC gain, so it
# includes the top plate's parasitics. Line jitter is not included.
proc input_noise_mv {discharge_ua charge_fc gain_ps_per_mv temp_c} {
    foreach name {discharge_ua charge_fc gain_ps_per_mv} {
        if {[set $name] <= 0} {
            error "model: $name is [set $name], it must be positive"
        }
    }
    set boltzmann 1.380649e-23
    set capacitance [expr {$discharge_ua * $gain_ps_per_mv * 1e-15}]
    set sampled [expr {2.0 * $boltzmann * ($temp_c + 273.15) / $capacitance}]
    set ramp [expr {pow($charge_fc * 1e-15 / $capacitance, 2)}]
    return [expr {1e3 * sqrt(2.0 * ($sampled + $ramp))}]
}

# Compute the transistor full scale from the VTC and line runs, as benches/fullscale.tcl does
proc transistor_fullscale {curve steps} {
    return [fullscale_from_edges [dict remove [fullscale_inputs $curve $steps] dt_zero]]
}
