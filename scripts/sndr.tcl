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
