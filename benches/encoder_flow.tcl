# Encoder flow in the run folder

set root [file normalize [file join [file dirname [info script]] ..]]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "encoder_flow: SIGNOFF_DIR is not set; run this bench through signoff"
    exit 1
}

# Run the flow script and pass on its figures and exit code
set script [file join $root scripts encoder_flow.tcl]
if {[catch {exec [info nameofexecutable] $script $env(SIGNOFF_DIR) >@ stdout 2>@ stderr}]} {
    exit 1
}
