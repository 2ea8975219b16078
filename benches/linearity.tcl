# Static linearity from block runs

set root [file normalize [file dirname [info script]]/..]
foreach script {figures code_edges spice_run} {
    source [file join $root scripts $script.tcl]
}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }

    # Simulate the VTC curve, the line steps and the detector offsets, and combine them into code edges
    set result [linearity_blocks linearity]
} message]} {
    puts stderr "linearity: $message"
    exit 1
}

puts "linearity: missing codes [dict get $result missing_code_list]"
print_figures $result {dnl_lsb missing_codes inl_lsb fs_mv lsb_mv slow_cell_ps fast_cell_ps step_ps}
