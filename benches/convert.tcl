# Whole converter on a 16-sample ramp, with the encoder in Icarus

set root [file normalize [file dirname [info script]]/..]
foreach script {figures spice_run} {
    source [file join $root scripts $script.tcl]
}

# Deck lines for the encoder's input pins. At the typical corner at 1.8 V,
# where the specification states power, the gate-level encoder runs on
# transistors from its own supply and loads the thermometer pins, and its
# mean supply power over the same 16 conversions is added to the macro's.
# Elsewhere one inverter loads each pin, which costs less simulation time.
proc encoder_lines {root typical} {
    set pins {}
    for {set bit 0} {$bit < 63} {incr bit} {
        lappend pins t$bit
    }
    if {$typical} {
        set cells [file join $root build rtl encoder_gates.spice]
        if {![file isfile $cells]} {
            error "$cells is missing; run make rtl"
        }
        set netlist [join [list \
            ".include \"$cells\"" \
            "vdde vdde 0 {vdd}" \
            "xencoder vdde 0 clk reset_src [join $pins] e0 e1 e2 e3 e4 e5 encoder_cells"] \n]
        set save "save i(vdde)"
        set power [join {
            "meas tran encoder_current avg i(vdde) from=60n to=700n"
            "let encoder_power_mw = -encoder_current*supply*1000"
            {echo "encoder_power_mw = $&encoder_power_mw"}
            "let power_total_mw = power_mw + encoder_power_mw"
            {echo "power_total_mw = $&power_total_mw"}} \n]
    } else {
        set netlist [join [lmap pin $pins {
            string cat "xload$pin $pin 0 0 vdd vdd nc$pin sky130_fd_sc_hd__inv_1"
        }] \n]
        set save ""
        set power ""
    }
    return [list @encoder_cells@ $netlist @encoder_save@ $save @encoder_power@ $power]
}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set encoder [file join $root build rtl encoder_cosim.vvp]
    if {![file exists $encoder]} {
        error "$encoder is missing; run make rtl"
    }
    set typical [expr {$env(SIGNOFF_PROCESS) eq "tt" && abs($env(SIGNOFF_VDD) - 1.8) < 1e-9}]

    # d_cosim finds the compiled encoder in the run folder
    set folder $env(SIGNOFF_DIR)
    file delete [file join $folder encoder_cosim.vvp]
    file link -symbolic [file join $folder encoder_cosim.vvp] $encoder
    set deck [file join $folder convert.sp]
    write_deck [file join $root benches convert.sp] $deck [encoder_lines $root $typical]
    finish_run [start_run $deck] $deck

    # Judge codes, decision times and power from the run's log
    set judged [exec tclsh [file join $root benches convert_post.tcl] [file rootname $deck].log]

    # Report the narrowest pulse at the last taps; a tap without a full pulse in some conversion reads 0
    set figures [read_figures [file rootname $deck].log]
    set pulses [named_figures $figures {narrowest_d_ps narrowest_clk_ps}]
    if {$typical} {
        set power [named_figures $figures {encoder_power_mw power_total_mw}]
    }
} message]} {
    puts stderr "convert: $message"
    exit 1
}
puts $judged
print_figures $pulses {narrowest_d_ps narrowest_clk_ps}
if {$typical} {
    print_figures $power {encoder_power_mw power_total_mw}
} else {
    puts "convert: the encoder's power is simulated at the typical corner at 1.8 V only, where the specification states power"
}
