# Input offset figures

source [file join [file dirname [file normalize [info script]]] .. scripts offset.tcl]

set status [catch {
    set log [post_log $argv]
    puts "offset_post: reading $log"
    set figures [read_figures $log]

    # Gather the three edge spacings
    set inputs [dict create]
    foreach name {vstep_mv dt_neg dt_zero dt_pos} {
        dict set inputs $name [figure $figures $name]
    }
    set results [input_offset $inputs]
} message]

if {$status} {
    puts stderr "offset_post: $message"
    exit 1
}
print_figures $results {offset_mv gain_ps_per_mv}
