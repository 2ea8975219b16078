# Whole converter on a 16-sample ramp, with the encoder in Icarus

set root [file normalize [file dirname [info script]]/..]
foreach script {figures spice_run} {
    source [file join $root scripts $script.tcl]
}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set encoder [file join $root build rtl encoder_cosim.vvp]
    if {![file exists $encoder]} {
        error "$encoder is missing; run make rtl"
    }

    # d_cosim finds the compiled encoder in the run folder
    set folder $env(SIGNOFF_DIR)
    file delete [file join $folder encoder_cosim.vvp]
    file link -symbolic [file join $folder encoder_cosim.vvp] $encoder
    set deck [file join $folder convert.sp]
    write_deck [file join $root benches convert.sp] $deck
    finish_run [start_run $deck] $deck

    # Judge codes, decision times and power from the run's log
    set judged [exec tclsh [file join $root benches convert_post.tcl] [file rootname $deck].log]

    # Report the narrowest pulse at the last taps; a tap without a full pulse in some conversion reads 0
    set pulses [named_figures [read_figures [file rootname $deck].log] {narrowest_d_ps narrowest_clk_ps}]
} message]} {
    puts stderr "convert: $message"
    exit 1
}
puts $judged
print_figures $pulses {narrowest_d_ps narrowest_clk_ps}
