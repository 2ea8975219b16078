# VTC curve and its deviation from a line, through the block runs that fullscale,
# linearity and model share at the same corner

set root [file normalize [file dirname [info script]]/..]
foreach script {figures spice_run} {
    source [file join $root scripts $script.tcl]
}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set log [file join $env(SIGNOFF_DIR) vtc.log]
    run_block vtc vtc

    # Print the deck's own figures, then judge them with the VTC post script
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^(vin_[0-9]+|dt_[0-9]+|ramp_ns) = } $line]} {
            puts $line
        }
    }
    set judged [exec tclsh [file join $root benches vtc_post.tcl] $log]
} message]} {
    puts stderr "vtc: $message"
    exit 1
}
puts $judged
