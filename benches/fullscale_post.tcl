# Full-scale figures from edge times

source [file join [file dirname [file normalize [info script]]] .. scripts fullscale.tcl]

post_main fullscale_post $argv {apply {figures {
    # Edge spacings at -100 and +100 mV, tap arrivals at +200 mV and the zero-input lead
    fullscale_from_edges [named_figures $figures {dt_neg dt_pos ts_0 ts_62 tf_0 tf_62 lead0_zero vdd}]
}}} {fs_mv fs_norm_mv step_ps gain_ps_per_mv zero_code slow_cell_ps fast_cell_ps}
