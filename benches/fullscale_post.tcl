# Full-scale figures from edge times

source [file join [file dirname [file normalize [info script]]] .. scripts fullscale.tcl]

set status [catch {
    set log [post_log $argv]
    puts "fullscale_post: reading $log"
    set figures [read_figures $log]

    # Gather edge spacings and tap arrivals
    set inputs [dict create]
    foreach name {dt_neg dt_pos ts_0 ts_62 tf_0 tf_62 lead0_zero vdd} {
        dict set inputs $name [figure $figures $name]
    }
    set results [fullscale_from_edges $inputs]
} message]

if {$status} {
    puts stderr "fullscale_post: $message"
    exit 1
}
print_figures $results {fs_mv fs_norm_mv step_ps gain_ps_per_mv zero_code}
