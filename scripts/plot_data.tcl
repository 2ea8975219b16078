# Datasheet plot data

set plot_scripts [file dirname [file normalize [info script]]]
foreach script {figures code_edges sndr} {
    source [file join $plot_scripts $script.tcl]
}

set plot_corners {tt ss_cold ff_hot}
set vtc_points 17
set sample_rate_mhz 25.0
set tone_samples 4096

# Return a bench folder of the run, or fail if it is absent
proc bench_folder {run bench corner} {
    set folder [file join $run $bench $corner]
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    return $folder
}

# Read a whole text file
proc read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Name the netlist a bench simulated, from the cell headers signoff writes
proc netlist_label {folder} {
    set path [file join $folder cells.spice]
    set text [read_text $path "cell netlist"]
    set extracted {}
    set schematic {}
    foreach line [split $text \n] {
        if {[regexp {^\*\s+([A-Za-z0-9_]+), extracted by } $line -> cell]} {
            lappend extracted $cell
        } elseif {[regexp {^\*\s+([A-Za-z0-9_]+)\s*$} $line -> cell]} {
            lappend schematic $cell
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "cell netlist $path names no cells"
    }
    if {[llength $extracted] == 0} {
        return schematic
    }
    if {[llength $schematic] == 0} {
        return "extracted layout"
    }
    if {[llength $extracted] == 1} {
        set names [lindex $extracted 0]
    } else {
        set names "[join [lrange $extracted 0 end-1] {, }] and [lindex $extracted end]"
    }
    return "$names extracted, other cells schematic"
}

# Check that every corner simulated the same netlist and return its label
proc common_netlist {folders} {
    set labels [lsort -unique [lmap folder $folders {netlist_label $folder}]]
    if {[llength $labels] != 1} {
        error "the corners simulated different netlists ([join $labels {; }])"
    }
    return [lindex $labels 0]
}

# Read the VTC curve (mV, ps) from the ngspice log in a vtc bench folder
proc vtc_curve {folder} {
    set figures [read_figures [file join $folder vtc.log]]
    set vin [figure_list $figures vin $::vtc_points]
    set dt [figure_list $figures dt $::vtc_points]
    if {[tcl::mathfunc::max {*}$dt] <= [tcl::mathfunc::min {*}$dt]} {
        error "VTC curve in $folder is flat at [lindex $dt 0] ps"
    }
    return [list $vin $dt]
}

# Collect the VTC curve of every corner on one input axis
proc vtc_data {run corners} {
    set folders [lmap corner $corners {bench_folder $run vtc $corner}]
    set curves {}
    foreach corner $corners folder $folders {
        lassign [vtc_curve $folder] vin dt
        if {[info exists axis] && $vin ne $axis} {
            error "VTC inputs at $corner ($vin) differ from those at [lindex $corners 0] ($axis)"
        }
        set axis $vin
        lappend curves $dt
    }
    return [dict create corners $corners vin $axis dt $curves netlist [common_netlist $folders]]
}

# Check a recomputed figure against the one the bench printed with %.6g
proc require_agreement {name recomputed printed} {
    if {abs($recomputed - $printed) > 1e-5 * max(abs($printed), 1e-3)} {
        error "recomputed $name is $recomputed but the bench printed $printed"
    }
}

# Recompute DNL and INL per code from the linearity bench's block logs
proc linearity_data {folder} {
    set curve [read_figures [file join $folder vtc.log]]
    set steps [read_figures [file join $folder vernier_steps.log]]
    set detectors [read_figures [file join $folder detector_offsets.log]]
    set printed [read_figures [file join $folder command.log]]

    set result [code_edges \
        [figure_list $curve vin $::vtc_points] [figure_list $curve dt $::vtc_points] \
        [figure_list $steps ts 63] [figure_list $steps tf 63] [figure_list $detectors off 63]]

    # Refuse block logs that are not the ones the bench scored
    foreach name {dnl_lsb inl_lsb missing_codes} {
        require_agreement $name [dict get $result $name] [figure $printed $name]
    }
    dict set result netlist [netlist_label $folder]
    return $result
}

# Return the code and value of the largest magnitude in a list indexed from code 1.
# Magnitudes within 1e-9 LSB count as equal and the lowest code is kept, because
# one moved edge gives a DNL pair that differs only by rounding.
proc peak_code {values} {
    set code 0
    set peak 0.0
    set index 1
    foreach value $values {
        if {abs($value) > abs($peak) + 1e-9} {
            set peak $value
            set code $index
        }
        incr index
    }
    return [list $code $peak]
}

# Name the model and the netlist of the block runs it was fitted to
proc model_label {netlist} {
    if {$netlist eq "schematic"} {
        return "real-number model fitted to schematic block runs"
    }
    return "real-number model fitted to block runs with the drawn cells extracted"
}

# Read the model's tone record and take its spectrum
proc spectrum_data {folder} {
    set log [file join $folder command.log]
    set text [read_text $log "model log"]
    if {![regexp {tone of \S+ mV peak in bin (\d+)} $text -> bin]} {
        error "model log $log has no 'tone of ... in bin N' line"
    }
    set codes [read_codes [file join $folder model_codes.txt] $::tone_samples]
    set sndr_db [sndr $codes $bin]
    require_agreement sndr_db $sndr_db [figure [parse_figures $text] sndr_db]

    set levels [spectrum $codes]
    set spur_bin 0
    set spur_dbfs -1e300
    set index 1
    foreach level $levels {
        if {$index != $bin && $level > $spur_dbfs} {
            set spur_bin $index
            set spur_dbfs $level
        }
        incr index
    }
    set tone_dbfs [lindex $levels $bin-1]
    if {$tone_dbfs <= $spur_dbfs} {
        error "model tone in bin $bin ($tone_dbfs dBFS) is below bin $spur_bin ($spur_dbfs dBFS)"
    }
    return [dict create levels $levels bin $bin tone_dbfs $tone_dbfs \
        spur_bin $spur_bin spur_dbfs $spur_dbfs sndr_db $sndr_db \
        netlist [model_label [netlist_label $folder]]]
}

# Read the min and max of one spec row of the limits file
proc spec_limits {path name} {
    set text [read_text $path "limits file"]
    foreach row [lrange [regsplit_rows $text] 1 end] {
        if {![regexp -line "^name\\s*=\\s*\"$name\"\\s*\$" $row]} {
            continue
        }
        set limits {}
        foreach bound {min max} {
            if {![regexp -line "^$bound\\s*=\\s*(\\S+)\\s*\$" $row -> value]} {
                error "limits file $path row $name has no $bound"
            }
            lappend limits [require_number "limit $name $bound" $value]
        }
        return $limits
    }
    error "limits file $path has no spec row $name"
}

# Split a TOML text at its [[spec]] headers
proc regsplit_rows {text} {
    set rows {}
    set start 0
    foreach match [regexp -all -inline -indices -line {^\[\[spec\]\]\s*$} $text] {
        lappend rows [string range $text $start [lindex $match 0]-1]
        set start [lindex $match 1]
    }
    lappend rows [string range $text $start end]
    return $rows
}

# Read the normalized full scale of every corner
proc fullscale_data {run corners limits_path} {
    set folders [lmap corner $corners {bench_folder $run fullscale $corner}]
    set values {}
    foreach corner $corners folder $folders {
        set value [figure [read_figures [file join $folder command.log]] fs_norm_mv]
        if {$value <= 0} {
            error "fs_norm_mv at $corner is $value mV, it must be positive"
        }
        lappend values $value
    }
    lassign [spec_limits $limits_path fullscale] low high
    return [dict create corners $corners fs_norm_mv $values low $low high $high \
        netlist [common_netlist $folders]]
}

# Name the run by the commit of the work tree that holds it
proc run_label {run} {
    if {[catch {
        set commit [exec git -C $run rev-parse --short HEAD 2>/dev/null]
        set changes [exec git -C $run status --porcelain --untracked-files=no 2>/dev/null]
    }]} {
        return "signoff run in [file normalize $run]"
    }
    if {$changes ne ""} {
        return "signoff run at commit $commit with local changes"
    }
    return "signoff run at commit $commit"
}

# Open a data file and write its header comments
proc open_data {path comments} {
    set channel [open $path w]
    foreach comment $comments {
        puts $channel "# $comment"
    }
    return $channel
}

proc write_vtc_data {path data label} {
    set corners [dict get $data corners]
    set channel [open_data $path [list "VTC START-to-STOP delay, $label, [dict get $data netlist]" \
        "vin_mv [join [lmap corner $corners {string cat dt_${corner}_ps}]]"]]
    set index 0
    foreach vin [dict get $data vin] {
        set row [list [format %.6g $vin]]
        foreach curve [dict get $data dt] {
            lappend row [format %.6g [lindex $curve $index]]
        }
        puts $channel [join $row " "]
        incr index
    }
    close $channel
}

# Write DNL (codes 1 to 62) and INL (1 to 63) as two gnuplot data sets
proc write_linearity_data {path data label} {
    set channel [open_data $path [list "DNL and INL at tt, $label, [dict get $data netlist]" \
        "data set 0: code dnl_lsb" "data set 1: code inl_lsb"]]
    set code 1
    foreach value [dict get $data dnl] {
        puts $channel [format "%d %.6g" $code $value]
        incr code
    }
    puts $channel "\n"
    set code 1
    foreach value [dict get $data inl] {
        puts $channel [format "%d %.6g" $code $value]
        incr code
    }
    close $channel
}

proc write_spectrum_data {path data label} {
    set count [expr {2 * [llength [dict get $data levels]]}]
    set channel [open_data $path [list "model output spectrum at tt, $label" \
        "$count samples at $::sample_rate_mhz MS/s, 0 dBFS is a sine of 64 codes peak to peak" \
        "frequency_mhz level_dbfs"]]
    set bin 1
    foreach level [dict get $data levels] {
        puts $channel [format "%.6f %.4f" [expr {$bin * $::sample_rate_mhz / $count}] $level]
        incr bin
    }
    close $channel
}

proc write_fullscale_data {path data label} {
    set channel [open_data $path [list "normalized full scale, $label, [dict get $data netlist]" \
        "index corner fs_norm_mv min_mv max_mv"]]
    set index 0
    foreach corner [dict get $data corners] value [dict get $data fs_norm_mv] {
        puts $channel [format "%d %s %.6g %.6g %.6g" $index $corner $value \
            [dict get $data low] [dict get $data high]]
        incr index
    }
    close $channel
}

# Quote a string for gnuplot
proc gnuplot_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Write the titles the gnuplot scripts load
proc write_labels {path label vtc linearity spectrum fullscale} {
    lassign [peak_code [dict get $linearity dnl]] dnl_code dnl_peak
    lassign [peak_code [dict get $linearity inl]] inl_code inl_peak
    set count [expr {2 * [llength [dict get $spectrum levels]]}]
    set spur_mhz [expr {[dict get $spectrum spur_bin] * $::sample_rate_mhz / $count}]
    set labels [dict create \
        run $label \
        vtc_netlist [dict get $vtc netlist] \
        linearity_netlist [dict get $linearity netlist] \
        linearity_note [format "peak DNL %+.3f LSB at code %d, peak INL %+.3f LSB at code %d" \
            $dnl_peak $dnl_code $inl_peak $inl_code] \
        spectrum_netlist [dict get $spectrum netlist] \
        spectrum_note [format "tone %.2f dBFS in bin %d, highest spur %.1f dBFS at %.3f MHz, SNDR %.2f dB" \
            [dict get $spectrum tone_dbfs] [dict get $spectrum bin] \
            [dict get $spectrum spur_dbfs] $spur_mhz [dict get $spectrum sndr_db]] \
        fullscale_netlist [dict get $fullscale netlist]]
    set channel [open $path w]
    puts $channel "# Titles for the datasheet plots, written by scripts/plot_data.tcl"
    dict for {name text} $labels {
        puts $channel "$name = [gnuplot_string $text]"
    }
    close $channel
    return $labels
}

# Read every plot's data from the run, then write them all
proc plot_data {run output limits_path} {
    if {![file isdirectory $run]} {
        error "run folder $run does not exist, so finish a signoff run first or name another"
    }
    set outputs {vtc.dat linearity.dat spectrum.dat fullscale.dat labels.gp}
    file mkdir $output
    foreach name $outputs {
        file delete [file join $output $name]
    }
    set label [run_label $run]
    puts "plot_data: reading $label ($run)"

    puts "plot_data: reading the VTC curves at [join $::plot_corners {, }]"
    set vtc [vtc_data $run $::plot_corners]
    puts "plot_data: recomputing DNL and INL at tt"
    set linearity [linearity_data [bench_folder $run linearity tt]]
    puts "plot_data: taking the model spectrum at tt"
    set spectrum [spectrum_data [bench_folder $run model tt]]
    puts "plot_data: reading the full scale at [join $::plot_corners {, }]"
    set fullscale [fullscale_data $run $::plot_corners $limits_path]

    write_vtc_data [file join $output vtc.dat] $vtc $label
    write_linearity_data [file join $output linearity.dat] $linearity $label
    write_spectrum_data [file join $output spectrum.dat] $spectrum $label
    write_fullscale_data [file join $output fullscale.dat] $fullscale $label
    set labels [write_labels [file join $output labels.gp] $label $vtc $linearity $spectrum $fullscale]
    foreach name {linearity_note spectrum_note} {
        puts "plot_data: [dict get $labels $name]"
    }
    puts "plot_data: full scale [join [lmap corner [dict get $fullscale corners] value [dict get $fullscale fs_norm_mv] {format {%s %.2f} $corner $value}] {, }] mVpp"
    puts "plot_data: wrote [join $outputs {, }] in $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/plot_data.tcl RUN_FOLDER OUTPUT_FOLDER"
        exit 2
    }
    set limits_path [file join [file dirname $plot_scripts] signoff lanetimeadc.limits.toml]
    if {[catch {plot_data {*}$argv $limits_path} message]} {
        puts stderr "plot_data: $message"
        exit 1
    }
}
