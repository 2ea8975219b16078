# VTC linearity figures

source [file join [file dirname [file normalize [info script]]] .. scripts vtc_fit.tcl]

post_main vtc_post $argv {apply {figures {
    # Fit the 17 points
    set vin [figure_list $figures vin 17]
    set dt [figure_list $figures dt 17]
    puts "vtc_post: fitting 17 points from [lindex $vin 0] to [lindex $vin end] mV"
    vtc_fit $vin $dt
}}} {inl_pct gain_ps_per_mv range_ps}
