# Shared test setup

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach script {figures vtc_fit fullscale offset ramp_codes code_edges startup idle_nodesets} {
    source [file join $root scripts $script.tcl]
}

# Read a file of tests/cases
proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Compare numbers with a relative tolerance of 1e-9, nested lists by element, other words exactly
proc near_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {[llength $want] > 1 || [llength $have] > 1} {
            if {![near_match $want $have]} {
                return 0
            }
        } elseif {[string is double -strict $want] && [string is double -strict $have]} {
            if {abs($want - $have) > 1e-9 * max(1.0, abs($want))} {
                return 0
            }
        } elseif {$want ne $have} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

# Run a post script and return its exit code, stdout and stderr
proc run_post {name args} {
    set channel [file tempfile errors]
    close $channel
    set script [file join $::root benches $name.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            file delete $errors
            error "$name did not run: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set stderr [string trim [read $channel]]
    close $channel
    file delete $errors
    return [list $code $output $stderr]
}

# Return the name = value lines of some output as a flat list
proc printed_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    return $figures
}
