# ngspice runs for command benches

set project_root [file dirname [file dirname [file normalize [info script]]]]

# Find the lines of an ngspice log that make its results worthless
proc run_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|Unable to open|no such (vector|node)} $line]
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
    return [read_run_log $deck]
}

# Read the log of a finished run and return its figures, or fail on any ngspice error
proc read_run_log {deck} {
    set log [file rootname $deck].log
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

# The text that fixes what a deck computes: the deck with every project file it
# reads through .include, .inc or .lib written out in place (a .lib file whole,
# every section) and its comment and blank lines dropped. The kit's
# model files are named by their paths, which hold the corner, and are not read.
proc deck_identity {path {depth 0}} {
    global env
    if {$depth > 8} {
        error "includes nest deeper than 8 files at $path"
    }
    set kit ""
    if {[info exists env(PDK_ROOT)]} {
        set kit [file normalize $env(PDK_ROOT)]
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set text {}
    foreach line $lines {
        if {[string trim $line] eq "" || [regexp {^\s*\*} $line]} {
            continue
        }
        # .lib with one word opens a section of the file being read, and reads nothing
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> include]
                || [regexp -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+\S} $line -> include]} {
            if {[file pathtype $include] eq "relative"} {
                set include [file join [file dirname $path] $include]
            }
            set include [file normalize $include]
            if {$kit eq "" || ![string match $kit/* $include]} {
                lappend text [deck_identity $include [expr {$depth + 1}]]
                continue
            }
        }
        lappend text $line
    }
    return [join $text \n]
}

# The folder where the benches of one signoff run share their block runs: beside
# spec/ in the run's output folder (SIGNOFF_DIR is OUT/spec/BENCH/CORNER), which
# signoff empties at each run, so no run is ever shared between two signoff runs.
# Empty where the folder is laid out otherwise, and then every bench simulates.
proc block_store {} {
    global env
    set spec [file dirname [file dirname [file normalize $env(SIGNOFF_DIR)]]]
    if {[file tail $spec] ne "spec"} {
        return ""
    }
    return [file join [file dirname $spec] blockruns]
}

# Simulate one written deck in the bench's folder and print its CPU time
proc simulate_block {tag bench deck} {
    puts "$tag: running $bench"
    set before [child_cpu_seconds]
    set figures [finish_run [start_run $deck] $deck]
    set after [child_cpu_seconds]
    if {$before >= 0 && $after >= 0} {
        puts [format "%s: %s took %.1f CPU s" $tag $bench [expr {$after - $before}]]
    }
    return $figures
}

# Run one bench deck under this corner's header and netlist. fullscale, linearity
# and model write the same vtc, vernier_steps and detector_offsets decks at one
# corner; the first bench to reach a deck simulates it and files its log under the
# hash of the deck's identity, and the others wait for that log and read it. A
# run that fails files nothing, so the next bench simulates the deck itself.
proc run_block {tag bench {replacements {}}} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $bench.sp]
    write_deck [file join $::project_root benches $bench.sp] $deck $replacements
    set store [block_store]
    if {$store eq ""} {
        return [simulate_block $tag $bench $deck]
    }
    file mkdir $store
    set key [lindex [exec sha256sum << [deck_identity $deck]] 0]
    set entry [file join $store $bench-$key]
    while {1} {
        if {[file exists $entry.log]} {
            file copy -force $entry.log [file rootname $deck].log
            set channel [open $entry.made]
            set made [string trim [read $channel]]
            close $channel
            puts "$tag: $bench reads the run made in $made (the same deck and netlists), no CPU spent"
            return [read_run_log $deck]
        }
        if {![catch {open $entry.lock {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            if {[catch {simulate_block $tag $bench $deck} figures options]} {
                file delete $entry.lock
                return -options $options $figures
            }
            set channel [open $entry.made w]
            puts $channel [file normalize $env(SIGNOFF_DIR)]
            close $channel
            file copy -force [file rootname $deck].log $entry.part
            file rename -force $entry.part $entry.log
            file delete $entry.lock
            return $figures
        }

        # Another bench is simulating this deck: wait for it while its process lives
        set owner ""
        catch {
            set channel [open $entry.lock]
            set owner [string trim [read $channel]]
            close $channel
        }
        if {[string is integer -strict $owner] && ![file exists /proc/$owner]} {
            file delete $entry.lock
            continue
        }
        after 2000
    }
}

# Launch the lines twice after a VTC run, the first time as late as the ramp allows (needs fullscale.tcl)
proc run_steps {tag curve} {
    set replacements {}
    dict for {name value} [first_launch $curve] {
        lappend replacements @$name@ [format %.4f $value]
    }
    return [run_block $tag vernier_steps $replacements]
}
