# Full scale from a VTC run and one launch of the lines

set root [file normalize [file dirname [info script]]/..]
foreach script {figures spice_run} {
    source [file join $root scripts $script.tcl]
}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set curve [run_block fullscale vtc]
    set steps [run_block fullscale vernier_steps]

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

    # Judge the edge figures with the full-scale post script
    set log [file join $env(SIGNOFF_DIR) fullscale.log]
    set channel [open $log w]
    dict for {name value} [dict remove $inputs dt_zero vtest_mv] {
        puts $channel "$name = $value"
    }
    close $channel
    set judged [exec tclsh [file join $root benches fullscale_post.tcl] $log]
} message]} {
    puts stderr "fullscale: $message"
    exit 1
}
puts $judged
