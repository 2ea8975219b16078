# VTC linearity figures

source [file join [file dirname [file normalize [info script]]] .. scripts vtc_fit.tcl]

set status [catch {
    set log [post_log $argv]
    puts "vtc_post: reading $log"
    set figures [read_figures $log]

    # Fit the 17 points
    set vin [figure_list $figures vin 17]
    set dt [figure_list $figures dt 17]
    puts "vtc_post: fitting 17 points from [lindex $vin 0] to [lindex $vin end] mV"
    set results [vtc_fit $vin $dt]
} message]

if {$status} {
    puts stderr "vtc_post: $message"
    exit 1
}
print_figures $results {inl_pct gain_ps_per_mv range_ps}
