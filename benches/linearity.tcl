# Static linearity from block runs

set root [file normalize [file dirname [info script]]/..]
foreach script {figures code_edges spice_run} {
    source [file join $root scripts $script.tcl]
}

# Read the CPU seconds of the finished child processes, or -1 where /proc is missing
proc child_cpu_seconds {} {
    if {[catch {
        set channel [open /proc/self/stat]
        set text [read $channel]
        close $channel
        lassign [lrange [string range $text [string last ")" $text]+2 end] 13 14] user system
        set seconds [expr {double($user + $system) / $::clock_ticks}]
    }]} {
        return -1
    }
    return $seconds
}
if {[catch {exec getconf CLK_TCK} clock_ticks]} {
    set clock_ticks 100
}

# Run one bench deck under this corner's header and netlist
proc run_block {bench} {
    global root env
    set deck [file join $env(SIGNOFF_DIR) $bench.sp]
    write_deck [file join $root benches $bench.sp] $deck
    puts "linearity: running $bench"
    set before [child_cpu_seconds]
    set figures [finish_run [start_run $deck] $deck]
    set after [child_cpu_seconds]
    if {$before >= 0 && $after >= 0} {
        puts [format "linearity: %s took %.1f CPU s" $bench [expr {$after - $before}]]
    }
    return $figures
}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }

    # Simulate the VTC curve, the line steps and the detector offsets
    set curve [run_block vtc]
    set steps [run_block vernier_steps]
    set detectors [run_block detector_offsets]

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
