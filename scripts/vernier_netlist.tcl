# Vernier netlist writer

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh vernier_netlist.tcl OUTPUT"
    exit 1
}

set stages 63
set midscale 4

proc taps {prefix} {
    global stages
    set names {}
    for {set k 0} {$k < $stages} {incr k} {
        lappend names $prefix$k
    }
    return $names
}

set out {}
lappend out "* Vernier time-to-digital converter"
lappend out "* Written by scripts/vernier_netlist.tcl; edit that script, not this file."
lappend out ""
lappend out ".subckt vernier VDD VSS START STOP CLK VBN TUNE_S TUNE_F [taps T]"
lappend out ""
lappend out "* line biases and reset"
lappend out "xbias_slow VDD VSS VBN TUNE_S vbn_slow line_bias"
lappend out "xbias_fast VDD VSS VBN TUNE_F vbn_fast line_bias"
lappend out "xreset VDD VSS CLK end_slow end_fast arm line_reset"
lappend out ""
lappend out "* Mid-scale pair: $midscale mid-scale cells of eight steps each and one slow cell in the"
lappend out "* STOP path against [expr {$midscale + 1}] lead cells in the START path, all biased from the fast"
lappend out "* line, so the unstarved shares cancel. The nominal [expr {8 * $midscale + 1}] steps read about 32,"
lappend out "* because a nine-unit cell's restoring inverter trips closer to mid-supply on its slower ramp."
set previous STOP
for {set k 0} {$k < $midscale} {incr k} {
    lappend out "xmid$k VDD VSS $previous mid$k midtap$k vbn_fast arm delay_cell_mid"
    set previous mid$k
}
lappend out "xmid$midscale VDD VSS $previous mid$midscale midtap$midscale vbn_fast arm delay_cell_slow"
set stop_head mid$midscale
set previous START
for {set k 0} {$k <= $midscale} {incr k} {
    lappend out "xlead$k VDD VSS $previous lead$k leadtap$k vbn_fast arm delay_cell_lead"
    set previous lead$k
}
set start_head $previous
lappend out ""
lappend out "* slow line"
set previous $start_head
for {set k 0} {$k < $stages} {incr k} {
    lappend out "xslow$k VDD VSS $previous so$k ts$k vbn_slow arm delay_cell_slow"
    set previous so$k
}
lappend out ""
lappend out "* fast line"
set previous $stop_head
for {set k 0} {$k < $stages} {incr k} {
    lappend out "xfast$k VDD VSS $previous fo$k tf$k vbn_fast arm delay_cell"
    set previous fo$k
}
lappend out ""
lappend out "* End cells: each gives the last stage its OUT load, and its TAP tells the reset that the line has fired."
lappend out "xslow_end VDD VSS so[expr {$stages - 1}] so_end end_slow vbn_slow arm delay_cell_slow"
lappend out "xfast_end VDD VSS fo[expr {$stages - 1}] fo_end end_fast vbn_fast arm delay_cell"
lappend out ""
lappend out "* detectors"
for {set k 0} {$k < $stages} {incr k} {
    lappend out "xdet$k VDD VSS ts$k tf$k T$k qb$k phase_det"
}
lappend out ""
lappend out ".ends vernier"

set channel [open [lindex $argv 0] w]
puts $channel [join $out \n]
close $channel
puts "vernier_netlist: wrote [lindex $argv 0]"
