# Tests of the ngspice log filter of the command benches

source [file join [file dirname [file normalize [info script]]] testing.tcl]
source [file join $root scripts spice_run.tcl]

set clean "Circuit: lanetimeadc vernier stage delays\nstep_ps = 48.7379\nTotal analysis time (seconds) = 51.2\n"

test spice_run-1.1 {a clean log has no errors} -body {
    run_errors $clean
} -result {}

test spice_run-1.2 {a stop condition on a vector that was not saved is an error} -body {
    run_errors "$clean\nError: v(mark): no such node\nError: v(mark): no such node\n"
} -result {{Error: v(mark): no such node} {Error: v(mark): no such node}}

test spice_run-1.3 {an error line is found with leading blanks and in capitals} -body {
    run_errors "  ERROR: singular matrix\nstep_ps = 1\n"
} -result {{ERROR: singular matrix}}

test spice_run-1.4 {a failed measurement alone is not an error, because the deck checks its result} -body {
    run_errors "Error: measure  t_arm  (TRIG) : out of interval\n$clean"
} -result {}

test spice_run-1.5 {a word that only starts with Error is not an error line} -body {
    run_errors "Errors_seen = 0\n"
} -result {}

test spice_run-1.6 {a step failure and a missing vector are errors} -body {
    run_errors "doAnalyses: TRAN:  Timestep too small; time = 1e-08\nvector v(x): no such vector\n"
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1e-08} {vector v(x): no such vector}}


# A scratch folder laid out as signoff lays out its output: OUT/spec/BENCH/CORNER
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lanetimeadc_spice_run_[pid]]
proc fresh_scratch {} {
    global scratch env
    file delete -force $scratch
    file mkdir [file join $scratch out spec linearity tt] [file join $scratch inc]
    set env(SIGNOFF_DIR) [file join $scratch out spec linearity tt]
    foreach {name text} {header.spice "* tt\n.temp 27\n.param vdd=1.8" cells.spice "* The cells of bench linearity\n.subckt a x\n.ends"} {
        set channel [open [file join $scratch $name] w]
        puts $channel $text
        close $channel
    }
    set env(SIGNOFF_HEADER) [file join $scratch header.spice]
    set env(SIGNOFF_NETLIST) [file join $scratch cells.spice]
}
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test spice_run-2.1 {the identity writes out project includes and drops comments and blank lines} -setup {
    fresh_scratch
    write_text [file join $scratch inc part.inc] "* a part\nr1 a b 1k\n"
    write_text [file join $scratch deck.sp] "title\n.include \"[file join $scratch inc part.inc]\"\n\n* comment\n.tran 1p 1n\n"
} -body {
    deck_identity [file join $scratch deck.sp]
} -result "title\nr1 a b 1k\n.tran 1p 1n"

test spice_run-2.2 {decks that differ only in comments and in the folder of an identical include have one identity} -setup {
    fresh_scratch
    file mkdir [file join $scratch other]
    write_text [file join $scratch inc part.inc] "r1 a b 1k\n"
    write_text [file join $scratch other part.inc] "* the same part\nr1 a b 1k\n"
    write_text [file join $scratch one.sp] "title\n* bench fullscale\n.include \"[file join $scratch inc part.inc]\"\n"
    write_text [file join $scratch two.sp] "title\n* bench model\n.include \"[file join $scratch other part.inc]\"\n"
} -body {
    expr {[deck_identity [file join $scratch one.sp]] eq [deck_identity [file join $scratch two.sp]]}
} -result 1

test spice_run-2.3 {a changed value in an included file changes the identity} -setup {
    fresh_scratch
    write_text [file join $scratch inc part.inc] "r1 a b 1k\n"
    write_text [file join $scratch deck.sp] "title\n.include \"[file join $scratch inc part.inc]\"\n"
} -body {
    set before [deck_identity [file join $scratch deck.sp]]
    write_text [file join $scratch inc part.inc] "r1 a b 2k\n"
    expr {$before eq [deck_identity [file join $scratch deck.sp]]}
} -result 0

test spice_run-2.5 {a project file read through .inc or .lib changes the identity too} -setup {
    fresh_scratch
    write_text [file join $scratch inc part.inc] "r1 a b 1k\n"
    write_text [file join $scratch inc models.lib] ".lib typ\nr2 c d 1k\n.endl\n"
    write_text [file join $scratch deck.sp] "title\n.inc [file join $scratch inc part.inc]\n.lib [file join $scratch inc models.lib] typ\n"
} -body {
    set before [deck_identity [file join $scratch deck.sp]]
    write_text [file join $scratch inc models.lib] ".lib typ\nr2 c d 2k\n.endl\n"
    list $before [expr {$before eq [deck_identity [file join $scratch deck.sp]]}]
} -result [list "title\nr1 a b 1k\n.lib typ\nr2 c d 1k\n.endl" 0]

test spice_run-2.4 {a missing include fails} -setup {
    fresh_scratch
    write_text [file join $scratch deck.sp] "title\n.include \"[file join $scratch inc gone.inc]\"\n"
} -body {
    deck_identity [file join $scratch deck.sp]
} -returnCodes error -match glob -result {couldn't open*gone.inc*}

test spice_run-3.1 {the store sits beside spec/ in the output folder} -setup {
    fresh_scratch
} -body {
    expr {[block_store] eq [file normalize [file join $scratch out blockruns]]}
} -result 1

test spice_run-3.2 {a run folder laid out otherwise has no store} -setup {
    fresh_scratch
    set env(SIGNOFF_DIR) [file join $scratch out]
} -body {
    block_store
} -result {}

# File a log in the store under the identity of the deck that run_block writes
proc file_in_store {bench log} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $bench.sp]
    write_deck [file join $::project_root benches $bench.sp] $deck
    set key [lindex [exec sha256sum << [deck_identity $deck]] 0]
    set entry [file join [block_store] $bench-$key]
    file mkdir [block_store]
    write_text $entry.made "/elsewhere/spec/fullscale/tt\n"
    write_text $entry.log $log
    file delete $deck
}

test spice_run-3.3 {a deck filed in the store is read, not simulated} -setup {
    fresh_scratch
    file_in_store vtc "Circuit: vtc\nramp_ns = 5.57\ninl_pct = 0.0553\n"
} -body {
    set figures [run_block test vtc]
    list [figure $figures ramp_ns] [figure $figures inl_pct] [file exists [file join $env(SIGNOFF_DIR) vtc.log]]
} -output "test: vtc reads the run made in /elsewhere/spec/fullscale/tt (the same deck and netlists), no CPU spent\n" -result {5.57 0.0553 1}

test spice_run-3.4 {a filed log with an ngspice error fails} -setup {
    fresh_scratch
    file_in_store vtc "Circuit: vtc\nError: v(mark): no such node\nramp_ns = 5.57\n"
} -body {
    run_block test vtc
} -output "test: vtc reads the run made in /elsewhere/spec/fullscale/tt (the same deck and netlists), no CPU spent\n" -returnCodes error -match glob -result {vtc.sp: Error: v(mark): no such node*}

test spice_run-3.5 {a filed run is not read under another corner's header} -setup {
    fresh_scratch
    file_in_store vtc "Circuit: vtc\nramp_ns = 5.57\n"
    write_text $env(SIGNOFF_HEADER) "* ss\n.temp -40\n.param vdd=1.62\n"
    proc simulate_block {tag bench deck} {
        write_text [file rootname $deck].log "ramp_ns = 6.1\n"
        return simulated
    }
} -body {
    list [run_block test vtc] [llength [glob -directory [block_store] *.log]]
} -cleanup {
    source [file join $root scripts spice_run.tcl]
} -result {simulated 2}

file delete -force $scratch
cleanupTests
