# Encoder logic simulation

set root [file normalize [file dirname [info script]]/..]
source [file join $root scripts encoder_sim.tcl]

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]

    # Compile the encoder with its testbench
    puts "encoder_sim: compiling in $folder"
    set sources [list [file join $root rtl encoder.sv] [file join $root benches encoder_tb.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $folder encoder_tb.vvp] {*}$sources >& [file join $folder compile.log]} message]} {
        error "iverilog failed ($message); see [file join $folder compile.log]"
    }

    # Run the testbench in the run folder
    puts "encoder_sim: running vvp"
    set log [file join $folder encoder_sim.log]
    cd $folder
    if {[catch {exec vvp -n encoder_tb.vvp >& $log} message]} {
        error "vvp failed ($message); see $log"
    }

    # Read the counts and show the first mismatches
    set channel [open $log]
    set text [read $channel]
    close $channel
    set figures [encoder_figures $text]
    set mismatches [encoder_mismatches $text]
    foreach line [lrange $mismatches 0 9] {
        puts $line
    }
    if {[llength $mismatches] > 10} {
        puts "encoder_sim: [expr {[llength $mismatches] - 10}] more mismatches in $log"
    }
} message]} {
    puts stderr "encoder_sim: $message"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
