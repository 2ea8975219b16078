# SNDR measurement tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]
source [file join $root scripts sndr.tcl]

# Quantize a tone of AMPLITUDE (of half scale) near bin BIN with an ideal 6-bit quantizer
proc quantized_tone {amplitude bin {count 4096} {center 32.0}} {
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set level [expr {$center + 32.0 * $amplitude * sin(2.0 * acos(-1.0) * $bin * $index / $count + 0.3)}]
        lappend codes [expr {min(63, max(0, int(floor($level))))}]
    }
    return $codes
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

set minus_1dbfs [expr {pow(10.0, -1.0 / 20.0)}]
set ideal_db [expr {6.02 * 6 + 1.76 - 1.0}]

# A factor of 2 in either power moves SNDR by 3 dB, well outside 0.5 dB.
test sndr-1.1 {ideal 6-bit quantizer at -1 dBFS reads 6.02 N + 1.76 - 1 dB} -body {
    within [sndr [quantized_tone $minus_1dbfs 967] 967] [expr {$ideal_db - 0.5}] [expr {$ideal_db + 0.5}]
} -result 1

test sndr-1.2 {ideal 6-bit quantizer at full scale reads 1 dB more} -body {
    set low [sndr [quantized_tone $minus_1dbfs 967] 967]
    set high [sndr [quantized_tone 0.999 967] 967]
    within [expr {$high - $low}] 0.5 1.5
} -result 1

test sndr-1.3 {a DC shift of the codes does not count} -body {
    set centered [sndr [quantized_tone 0.5 967] 967]
    set shifted [sndr [quantized_tone 0.5 967 4096 40.0] 967]
    expr {abs($centered - $shifted) < 0.5}
} -result 1

test sndr-1.4 {a coarser quantizer reads 6 dB less} -body {
    set fine [sndr [quantized_tone $minus_1dbfs 967] 967]
    set coarse [sndr [lmap code [quantized_tone $minus_1dbfs 967] {expr {2 * ($code / 2)}}] 967]
    within [expr {$fine - $coarse}] 5.0 7.0
} -result 1

# Sum the noise bins of a plain DFT, DC and the tone's two bins left out
proc plain_dft_sndr {codes bin} {
    set count [llength $codes]
    set signal 0.0
    set noise 0.0
    for {set k 1} {$k < $count} {incr k} {
        set re 0.0
        set im 0.0
        set index 0
        foreach code $codes {
            set phase [expr {2.0 * acos(-1.0) * $k * $index / $count}]
            set re [expr {$re + $code * cos($phase)}]
            set im [expr {$im - $code * sin($phase)}]
            incr index
        }
        set bin_power [expr {$re * $re + $im * $im}]
        if {$k == $bin || $k == $count - $bin} {
            set signal [expr {$signal + $bin_power}]
        } else {
            set noise [expr {$noise + $bin_power}]
        }
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

test sndr-1.5 {the Parseval sum equals a plain DFT's noise bins} -body {
    set codes [quantized_tone $minus_1dbfs 29 256]
    expr {abs([sndr $codes 29] - [plain_dft_sndr $codes 29]) < 1e-6}
} -result 1

test sndr-2.1 {a tone off its bin leaks and reads far lower} -body {
    expr {[sndr [quantized_tone $minus_1dbfs 967.3] 967] < 20.0}
} -result 1

test sndr-2.2 {a tone a hundredth of a bin off reads lower} -body {
    expr {[sndr [quantized_tone $minus_1dbfs 967.01] 967] < $ideal_db - 3.0}
} -result 1

test sndr-2.3 {a clipped tone reads lower} -body {
    expr {[sndr [quantized_tone 1.2 967] 967] < $ideal_db - 10.0}
} -result 1

test sndr-2.4 {the tone in another bin reads as noise} -body {
    expr {[sndr [quantized_tone $minus_1dbfs 967] 965] < -20.0}
} -result 1

test sndr-3.1 {a missing record fails} -body {
    read_codes [file join $cases sndr_missing.txt] 4096
} -returnCodes error -match glob -result {code record * does not exist}

test sndr-3.2 {a short record fails} -body {
    read_codes [file join $cases sndr_short.txt] 4096
} -returnCodes error -match glob -result {code record * holds 4000 codes, expected 4096}

test sndr-3.3 {a garbled record fails} -body {
    read_codes [file join $cases sndr_garbled.txt] 4
} -returnCodes error -match glob -result {code record * line 3 is not a code (x)}

test sndr-3.4 {a code above 63 fails} -body {
    read_codes [file join $cases sndr_range.txt] 4096
} -returnCodes error -match glob -result {code record * line 1001 is 64, above 63}

test sndr-3.5 {an empty record fails} -setup {
    set path [makeFile {} sndr_empty.txt]
} -body {
    read_codes $path 4096
} -cleanup {
    removeFile sndr_empty.txt
} -returnCodes error -match glob -result {code record * holds 0 codes, expected 4096}

test sndr-3.6 {a record whose length is not a power of 2 fails} -body {
    sndr [lrange [quantized_tone 0.5 967] 0 4094] 967
} -returnCodes error -result {sndr: record has 4095 samples, expected a power of 2 of at least 16}

test sndr-3.7 {a tone bin at DC or Nyquist fails} -body {
    list [catch {sndr [quantized_tone 0.5 967] 0}] [catch {sndr [quantized_tone 0.5 967] 2048}]
} -result {1 1}

test sndr-3.8 {a constant record fails} -body {
    sndr [lrepeat 4096 32] 967
} -returnCodes error -result {sndr: the record holds no tone in bin 967}

test sndr-3.9 {a non-numeric sample fails} -body {
    sndr [lreplace [quantized_tone 0.5 967] 5 5 x] 967
} -returnCodes error -result {sndr: sample is not a number (x)}

cleanupTests
