# Bias start-up figure

source [file join [file dirname [file normalize [info script]]] .. scripts startup.tcl]

post_main startup_post $argv {apply {figures {
    # Bias current 2 us after the crossing, at the end, and by design
    dict create settle_error_pct [settle_error_pct [named_figures $figures {i_settle_ua i_final_ua i_design_ua}]]
}}} {settle_error_pct}
