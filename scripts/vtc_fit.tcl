# VTC straight-line fit

source [file join [file dirname [info script]] figures.tcl]

# Fit dt (ps) against vin (mV) and return gain, range and worst deviation
proc vtc_fit {vin dt} {
    if {[llength $vin] != [llength $dt]} {
        error "vtc_fit: vin has [llength $vin] points but dt has [llength $dt]"
    }
    set count [llength $vin]
    if {$count < 3} {
        error "vtc_fit: needs at least 3 points, got $count"
    }

    # Check the points
    set xs {}
    set ys {}
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [require_number "vtc_fit: vin_$index" [lindex $vin $index]]
        lappend ys [require_number "vtc_fit: dt_$index" [lindex $dt $index]]
    }

    # Fit the least-squares line
    set line [line_fit $xs $ys]
    if {![llength $line]} {
        error "vtc_fit: every vin is the same ([lindex $xs 0] mV)"
    }
    lassign $line slope intercept
    if {$slope <= 0} {
        error "vtc_fit: slope is $slope ps/mV, but dt must rise with vin"
    }

    # Take the worst deviation against the fitted range
    set vmin [tcl::mathfunc::min {*}$xs]
    set vmax [tcl::mathfunc::max {*}$xs]
    set range [expr {$slope * ($vmax - $vmin)}]
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - ($intercept + $slope * $x))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }

    return [dict create \
        gain_ps_per_mv $slope \
        range_ps $range \
        inl_pct [expr {100.0 * $worst / $range}]]
}
