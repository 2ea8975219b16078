# Real-number model tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts sndr.tcl]

# Build an ideal part: 10 ps/mV VTC, 50 ps steps, 32 steps of mid-scale delay
proc ideal_part {} {
    set vin {}
    set dt {}
    for {set index 0} {$index < 17} {incr index} {
        lappend vin [expr {-160.0 + 20.0 * $index}]
        lappend dt [expr {10.0 * (-160.0 + 20.0 * $index)}]
    }
    set start {}
    set stop {}
    for {set k 0} {$k < 63} {incr k} {
        lappend start [expr {150.0 * ($k + 1)}]
        lappend stop [expr {1600.0 + 100.0 * ($k + 1)}]
    }
    return [list $vin $dt $start $stop [lrepeat 63 0.0]]
}

# Convert one input (mV) as the model should, through the VTC and the thresholds
proc expected_code {vin dt start stop offsets vin_mv} {
    set segment 0
    while {$segment < 15 && $vin_mv > [lindex $vin $segment+1]} {
        incr segment
    }
    lassign [lrange $vin $segment $segment+1] x0 x1
    lassign [lrange $dt $segment $segment+1] y0 y1
    set spacing [expr {$y0 + ($vin_mv - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
    set bits [lmap s $start f $stop o $offsets {expr {$spacing > $s - $f + $o}}]
    return [thermometer_code $bits]
}

# Run the model testbench on a parameter file and return its codes
proc model_codes {folder parameters amplitude_mv} {
    set sources [lmap file {rtl/encoder.sv model/lanetimeadc_model.sv benches/model_tb.sv} {file join $::root $file}]
    exec iverilog -g2012 -o [file join $folder tb.vvp] {*}$sources
    set codes [file join $folder codes.txt]
    exec vvp -n [file join $folder tb.vvp] +model_parameters=$parameters +codes=$codes +amplitude_mv=$amplitude_mv
    return [read_codes $codes 4096]
}

# Find the cyclic shift that lines a record up with another, or -1
proc cyclic_shift {codes reference} {
    set count [llength $codes]
    for {set shift 0} {$shift < $count} {incr shift} {
        if {[concat [lrange $reference $shift end] [lrange $reference 0 $shift-1]] eq $codes} {
            return $shift
        }
    }
    return -1
}

set folder [file join [temporaryDirectory] model_test_[pid]]
file mkdir $folder

test model-1.1 {noise of 200 fF and 0.1 fC at 27 C} -body {
    set kt [expr {1.380649e-23 * 300.15}]
    set expected [expr {1e3 * sqrt(2.0 * (2.0 * $kt / 200e-15 + pow(0.1e-15 / 200e-15, 2)))}]
    expr {abs([input_noise_mv 20.0 0.1 10.0 27.0] - $expected) < 1e-9}
} -result 1

test model-1.2 {a twice larger sampling capacitor lowers kT/C} -body {
    expr {[input_noise_mv 40.0 1e-9 10.0 27.0] / [input_noise_mv 20.0 1e-9 10.0 27.0]}
} -match near -result 0.7071067811865476

test model-1.3 {a zero discharge current fails} -body {
    input_noise_mv 0 0.1 10.0 27.0
} -returnCodes error -result {model: discharge_ua is 0, it must be positive}

test model-2.1 {a short stage list fails} -body {
    lassign [ideal_part] vin dt start stop offsets
    write_model_parameters [file join $folder short.txt] tt 0.5 1 $vin $dt [lrange $start 1 end] $stop $offsets
} -returnCodes error -result {model: start_delays has 62 values, expected 63}

test model-2.2 {a garbled figure fails} -body {
    lassign [ideal_part] vin dt start stop offsets
    write_model_parameters [file join $folder garbled.txt] tt 0.5 1 $vin $dt $start $stop [lreplace $offsets 7 7 failed]
} -returnCodes error -result {model: off_7 failed}

# The model and the Tcl transfer must give the same codes, one conversion late.
# Two detector offsets make a bubble, so the encoder's own mux tree is exercised.
test model-3.1 {the noiseless model follows the VTC and the thresholds} -body {
    lassign [ideal_part] vin dt start stop offsets
    lset offsets 40 75.0
    lset offsets 12 -30.0
    set parameters [file join $folder ideal.txt]
    write_model_parameters $parameters tt 0.0 1 $vin $dt $start $stop $offsets
    set amplitude [expr {pow(10.0, -1.0 / 20.0) * 160.0}]
    set codes [model_codes $folder $parameters $amplitude]
    set reference {}
    for {set index 0} {$index < 4096} {incr index} {
        set vin_mv [expr {$amplitude * sin(2.0 * 3.14159265358979323846 * ((967 * $index) % 4096) / 4096)}]
        lappend reference [expected_code $vin $dt $start $stop $offsets $vin_mv]
    }
    expr {[cyclic_shift $codes $reference] >= 0}
} -result 1

test model-3.2 {input-referred noise lowers SNDR} -body {
    lassign [ideal_part] vin dt start stop offsets
    set amplitude [expr {pow(10.0, -1.0 / 20.0) * 160.0}]
    set quiet [file join $folder quiet.txt]
    set noisy [file join $folder noisy.txt]
    write_model_parameters $quiet tt 0.0 1 $vin $dt $start $stop $offsets
    write_model_parameters $noisy tt 3.0 1 $vin $dt $start $stop $offsets
    set clean [sndr [model_codes $folder $quiet $amplitude] 967]
    set spoiled [sndr [model_codes $folder $noisy $amplitude] 967]
    list [expr {abs($clean - 37.12) < 0.2}] [expr {$spoiled < $clean - 3.0}]
} -result {1 1}

test model-4.1 {transistor full scale from the VTC and line figures} -body {
    set curve [dict create supply 1.8 vin_3 -100.0 dt_3 -1000.0 vin_13 100.0 dt_13 1000.0 vin_8 0.0 dt_8 0.0]
    set steps [dict create launch_lead_ps 4000.0 ts_0 200.0 ts_62 9500.0 tf_0 1800.0 tf_62 8000.0]
    dict get [transistor_fullscale $curve $steps] fs_mv
} -match near -result 320

file delete -force $folder
cleanupTests
