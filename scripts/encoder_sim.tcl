# Encoder testbench figures

# Read the failure and unknown-output counts from a testbench log
proc encoder_figures {text} {
    set figures [dict create]
    foreach name {failures unknown_outputs} {
        set values {}
        foreach line [split $text \n] {
            if {[regexp "^\\s*$name\\s*=(.*)\$" $line -> value]} {
                lappend values [string trim $value]
            }
        }

        # Refuse a count that is absent, repeated or not a whole number
        if {[llength $values] == 0} {
            error "figure $name is missing"
        }
        if {[llength $values] > 1} {
            error "figure $name is printed [llength $values] times ([join $values {, }])"
        }
        set value [lindex $values 0]
        if {![regexp {^[0-9]+$} $value]} {
            error "figure $name is not a count ($value)"
        }
        dict set figures $name [scan $value %d]
    }
    return $figures
}

# Return the mismatch lines of a testbench log
proc encoder_mismatches {text} {
    lsearch -all -inline -regexp [split $text \n] {^mismatch:}
}
