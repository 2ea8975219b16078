# Full scale from a VTC run and one launch of the lines

set root [file normalize [file dirname [info script]]/..]
foreach script {figures spice_run fullscale} {
    source [file join $root scripts $script.tcl]
}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set curve [run_block fullscale vtc]
    set steps [run_steps fullscale $curve]

    set inputs [fullscale_inputs $curve $steps]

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
print_figures [dict create precharge_ns [figure $steps precharge_ns] arm_ns [figure $steps arm_ns] \
    precharge_short_mv [figure $steps precharge_short_mv]] {precharge_ns arm_ns precharge_short_mv}
