# Input-referred offset

source [file join [file dirname [info script]] figures.tcl]

# Compute the offset from edge spacings at minus, zero and plus vstep_mv
proc input_offset {inputs} {
    set checked [require_inputs $inputs {dt_neg dt_zero dt_pos vstep_mv} offset]
    dict with checked {}
    if {$vstep_mv <= 0} {
        error "offset: vstep_mv is $vstep_mv, it must be positive"
    }

    set gain [expr {($dt_pos - $dt_neg) / (2.0 * $vstep_mv)}]
    if {$gain <= 0} {
        error "offset: gain is $gain ps/mV (dt_neg $dt_neg ps, dt_pos $dt_pos ps), it must be positive"
    }

    # Place the offset where the edges coincide
    return [dict create \
        offset_mv [expr {-$dt_zero / $gain}] \
        gain_ps_per_mv $gain]
}
