# Bias start-up figure

source [file join [file dirname [file normalize [info script]]] .. scripts startup.tcl]

set status [catch {
    set log [post_log $argv]
    puts "startup_post: reading $log"
    set figures [read_figures $log]

    # Gather the three currents
    set inputs [dict create]
    foreach name {i_settle_ua i_final_ua i_design_ua} {
        dict set inputs $name [figure $figures $name]
    }
    set results [dict create settle_error_pct [settle_error_pct $inputs]]
} message]

if {$status} {
    puts stderr "startup_post: $message"
    exit 1
}
print_figures $results {settle_error_pct}
