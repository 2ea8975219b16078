# Ramp code figures

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts figures.tcl]
source [file join $here .. scripts ramp_codes.tcl]

# The encoder registers the code 40 ns after the sampling edge and needs 10 ns of that
set decision_limit_ns 30.0
set samples 16
set detectors 63

# The ramp spans 416 mV differential (span in benches/convert.sp), one level a sample
set ramp_span_mv 416.0

set status [catch {
    set log [post_log $argv]
    puts "convert_post: reading $log"
    set figures [read_figures $log]

    # Turn the printed codes into integers
    set codes {}
    set index 0
    foreach value [figure_list $figures code $samples] {
        set code [expr {round($value)}]
        if {abs($value - $code) > 1e-6} {
            error "code_$index is not a whole code ($value)"
        }
        lappend codes $code
        incr index
    }
    set results [ramp_code_errors $codes]

    # Read the zero-input code off the ramp, every sample of which follows a conversion
    set inputs {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        lappend inputs [expr {$ramp_span_mv * ($sample / double($samples - 1) - 0.5)}]
    }
    dict set results zero_code [dict get [ramp_zero_code $codes $inputs] zero_code]

    # Gather every detector's decision time, named decide_<sample*100+detector>
    set decisions {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        for {set detector 0} {$detector < $detectors} {incr detector} {
            set name decide_[expr {$sample * 100 + $detector}]
            if {![dict exists $figures $name]} {
                error "figure $name is missing"
            }
            set values [dict get $figures $name]
            if {[llength $values] != 1} {
                error "figure $name is printed [llength $values] times"
            }
            lappend decisions $name [lindex $values 0]
        }
    }
    set timing [late_decisions $decisions $decision_limit_ns]
    dict set results late_decisions [dict get $timing late]
    dict set results t_last_ns [dict get $timing latest_ns]
    dict incr results errors [dict get $timing late]
    dict set results power_mw [figure $figures power_mw]
} message]

if {$status} {
    puts stderr "convert_post: $message"
    exit 1
}
puts "ramp codes: $codes"
puts "latest decision: [dict get $timing latest]"
print_figures $results {errors reversals missing_ends late_decisions t_last_ns power_mw zero_code}
