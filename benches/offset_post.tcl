# Input offset figures

source [file join [file dirname [file normalize [info script]]] .. scripts offset.tcl]

post_main offset_post $argv {apply {figures {
    # The three edge spacings around zero input
    input_offset [named_figures $figures {vstep_mv dt_neg dt_zero dt_pos}]
}}} {offset_mv gain_ps_per_mv}
