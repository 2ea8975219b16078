# Real-number model fitted to block runs, with its tone test

set root [file normalize [file dirname [info script]]/..]
foreach script {figures code_edges spice_run model sndr} {
    source [file join $root scripts $script.tcl]
}

set tone_bin 967
set tone_samples 4096
set tone_dbfs -1.0

# Run a program in the run folder and fail with its log
proc run_logged {tag log args} {
    set before [child_cpu_seconds]
    if {[catch {exec {*}$args >& $log} message]} {
        error "$tag failed ($message); see $log"
    }
    set after [child_cpu_seconds]
    if {$before >= 0 && $after >= 0} {
        puts [format "model: %s took %.1f CPU s" $tag [expr {$after - $before}]]
    }
}

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set; run this bench through signoff"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set corner $env(SIGNOFF_CORNER)
    set temp_c [require_number SIGNOFF_TEMP $env(SIGNOFF_TEMP)]
    set seed 1
    if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
        set seed $env(SIGNOFF_SEED)
    }

    # Simulate the VTC curve, the line steps and the detector offsets
    set edges [linearity_blocks model]
    foreach name {curve steps vin dt start_delays stop_delays offsets} {
        set $name [dict get $edges $name]
    }
    set model_fs_mv [dict get $edges fs_mv]

    # Estimate the input-referred noise from a half-cell .noise run over the ramp time
    set ramp_ns [figure $curve ramp_ns]
    set deck [file join $folder model_noise.sp]
    write_deck [file join $root benches model_noise.sp] $deck \
        [list ".param window_ns=4" ".param window_ns=$ramp_ns"]
    puts "model: running model_noise"
    set before [child_cpu_seconds]
    set noise [finish_run [start_run $deck] $deck]
    set after [child_cpu_seconds]
    if {$before >= 0 && $after >= 0} {
        puts [format "model: model_noise took %.1f CPU s" [expr {$after - $before}]]
    }
    set gain [expr {([lindex $dt end] - [lindex $dt 0]) / ([lindex $vin end] - [lindex $vin 0])}]
    set noise_mv [input_noise_mv [figure $noise discharge_ua] [figure $noise charge_fc] $gain $temp_c]

    # Write the model's parameters and run the tone in Icarus
    set parameters [file join $folder model_parameters.txt]
    write_model_parameters $parameters $corner $noise_mv $seed $vin $dt $start_delays $stop_delays $offsets
    set amplitude_mv [expr {pow(10.0, $tone_dbfs / 20.0) * $model_fs_mv / 2.0}]
    set sources [lmap file {rtl/encoder.sv model/lanetimeadc_model.sv benches/model_tb.sv} {file join $root $file}]
    set program [file join $folder model_tb.vvp]
    run_logged iverilog [file join $folder model_compile.log] iverilog -g2012 -o $program {*}$sources
    set codes_file [file join $folder model_codes.txt]
    file delete $codes_file
    cd $folder
    run_logged vvp [file join $folder model_tb.log] vvp -n $program \
        +model_parameters=$parameters +codes=$codes_file +amplitude_mv=$amplitude_mv \
        +samples=$tone_samples +bin=$tone_bin
    cd $root

    # Measure the tone record
    set codes [read_codes $codes_file $tone_samples]
    set results [dict create \
        sndr_db [sndr $codes $tone_bin] \
        tone_min_code [tcl::mathfunc::min {*}$codes] \
        tone_max_code [tcl::mathfunc::max {*}$codes] \
        noise_mv $noise_mv \
        model_fs_mv $model_fs_mv \
        amplitude_mv $amplitude_mv]
    set names {sndr_db tone_min_code tone_max_code noise_mv model_fs_mv amplitude_mv}

    # Compare full scale with the transistors' at typical
    if {$corner eq "tt"} {
        set transistor [transistor_fullscale $curve $steps]
        set transistor_fs_mv [dict get $transistor fs_mv]
        dict set results transistor_fs_mv $transistor_fs_mv
        dict set results fs_error_pct [expr {100.0 * abs($model_fs_mv - $transistor_fs_mv) / $transistor_fs_mv}]
        lappend names transistor_fs_mv fs_error_pct
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}
puts [format "model: corner %s, noise %.3f mV rms, tone of %.2f mV peak in bin %d" \
    $corner $noise_mv $amplitude_mv $tone_bin]
print_figures $results $names
