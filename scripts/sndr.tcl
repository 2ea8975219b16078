# SNDR of a coherent tone record

source [file join [file dirname [info script]] figures.tcl]

# Read codes, one whole number a line, and check their count and range
proc read_codes {path count {maximum 63}} {
    if {![file isfile $path]} {
        error "code record $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set codes {}
    set line_number 0
    foreach line [split [string trim $text] \n] {
        incr line_number
        set line [string trim $line]
        if {![regexp {^[0-9]+$} $line]} {
            error "code record $path line $line_number is not a code ($line)"
        }
        set code [scan $line %d]
        if {$code > $maximum} {
            error "code record $path line $line_number is $code, above $maximum"
        }
        lappend codes $code
    }
    if {[llength $codes] != $count} {
        error "code record $path holds [llength $codes] codes, expected $count"
    }
    return $codes
}

# Return the SNDR (dB) of a coherent record whose tone sits in bin BIN.
# Only the tone's own bin (and its mirror) counts as signal and DC is left out.
# Every other bin is noise and distortion, taken by Parseval as the AC power
# less the tone, which equals the sum of those DFT bins.
proc sndr {codes bin} {
    set count [llength $codes]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "sndr: record has $count samples, expected a power of 2 of at least 16"
    }
    if {![string is integer -strict $bin] || $bin < 1 || 2 * $bin >= $count} {
        error "sndr: tone bin $bin is outside 1 to [expr {$count / 2 - 1}]"
    }
    set values {}
    foreach code $codes {
        lappend values [require_number "sndr: sample" $code]
    }

    # Remove DC
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]

    # Take the AC power and the tone bin's DFT
    set power 0.0
    set real_part 0.0
    set imaginary_part 0.0
    set step [expr {2.0 * acos(-1.0) / $count}]
    set index 0
    foreach value $values {
        set ac [expr {$value - $mean}]
        set power [expr {$power + $ac * $ac}]
        set phase [expr {$step * (($bin * $index) % $count)}]
        set real_part [expr {$real_part + $ac * cos($phase)}]
        set imaginary_part [expr {$imaginary_part - $ac * sin($phase)}]
        incr index
    }
    set power [expr {$power / $count}]
    set signal [expr {2.0 * ($real_part * $real_part + $imaginary_part * $imaginary_part) / ($count * $count)}]
    set rest [expr {$power - $signal}]
    if {$signal <= 0.0} {
        error "sndr: the record holds no tone in bin $bin"
    }
    if {$rest <= 1e-12 * $signal} {
        error "sndr: the record holds nothing but the tone, so it cannot be a quantized record"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

# Transform REAL and IMAGINARY parts in place (radix 2) and return both
proc fft {real imaginary} {
    set count [llength $real]

    # Reorder by bit-reversed index
    set reversed 0
    for {set index 1} {$index < $count} {incr index} {
        set bit [expr {$count >> 1}]
        while {$reversed & $bit} {
            set reversed [expr {$reversed ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set reversed [expr {$reversed ^ $bit}]
        if {$index < $reversed} {
            set swap [lindex $real $index]
            lset real $index [lindex $real $reversed]
            lset real $reversed $swap
            set swap [lindex $imaginary $index]
            lset imaginary $index [lindex $imaginary $reversed]
            lset imaginary $reversed $swap
        }
    }

    # Combine butterflies of doubling size
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * acos(-1.0) / $size}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set twiddle_real [expr {cos($step * $offset)}]
            set twiddle_imaginary [expr {sin($step * $offset)}]
            for {set top $offset} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set bottom_real [lindex $real $bottom]
                set bottom_imaginary [lindex $imaginary $bottom]
                set product_real [expr {$twiddle_real * $bottom_real - $twiddle_imaginary * $bottom_imaginary}]
                set product_imaginary [expr {$twiddle_real * $bottom_imaginary + $twiddle_imaginary * $bottom_real}]
                set top_real [lindex $real $top]
                set top_imaginary [lindex $imaginary $top]
                lset real $bottom [expr {$top_real - $product_real}]
                lset imaginary $bottom [expr {$top_imaginary - $product_imaginary}]
                lset real $top [expr {$top_real + $product_real}]
                lset imaginary $top [expr {$top_imaginary + $product_imaginary}]
            }
        }
    }
    return [list $real $imaginary]
}

# Return the level (dBFS) of bins 1 to N/2 of a code record, DC removed.
# 0 dBFS is a sine of FULL_SCALE codes peak to peak (64 codes spans the
# whole 6-bit range), so a coherent tone reads its own amplitude. Bins
# below -200 dBFS are written as -200 to keep exact zeros plottable.
proc spectrum {codes {full_scale 64}} {
    set count [llength $codes]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "spectrum: record has $count samples, expected a power of 2 of at least 16"
    }
    set values {}
    foreach code $codes {
        lappend values [require_number "spectrum: sample" $code]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set values [lmap value $values {expr {$value - $mean}}]

    lassign [fft $values [lrepeat $count 0.0]] real imaginary
    set peak [expr {$full_scale / 2.0}]
    set levels {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        set magnitude [expr {hypot([lindex $real $bin], [lindex $imaginary $bin])}]

        # Take the Nyquist bin once, since it has no mirror
        set scale [expr {$bin == $count / 2 ? $count : $count / 2.0}]
        set amplitude [expr {$magnitude / $scale / $peak}]
        lappend levels [expr {$amplitude > 1e-10 ? 20.0 * log10($amplitude) : -200.0}]
    }
    return $levels
}
