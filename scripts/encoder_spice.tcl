# Write the gate-level encoder as a SPICE subcircuit of sky130_fd_sc_hd cells,
# so that the whole-converter bench can run it on transistors from its own
# supply. Run by make as:
#   tclsh scripts/encoder_spice.tcl build/rtl/encoder_gates.v CELLS.spice build/rtl/encoder_gates.spice

# Read the port order of every subcircuit in a cell library's SPICE
proc cell_ports {text} {
    set ports [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            dict set ports $name [regexp -all -inline {\S+} $pins]
        }
    }
    return $ports
}

# Turn a Verilog net into a SPICE node: therm[3] -> therm3, _045_ -> n_045_
proc spice_node {net} {
    set net [string trim $net]
    if {[regexp {^([A-Za-z][A-Za-z0-9_]*)\[(\d+)\]$} $net -> base index]} {
        return $base$index
    }
    if {[regexp {^_[0-9]+_$} $net]} {
        return n$net
    }
    if {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        return $net
    }
    error "net '$net' is not a plain net or bit"
}

# Parse the cell instances and the net aliases of a flat gate-level netlist
# as Yosys writes it (write_verilog -noattr -noexpr)
proc gate_netlist {text} {
    set instances {}
    set aliases [dict create]
    set body [regsub -all {/\*.*?\*/} $text ""]
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $statement -> left right]} {
            if {[string match *'* $right]} {
                error "constant assignment '$statement' is not supported"
            }
            dict set aliases [spice_node $left] [spice_node $right]
        } elseif {[regexp {^(sky130_fd_sc_hd__\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name pins]} {
            set connections [dict create]
            foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $pins] {
                if {[string match *'* $net] || $net eq ""} {
                    error "pin $pin of $name is tied to '$net', which is not supported"
                }
                dict set connections $pin [spice_node $net]
            }
            lappend instances [list $cell $name $connections]
        } elseif {[regexp {^sky130} $statement]} {
            error "cell statement not understood: [string range $statement 0 60]"
        }
    }
    if {[llength $instances] == 0} {
        error "the netlist holds no sky130_fd_sc_hd cell"
    }
    return [list $instances $aliases]
}

# Follow aliases to the net that a node stands for
proc resolve_node {aliases node} {
    set seen {}
    while {[dict exists $aliases $node]} {
        if {$node in $seen} {
            error "net aliases form a loop at $node"
        }
        lappend seen $node
        set node [dict get $aliases $node]
    }
    return $node
}

# Write the subcircuit: VPWR and VPB of every cell on VDD, VGND and VNB on VSS
proc encoder_subckt {netlist ports} {
    lassign $netlist instances aliases
    set pins [list VDD VSS clk rst_n]
    for {set bit 0} {$bit < 63} {incr bit} {
        lappend pins therm$bit
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend pins code$bit
    }
    set lines [list "* Encoder on sky130_fd_sc_hd cells" \
        "* Written by scripts/encoder_spice.tcl from the gate-level encoder; edit that script, not this file." \
        ".subckt encoder_cells [join $pins]"]
    set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
    foreach instance $instances {
        lassign $instance cell name connections
        if {![dict exists $ports $cell]} {
            error "cell $cell has no subcircuit in the cell library"
        }
        set nodes {}
        foreach pin [dict get $ports $cell] {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
            } elseif {[dict exists $connections $pin]} {
                lappend nodes [resolve_node $aliases [dict get $connections $pin]]
            } else {
                error "pin $pin of $name ($cell) is not connected"
            }
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $ports $cell]} {
                error "$cell has no pin $pin (instance $name)"
            }
        }
        lappend lines "x[string trim $name _] [join $nodes] $cell"
    }
    lappend lines ".ends encoder_cells"
    return [join $lines \n]
}

# Read the gate-level netlist and the cell library, and write the subcircuit
proc main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh scripts/encoder_spice.tcl GATES.v CELLS.spice OUT.spice"
    }
    lassign $arguments gates library output
    set texts {}
    foreach path [list $gates $library] {
        set channel [open $path]
        lappend texts [read $channel]
        close $channel
    }
    set netlist [encoder_subckt [gate_netlist [lindex $texts 0]] [cell_ports [lindex $texts 1]]]
    set channel [open $output w]
    puts $channel $netlist
    close $channel
}

# Run only when called as a script, so that the tests can source the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "encoder_spice: $message"
        exit 1
    }
}
