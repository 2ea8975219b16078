# Gate-level encoder to SPICE tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]
source [file join $root scripts encoder_spice.tcl]

# Port lists as the cell library's SPICE gives them
set library {
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.SUBCKT sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
.ends
}
set ports [cell_ports $library]

test encoder_spice-1.1 {cell ports keep the library's order} -body {
    dict get $ports sky130_fd_sc_hd__dfrtn_1
} -result {CLK_N D RESET_B VGND VNB VPB VPWR Q}

test encoder_spice-1.2 {instances follow the port order, with supplies and an alias resolved} -body {
    lrange [split [encoder_subckt [gate_netlist [case_text encoder_gates_small.v]] $ports] \n] 3 5
} -result {{x001 therm31 VSS VSS VDD VDD n_000_ sky130_fd_sc_hd__inv_1} {x002 clk n_000_ rst_n VSS VSS VDD VDD code0 sky130_fd_sc_hd__dfrtn_1} {.ends encoder_cells}}

test encoder_spice-1.3 {the subcircuit pins are the supplies, clock, reset, 63 thermometer bits and 6 code bits} -body {
    set header [lindex [split [encoder_subckt [gate_netlist [case_text encoder_gates_small.v]] $ports] \n] 2]
    list [lrange $header 0 5] [llength $header] [lindex $header end]
} -result {{.subckt encoder_cells VDD VSS clk rst_n} 75 code5}

test encoder_spice-2.1 {a cell the library lacks fails} -body {
    encoder_subckt [gate_netlist [string map {inv_1 inv_9} [case_text encoder_gates_small.v]]] $ports
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_9 has no subcircuit in the cell library}

test encoder_spice-2.2 {an unconnected pin fails, and so does a pin the cell lacks} -body {
    list [catch {encoder_subckt [gate_netlist [string map {".RESET_B(rst_n)" ""} [case_text encoder_gates_small.v]]] $ports} message] $message \
        [catch {encoder_subckt [gate_netlist [string map {".A(decoded" ".B(decoded"} [case_text encoder_gates_small.v]]] $ports} message] $message
} -result {1 {pin RESET_B of _002_ (sky130_fd_sc_hd__dfrtn_1) is not connected} 1 {pin A of _001_ (sky130_fd_sc_hd__inv_1) is not connected}}

test encoder_spice-2.3 {a constant on a pin or in an assignment fails} -body {
    list [catch {gate_netlist [string map {".RESET_B(rst_n)" ".RESET_B(1'b1)"} [case_text encoder_gates_small.v]]} message] $message \
        [catch {gate_netlist [string map {"= therm\[31\]" "= 1'b0"} [case_text encoder_gates_small.v]]} message] $message
} -result {1 {pin RESET_B of _002_ is tied to '1'b1', which is not supported} 1 {constant assignment 'assign decoded[5] = 1'b0' is not supported}}

test encoder_spice-2.4 {a netlist without cells fails} -body {
    gate_netlist "module encoder(clk);\n  input clk;\nendmodule\n"
} -returnCodes error -result {the netlist holds no sky130_fd_sc_hd cell}

cleanupTests
