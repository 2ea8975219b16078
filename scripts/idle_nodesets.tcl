# Idle-state nodesets for the whole converter

# Return .nodeset lines for the idle state of a vernier netlist instanced as PATH
proc idle_nodesets {netlist path} {
    if {![file readable $netlist]} {
        error "idle_nodesets: cannot read $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    # Find the subcircuit ports; START and STOP are nets of the macro, and the taps T0 to T62 keep the bench's names
    if {![regexp -nocase -line {^\.subckt\s+vernier\s+(.*)$} $text -> ports]} {
        error "idle_nodesets: $netlist holds no vernier subcircuit"
    }
    set ports [string tolower $ports]
    if {![regexp {^x[a-z0-9_]*(\.x[a-z0-9_]*)*$} $path]} {
        error "idle_nodesets: $path is not an instance path"
    }

    # Inside the converter macro START and STOP are the macro's nets; a vernier
    # instanced at the top, as in the block benches, meets nets named start and stop
    if {[string first . $path] < 0} {
        set outer [dict create start start stop stop]
    } else {
        set parent [string range $path 0 [string last . $path]-1]
        set outer [dict create start $parent.start stop $parent.stop]
    }
    foreach port $ports {
        if {[regexp {^t[0-9]+$} $port]} {
            dict set outer $port $port
        }
    }

    set lines [list ".nodeset v([dict get $outer start])=0 v([dict get $outer stop])=0"]
    set cells 0
    set detectors 0
    foreach line [split $text \n] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[llength $words] < 2 || ![string match x* [lindex $words 0]]} {
            continue
        }
        set instance [lindex $words 0]
        set nets {}
        foreach net [lrange $words 3 end-1] {
            lappend nets [expr {[dict exists $outer $net] ? [dict get $outer $net] : "$path.$net"}]
        }

        # A cell at rest has a low OUT, a detector at rest a low Q, and the line
        # reset holds the lines precharged while CLK is high. One
        # nodeset a block is enough: ngspice clears a row of the matrix for
        # every nodeset at every iteration of the operating point, so each
        # extra nodeset costs time there (224 against 894 nodesets gave the
        # same operating point, see doc/design_notes.rst)
        switch -- [lindex $words end] {
            delay_cell - delay_cell_slow - delay_cell_mid - delay_cell_lead {
                lappend lines ".nodeset v([lindex $nets 1])=0"
                incr cells
            }
            line_reset {
                lappend lines ".nodeset v($path.$instance.reset)=1.6"
            }
            phase_det {
                lappend lines ".nodeset v([lindex $nets 2])=0"
                incr detectors
            }
        }
    }
    if {$cells == 0 || $detectors == 0} {
        error "idle_nodesets: $netlist has $cells delay cells and $detectors detectors"
    }
    return $lines
}

# Write the nodesets of one vernier instance, such as xadc.xvernier
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh idle_nodesets.tcl VERNIER_NETLIST INSTANCE_PATH OUTPUT"
        exit 1
    }
    lassign $argv netlist path output
    if {[catch {
        set lines [idle_nodesets $netlist $path]
        set channel [open $output w]
        puts $channel "* Idle-state nodesets of the vernier instance $path, written by scripts/idle_nodesets.tcl"
        puts $channel [join $lines \n]
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "idle_nodesets: wrote [llength $lines] lines to $output"
}
