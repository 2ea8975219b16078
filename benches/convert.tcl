# Whole converter on a 16-sample ramp

set root [file normalize [file dirname [info script]]/..]
foreach script {figures spice_run} {
    source [file join $root scripts $script.tcl]
}

# The ramp runs as four parts, each with its own lead-in conversion, one
# after another: a whole-converter run holds 2.5 GB, and signoff runs the
# three corners of this bench at once beside other benches.
set parts {0 4 8 12}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set encoder [file join $root build rtl encoder_cosim.vvp]
    if {![file exists $encoder]} {
        error "$encoder is missing; run make rtl"
    }

    # Run every part
    set figures {}
    foreach first $parts {
        set folder [file join $env(SIGNOFF_DIR) part$first]
        file mkdir $folder
        file delete [file join $folder encoder_cosim.vvp]
        file link -symbolic [file join $folder encoder_cosim.vvp] $encoder
        set deck [file join $folder convert_part.sp]
        write_deck [file join $root benches convert_part.sp] $deck \
            [list ".param first=0" ".param first=$first" "let first = 0" "let first = $first"]
        puts "convert: running samples $first to [expr {$first + 3}]"
        flush stdout
        lappend figures [finish_run [start_run $deck] $deck]
        puts "convert: part$first finished"
    }

    # Collect codes, decision times and power
    set lines {}
    set power 0.0
    foreach first $parts part $figures {
        for {set sample $first} {$sample < $first + 4} {incr sample} {
            lappend lines "code_$sample = [figure $part code_$sample]"
            for {set detector 0} {$detector < 63} {incr detector} {
                set name decide_[expr {$sample * 100 + $detector}]
                if {![dict exists $part $name]} {
                    error "part $first printed no $name"
                }
                lappend lines "$name = [lindex [dict get $part $name] 0]"
            }
        }
        set power [expr {$power + [figure $part power_mw] / [llength $parts]}]
    }

    # Judge the whole ramp as one log
    set ramp [file join $env(SIGNOFF_DIR) ramp.log]
    set channel [open $ramp w]
    puts $channel [join $lines \n]
    close $channel
    set judged [exec tclsh [file join $root benches convert_post.tcl] $ramp]
} message]} {
    puts stderr "convert: $message"
    exit 1
}

puts $judged
puts [join [lsearch -all -inline $lines code_*] \n]
puts [format "power_mw = %.6g" $power]
