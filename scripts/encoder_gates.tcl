# Map the encoder RTL onto sky130_fd_sc_hd cells at typical, for the gate-level
# encoder that the whole-converter bench simulates and whose power it reports.
# Run by make as: yosys -c scripts/encoder_gates.tcl (writes build/rtl/encoder_gates.v)

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set output [file join $root build rtl encoder_gates.v]
if {![file isfile $liberty]} {
    error "encoder_gates: $liberty is missing"
}

# The flow's own list leaves out the probe and multi-supply (lpflow) cells too
set dont_use {-dont_use *lpflow* -dont_use *probe*}

read_slang [file join $root rtl encoder.sv]
hierarchy -top encoder
synth -top encoder -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $liberty
file mkdir [file dirname $output]
write_verilog -noattr -noexpr $output
