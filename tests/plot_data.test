# Datasheet plot data tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]
source [file join $root scripts plot_data.tcl]

set limits [file join $root signoff lanetimeadc.limits.toml]
set work [file join [temporaryDirectory] plot_data_work]

# Sample a sine of AMPLITUDE codes in bin BIN around mid-scale, quantized if asked
proc tone {amplitude bin count {quantize 0}} {
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set level [expr {32.0 + $amplitude * sin(2.0 * acos(-1.0) * $bin * $index / $count + 0.3)}]
        lappend codes [expr {$quantize ? min(63, max(0, int(floor($level)))) : $level}]
    }
    return $codes
}

# Return the bin (from 1) and level of the highest entry
proc peak {levels} {
    set best 0
    set index 1
    foreach level $levels {
        if {$best == 0 || $level > [lindex $levels $best-1]} {
            set best $index
        }
        incr index
    }
    return [list $best [lindex $levels $best-1]]
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_back {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the rows of a data file as lists, comments left out, data sets split at blank lines
proc data_sets {path} {
    set sets {}
    set rows {}
    foreach line [split [string trimright [read_back $path]] \n] {
        if {[string match #* $line]} {
            continue
        }
        if {[string trim $line] eq ""} {
            if {[llength $rows]} {
                lappend sets $rows
                set rows {}
            }
            continue
        }
        lappend rows [regexp -all -inline {\S+} $line]
    }
    lappend sets $rows
    return $sets
}

set model_codes [tone [expr {32.0 * pow(10.0, -1.0 / 20.0)}] 967 4096 1]

# Build a run folder from the case logs, an ideal linearity run and a coherent model record.
# The linearity run has 10 ps/mV, 50 ps steps and detector 10 moved by 20 ps, which
# moves the 10/11 edge up by 0.4 LSB.
proc make_run {} {
    set run [file join $::work run]
    file delete -force $::work
    foreach corner {tt ss_cold ff_hot} log {vtc_good.log plot_vtc_ss_cold.log plot_vtc_ff_hot.log} {
        foreach bench {vtc fullscale} {
            file mkdir [file join $run $bench $corner]
            file copy [file join $::cases plot_cells_extracted.spice] [file join $run $bench $corner cells.spice]
        }
        file copy [file join $::cases $log] [file join $run vtc $corner vtc.log]
        file copy [file join $::cases plot_fullscale_$corner.log] [file join $run fullscale $corner command.log]
    }

    set folder [file join $run linearity tt]
    file mkdir $folder
    file copy [file join $::cases plot_cells_extracted.spice] [file join $folder cells.spice]
    set text ""
    for {set k 0} {$k < 17} {incr k} {
        append text "vin_$k = [expr {-160 + 20 * $k}]\ndt_$k = [expr {10 * (-160 + 20 * $k)}]\n"
    }
    write_text [file join $folder vtc.log] $text
    set text ""
    for {set k 0} {$k < 63} {incr k} {
        append text "ts_$k = [expr {150 * ($k + 1)}]\ntf_$k = [expr {1600 + 100 * ($k + 1)}]\n"
    }
    write_text [file join $folder vernier_steps.log] $text
    set text ""
    for {set k 0} {$k < 63} {incr k} {
        append text "off_$k = [expr {$k == 10 ? 20 : 0}]\n"
    }
    write_text [file join $folder detector_offsets.log] $text
    write_text [file join $folder command.log] "dnl_lsb = 0.4\nmissing_codes = 0\ninl_lsb = 0.4\n"

    set folder [file join $run model tt]
    file mkdir $folder
    file copy [file join $::cases plot_cells_extracted.spice] [file join $folder cells.spice]
    write_text [file join $folder model_codes.txt] [join $::model_codes \n]\n
    write_text [file join $folder command.log] [format \
        "model: corner tt, noise 0.000 mV rms, tone of 133.50 mV peak in bin 967\nsndr_db = %.6g\n" \
        [sndr $::model_codes 967]]
    return $run
}

proc remove_run {} {
    file delete -force $::work
}

# Run plot_data.tcl and return its exit code, stdout and stderr
proc run_main {args} {
    set script [file join $::root scripts plot_data.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

# A factor of 2 in amplitude moves a level by 6 dB, far outside these tolerances.
test plot_data-1.1 {a coherent tone of half full scale peaks in its bin at -6.02 dBFS} -body {
    lassign [peak [spectrum [tone 16.0 29 256]]] bin level
    list $bin [within $level -6.03 -6.01]
} -result {29 1}

test plot_data-1.2 {a quantized -1 dBFS tone peaks in bin 967 at -1 dBFS} -body {
    lassign [peak [spectrum $model_codes]] bin level
    list $bin [within $level -1.05 -0.95]
} -result {967 1}

test plot_data-1.3 {a -40 dBFS spur reads its own level in its own bin} -body {
    set codes [lmap main [tone 16.0 29 256] spur [tone 0.32 60 256] {expr {$main + $spur - 32.0}}]
    set levels [spectrum $codes]
    list [within [lindex $levels 59] -40.01 -39.99] [within [lindex $levels 28] -6.03 -6.01]
} -result {1 1}

test plot_data-1.4 {the spectrum's bins other than the tone add up to the SNDR's noise} -body {
    set levels [spectrum $model_codes]
    set noise 0.0
    set index 1
    foreach level $levels {
        if {$index != 967} {
            set noise [expr {$noise + pow(10.0, $level / 10.0) * ($index == 2048 ? 2.0 : 1.0)}]
        }
        incr index
    }
    set tone [expr {pow(10.0, [lindex $levels 966] / 10.0)}]
    expr {abs(10.0 * log10($tone / $noise) - [sndr $model_codes 967]) < 1e-6}
} -result 1

test plot_data-1.5 {a record whose length is not a power of 2 fails} -body {
    spectrum [lrange $model_codes 0 4094]
} -returnCodes error -result {spectrum: record has 4095 samples, expected a power of 2 of at least 16}

test plot_data-2.1 {the VTC curves are read back exactly} -setup {
    set run [make_run]
} -body {
    write_vtc_data [file join $work vtc.dat] [vtc_data $run {tt ss_cold ff_hot}] test
    set rows [lindex [data_sets [file join $work vtc.dat]] 0]
    list [llength $rows] [lindex $rows 0] [lindex $rows 8] [lindex $rows 16]
} -cleanup {
    remove_run
} -result {17 {-160 -1582 -3156.5 -829.5} {0 8 -1.25 2.5} {160 1618 3158.75 834.5}}

test plot_data-2.2 {the VTC data names the netlist of the runs} -setup {
    set run [make_run]
} -body {
    dict get [vtc_data $run {tt ss_cold ff_hot}] netlist
} -cleanup {
    remove_run
} -result {bias_core and vtc_half extracted, other cells schematic}

test plot_data-3.1 {DNL and INL per code match the moved detector} -setup {
    set run [make_run]
} -body {
    write_linearity_data [file join $work linearity.dat] [linearity_data [file join $run linearity tt]] test
    lassign [data_sets [file join $work linearity.dat]] dnl inl
    set dnl_moved [lmap row $dnl {if {abs([lindex $row 1]) > 1e-9} {set row} else continue}]
    set inl_moved [lmap row $inl {if {abs([lindex $row 1]) > 1e-9} {set row} else continue}]
    list [llength $dnl] [lindex $dnl 0 0] [lindex $dnl end 0] $dnl_moved \
        [llength $inl] [lindex $inl end 0] $inl_moved
} -cleanup {
    remove_run
} -match near -result {62 1 62 {{10 0.4} {11 -0.4}} 63 63 {{11 0.4}}}

test plot_data-3.2 {the peak codes of DNL and INL} -setup {
    set run [make_run]
} -body {
    set result [linearity_data [file join $run linearity tt]]
    list [peak_code [dict get $result dnl]] [peak_code [dict get $result inl]]
} -cleanup {
    remove_run
} -match near -result {{10 0.4} {11 0.4}}

test plot_data-4.1 {full scale per corner and the limits of the locked file} -setup {
    set run [make_run]
} -body {
    set data [fullscale_data $run {tt ss_cold ff_hot} $limits]
    write_fullscale_data [file join $work fullscale.dat] $data test
    data_sets [file join $work fullscale.dat]
} -cleanup {
    remove_run
} -result {{{0 tt 298.175 288 352} {1 ss_cold 329.439 288 352} {2 ff_hot 328.722 288 352}}}

test plot_data-5.1 {the main writes every plot's data and reports its figures} -setup {
    set run [make_run]
} -body {
    lassign [run_main $run [file join $work plots]] code output
    list $code [regexp {tone -(0\.9\d|1\.0\d) dBFS in bin 967} $output] \
        [regexp {peak DNL \+0\.400 LSB at code 10, peak INL \+0\.400 LSB at code 11} $output] \
        [lsort [glob -tails -directory [file join $work plots] *]]
} -cleanup {
    remove_run
} -result {0 1 1 {fullscale.dat labels.gp linearity.dat spectrum.dat vtc.dat}}

test plot_data-5.2 {the spectrum data spans 0 to 12.5 MHz} -setup {
    set run [make_run]
} -body {
    write_spectrum_data [file join $work spectrum.dat] [spectrum_data [file join $run model tt]] test
    set rows [lindex [data_sets [file join $work spectrum.dat]] 0]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows 966 0] [lindex $rows end 0]
} -cleanup {
    remove_run
} -match near -result {2048 0.006104 5.9021 12.5}

test plot_data-6.1 {a missing VTC log fails} -setup {
    set run [make_run]
    file delete [file join $run vtc ff_hot vtc.log]
} -body {
    vtc_data $run {tt ss_cold ff_hot}
} -cleanup {
    remove_run
} -returnCodes error -match glob -result {log */vtc/ff_hot/vtc.log does not exist}

test plot_data-6.2 {a garbled VTC delay fails} -setup {
    set run [make_run]
    file copy -force [file join $cases vtc_garbled.log] [file join $run vtc ss_cold vtc.log]
} -body {
    vtc_data $run {tt ss_cold ff_hot}
} -cleanup {
    remove_run
} -returnCodes error -result {figure dt_4 is not a number (-7.88.00e+02)}

test plot_data-6.3 {a VTC log short of its last point fails} -setup {
    set run [make_run]
    file copy -force [file join $cases vtc_short.log] [file join $run vtc tt vtc.log]
} -body {
    vtc_data $run {tt ss_cold ff_hot}
} -cleanup {
    remove_run
} -returnCodes error -result {figure vin_16 is missing}

test plot_data-6.4 {corners of different netlists fail} -setup {
    set run [make_run]
    file copy -force [file join $cases plot_cells_schematic.spice] [file join $run vtc ff_hot cells.spice]
} -body {
    vtc_data $run {tt ss_cold ff_hot}
} -cleanup {
    remove_run
} -returnCodes error -result {the corners simulated different netlists (bias_core and vtc_half extracted, other cells schematic; schematic)}

test plot_data-6.5 {a missing corner folder fails} -setup {
    set run [make_run]
    file delete -force [file join $run fullscale ss_cold]
} -body {
    fullscale_data $run {tt ss_cold ff_hot} $limits
} -cleanup {
    remove_run
} -returnCodes error -match glob -result {run folder */fullscale/ss_cold does not exist}

test plot_data-6.6 {a full-scale log without fs_norm_mv fails} -setup {
    set run [make_run]
    write_text [file join $run fullscale tt command.log] "fs_mv = 298.175\n"
} -body {
    fullscale_data $run {tt ss_cold ff_hot} $limits
} -cleanup {
    remove_run
} -returnCodes error -result {figure fs_norm_mv is missing}

test plot_data-6.7 {a limits row without its maximum fails} -setup {
    set run [make_run]
} -body {
    fullscale_data $run {tt ss_cold ff_hot} [file join $cases plot_limits_nomax.toml]
} -cleanup {
    remove_run
} -returnCodes error -match glob -result {limits file */plot_limits_nomax.toml row fullscale has no max}

test plot_data-6.8 {linearity logs that the bench did not score fail} -setup {
    set run [make_run]
    write_text [file join $run linearity tt command.log] "dnl_lsb = 0.3\nmissing_codes = 0\ninl_lsb = 0.4\n"
} -body {
    linearity_data [file join $run linearity tt]
} -cleanup {
    remove_run
} -returnCodes error -match glob -result {recomputed dnl_lsb is 0.4* but the bench printed 0.3}

test plot_data-6.9 {a failed detector offset fails} -setup {
    set run [make_run]
    write_text [file join $run linearity tt detector_offsets.log] [string map {"off_5 = 0" "off_5 = failed"} \
        [read_back [file join $run linearity tt detector_offsets.log]]]
} -body {
    linearity_data [file join $run linearity tt]
} -cleanup {
    remove_run
} -returnCodes error -result {measure off_5 failed}

test plot_data-6.10 {a missing tone record fails} -setup {
    set run [make_run]
    file delete [file join $run model tt model_codes.txt]
} -body {
    spectrum_data [file join $run model tt]
} -cleanup {
    remove_run
} -returnCodes error -match glob -result {code record */model_codes.txt does not exist}

test plot_data-6.11 {a garbled tone record fails} -setup {
    set run [make_run]
    write_text [file join $run model tt model_codes.txt] [join [lreplace $model_codes 2 2 x3] \n]\n
} -body {
    spectrum_data [file join $run model tt]
} -cleanup {
    remove_run
} -returnCodes error -match glob -result {code record * line 3 is not a code (x3)}

test plot_data-6.12 {a model log without the tone bin fails} -setup {
    set run [make_run]
    write_text [file join $run model tt command.log] "sndr_db = 35.3\n"
} -body {
    spectrum_data [file join $run model tt]
} -cleanup {
    remove_run
} -returnCodes error -match glob -result {model log * has no 'tone of ... in bin N' line}

test plot_data-6.13 {a tone record that the bench did not score fails} -setup {
    set run [make_run]
    set path [file join $run model tt command.log]
    write_text $path [regsub {sndr_db = \S+} [read_back $path] {sndr_db = 35.3}]
} -body {
    spectrum_data [file join $run model tt]
} -cleanup {
    remove_run
} -returnCodes error -match glob -result {recomputed sndr_db is * but the bench printed 35.3}

test plot_data-6.14 {a missing cell netlist fails} -setup {
    set run [make_run]
    file delete [file join $run linearity tt cells.spice]
} -body {
    linearity_data [file join $run linearity tt]
} -cleanup {
    remove_run
} -returnCodes error -match glob -result {cell netlist */linearity/tt/cells.spice does not exist}

test plot_data-6.15 {a failing main exits 1 and leaves no data from an older run} -setup {
    set run [make_run]
    file mkdir [file join $work plots]
    write_text [file join $work plots vtc.dat] "0 0\n"
    file delete [file join $run model tt model_codes.txt]
} -body {
    lassign [run_main $run [file join $work plots]] code output
    list $code [regexp {plot_data: code record \S+ does not exist} $output] \
        [glob -nocomplain -directory [file join $work plots] *]
} -cleanup {
    remove_run
} -result {1 1 {}}

test plot_data-6.16 {the main without its two folders prints its usage} -body {
    run_main only_one
} -result {2 {usage: tclsh scripts/plot_data.tcl RUN_FOLDER OUTPUT_FOLDER}}

cleanupTests
