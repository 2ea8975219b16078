# ngspice runs for command benches

set project_root [file dirname [file dirname [file normalize [info script]]]]

# Find the lines of an ngspice log that make its results worthless
proc run_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|no such vector} $line]
                && ![regexp -nocase {^\s*Error:\s*measure} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Write a bench deck with this corner's models and cells ahead of its body
proc write_deck {template path {replacements {}}} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set; run this bench through signoff"
        }
    }
    set root [file dirname [file dirname [file normalize $template]]]
    set channel [open $template]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list [lindex $lines 0] ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> include] && [file pathtype $include] eq "relative"} {
            set line ".include \"[file join $root $include]\""
        }
        lappend deck [string map $replacements $line]
    }
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Start ngspice on a deck in its own folder and return the open pipe
proc start_run {deck} {
    set here [pwd]
    cd [file dirname $deck]

    # Give the run the settings of signoff's own deck runs, because ngspice finds no .spiceinit in this folder
    set channel [open .spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    set pipe [open "|ngspice -b [file tail $deck] >& [file rootname [file tail $deck]].log" w]
    cd $here
    return $pipe
}

# Wait for a run and return its figures, or fail on any ngspice error
proc finish_run {pipe deck} {
    set log [file rootname $deck].log
    if {[catch {close $pipe} message]} {
        error "[file tail $deck]: ngspice failed ($message); see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set errors [run_errors $text]
    if {[llength $errors]} {
        error "[file tail $deck]: [lindex $errors 0]; see $log"
    }
    return [parse_figures $text]
}

# Read the CPU seconds of the finished child processes, or -1 where /proc is missing
proc child_cpu_seconds {} {
    if {[catch {
        set channel [open /proc/self/stat]
        set text [read $channel]
        close $channel
        lassign [lrange [string range $text [string last ")" $text]+2 end] 13 14] user system
        set seconds [expr {double($user + $system) / $::clock_ticks}]
    }]} {
        return -1
    }
    return $seconds
}
if {[catch {exec getconf CLK_TCK} clock_ticks]} {
    set clock_ticks 100
}

# Run one bench deck under this corner's header and netlist
proc run_block {tag bench {replacements {}}} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $bench.sp]
    write_deck [file join $::project_root benches $bench.sp] $deck $replacements
    puts "$tag: running $bench"
    set before [child_cpu_seconds]
    set figures [finish_run [start_run $deck] $deck]
    set after [child_cpu_seconds]
    if {$before >= 0 && $after >= 0} {
        puts [format "%s: %s took %.1f CPU s" $tag $bench [expr {$after - $before}]]
    }
    return $figures
}

# Launch the lines twice after a VTC run, the first time as late as the ramp allows (needs fullscale.tcl)
proc run_steps {tag curve} {
    set replacements {}
    dict for {name value} [first_launch $curve] {
        lappend replacements @$name@ [format %.4f $value]
    }
    return [run_block $tag vernier_steps $replacements]
}
