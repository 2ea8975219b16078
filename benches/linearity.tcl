# Static linearity from block runs

set root [file normalize [file dirname [info script]]/..]
foreach script {figures code_edges spice_run} {
    source [file join $root scripts $script.tcl]
}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }

    # Simulate the VTC curve, the line steps and the detector offsets
    set curve [run_block linearity vtc]
    set steps [run_block linearity vernier_steps]
    set detectors [run_block linearity detector_offsets]

    set vin [figure_list $curve vin 17]
    set dt [figure_list $curve dt 17]
    set start_delays [figure_list $steps ts 63]
    set stop_delays [figure_list $steps tf 63]
    set offsets [figure_list $detectors off 63]

    # Combine them into code edges
    set result [code_edges $vin $dt $start_delays $stop_delays $offsets]
    foreach name {slow_cell_ps fast_cell_ps step_ps} {
        dict set result $name [figure $steps $name]
    }
} message]} {
    puts stderr "linearity: $message"
    exit 1
}

puts "linearity: missing codes [dict get $result missing_code_list]"
print_figures $result {dnl_lsb missing_codes inl_lsb fs_mv lsb_mv slow_cell_ps fast_cell_ps step_ps}
