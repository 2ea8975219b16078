# Bench figures from a log

# Parse every "name = value" line of a log into a dict of value lists
proc parse_figures {text} {
    set figures [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    foreach line [split $text \n] {
        # Mark measures that ngspice reports as failed
        if {[regexp -nocase {^\s*Error:\s*measure\s+([A-Za-z_][A-Za-z0-9_]*)} $line -> name]
                || [regexp -nocase {^\s*\.?meas(?:ure)?\s+\S+\s+([A-Za-z_][A-Za-z0-9_]*)\s.*\sfailed!?\s*$} $line -> name]} {
            dict lappend figures [string tolower $name] failed
            continue
        }

        # Keep the first token after the equals sign
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name token]} {
            continue
        }
        if {[regexp $number $token]} {
            set token [expr {double($token)}]
        } elseif {[string equal -nocase $token failed]} {
            set token failed
        }
        dict lappend figures [string tolower $name] $token
    }
    return $figures
}

# Read a log file into a figure dict
proc read_figures {path} {
    if {![file exists $path]} {
        error "log $path does not exist"
    }
    if {![file isfile $path]} {
        error "log $path is not a file"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "cannot read log $path: $message"
    }
    return [parse_figures $text]
}

# Check that a value is one finite number
proc require_number {name value} {
    set value [string trim $value]
    if {$value eq ""} {
        error "$name is missing"
    }
    if {$value eq "failed"} {
        error "$name failed"
    }
    if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
        error "$name is not finite ($value)"
    }

    # Accept decimal notation only, because Tcl would also read 0x10 or 1_000
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name is not a number ($value)"
    }
    set number [expr {double($value)}]
    if {abs($number) > 1.7976931348623157e308} {
        error "$name is not finite ($value)"
    }
    return $number
}

# Return one figure as a finite number
proc figure {figures name} {
    set name [string tolower $name]
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    set values [dict get $figures $name]
    if {"failed" in $values} {
        error "measure $name failed"
    }
    set numbers {}
    foreach value $values {
        lappend numbers [require_number "figure $name" $value]
    }

    # Refuse a name printed with different values, since it is unclear which run it is
    foreach number $numbers {
        if {$number != [lindex $numbers 0]} {
            error "figure $name has [llength $numbers] different values ($values)"
        }
    }
    return [lindex $numbers 0]
}

# Return PREFIX_0 .. PREFIX_{COUNT-1} as a list
proc figure_list {figures prefix count} {
    set numbers {}
    for {set index 0} {$index < $count} {incr index} {
        lappend numbers [figure $figures ${prefix}_$index]
    }
    return $numbers
}

# Check a dict of named inputs and return it with finite numbers
proc require_inputs {inputs names {context ""}} {
    if {$context ne ""} {
        append context ": "
    }
    if {[catch {dict size $inputs}]} {
        error "${context}inputs are not a dict of name and value"
    }
    set checked [dict create]
    foreach name $names {
        if {![dict exists $inputs $name]} {
            error "${context}input $name is missing"
        }
        dict set checked $name [require_number "${context}input $name" [dict get $inputs $name]]
    }
    return $checked
}

# Locate the bench log from the first argument or the run folder
proc post_log {arguments} {
    if {[llength $arguments] > 1} {
        error "expected at most one argument (the log), got [llength $arguments]"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) run.log]
    }
    error "no log given and SIGNOFF_DIR is not set"
}

# Print chosen results as name = value lines
proc print_figures {results names} {
    foreach name $names {
        puts [format "%s = %.6g" $name [dict get $results $name]]
    }
}

# Pick named figures into a dict of inputs
proc named_figures {figures names} {
    set inputs [dict create]
    foreach name $names {
        dict set inputs $name [figure $figures $name]
    }
    return $inputs
}

# Body of a post script: read the bench log, compute results from its
# figures with the command prefix, and print the chosen results, or exit 1
# with the tag and the reason
proc post_main {tag arguments compute outputs} {
    if {[catch {
        set log [post_log $arguments]
        puts "$tag: reading $log"
        set results [{*}$compute [read_figures $log]]
    } message]} {
        puts stderr "$tag: $message"
        exit 1
    }
    print_figures $results $outputs
}

# Fit a least-squares line through two lists of numbers and return its slope
# and intercept, or an empty list when every x is the same
proc line_fit {xs ys} {
    set count [llength $xs]
    set xmean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
    }
    if {$sxx == 0} {
        return {}
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$ymean - $slope * $xmean}]]
}
