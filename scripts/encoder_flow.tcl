# Encoder place and route

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts figures.tcl]

set encoder_config [file join $root flow encoder config.mk]
set encoder_sdc [file join $root flow encoder constraint.sdc]

# Read the flow's variables from make's print-NAME lines
proc flow_variables {text names} {
    set variables [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            dict set variables $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $variables $name] || [dict get $variables $name] eq ""} {
            error "flow variable $name is missing"
        }
    }
    return $variables
}

# Count detailed-route violations from the route metrics and DRC report
proc route_violations {metrics report} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $metrics -> count]} {
        error "route metrics hold no detailedroute__route__drc_errors"
    }
    if {![regexp {^[0-9]+$} $count]} {
        error "route violation count is not a count ($count)"
    }
    set count [scan $count %d]

    # Refuse a clean count beside a DRC report that lists markers
    if {$count == 0 && [string trim $report] ne ""} {
        error "route metrics count no violations, but the DRC report is not empty"
    }
    return $count
}

# Check one timing session's log and return its figures
proc session_figures {text names} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(\[ERROR|Error:)} $line]} {
            error "session failed: [string trim $line]"
        }
    }

    # Require parasitics from the SPEF on every driver
    foreach kind {unannotated {partially unannotated}} {
        if {![regexp "Found (\\d+) $kind drivers" $text -> count]} {
            error "session reports no parasitic annotation"
        }
        if {$count != 0} {
            error "$count drivers are $kind"
        }
    }

    # Refuse an unconstrained slack, which OpenSTA gives as about 1e30
    set figures [parse_figures $text]
    set result [dict create]
    foreach name $names {
        set value [figure $figures $name]
        if {abs($value) >= 1e6} {
            error "figure $name is out of range ($value)"
        }
        dict set result $name $value
    }
    return $result
}

# Build the common head of each timing session
proc session_head {liberty results sdc} {
    return [join [list \
        [list read_liberty $liberty] \
        [list read_db [file join $results 6_final.odb]] \
        [list read_sdc $sdc] \
        {set_propagated_clock [all_clocks]} \
        [list read_spef [file join $results 6_final.spef]] \
        {set_timing_derate -early 0.95} \
        {set_timing_derate -late 1.05} \
        report_parasitic_annotation] \n]
}

# Run one openroad session and return its checked figures
proc run_session {work name script names} {
    set base [file join $work sta $name]
    file mkdir [file dirname $base]
    set channel [open $base.tcl w]
    puts $channel $script
    close $channel

    set status [catch {exec openroad -no_init -exit -threads 1 $base.tcl >& $base.log}]
    set channel [open $base.log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "$name session failed, see $base.log"
    }
    return [session_figures $text $names]
}

# Run the flow, then time and measure its final layout
proc main {arguments} {
    global encoder_config encoder_sdc
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/encoder_flow.tcl WORK_FOLDER"
    }
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set work [file normalize [lindex $arguments 0]]
    file mkdir $work
    cd $work
    set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$encoder_config WORK_HOME=$work NUM_CORES=1]

    # Locate the corner views and the run's folders
    set names {SLOW_LIB_FILES FAST_LIB_FILES LIB_FILES RESULTS_DIR LOG_DIR REPORTS_DIR OBJECTS_DIR}
    set printed [exec {*}$make -s {*}[lmap name $names {string cat print- $name}] 2>@1]
    set variables [flow_variables $printed $names]
    dict with variables {}

    # Clear an earlier run, so that no stale view is read
    foreach folder [list $RESULTS_DIR $LOG_DIR $REPORTS_DIR $OBJECTS_DIR] {
        if {![string match $work/* $folder]} {
            error "flow folder $folder is outside $work"
        }
        file delete -force $folder
    }

    # Run the flow
    puts "encoder_flow: running the flow in $work"
    flush stdout
    set log [file join $work flow.log]
    if {[catch {exec {*}$make >& $log}]} {
        error "the flow failed, see $log"
    }

    # Time each corner alone
    set results [dict create]
    foreach corner {slow fast} liberty [list $SLOW_LIB_FILES $FAST_LIB_FILES] {
        puts "encoder_flow: timing the $corner corner"
        flush stdout
        set script [session_head $liberty $RESULTS_DIR $encoder_sdc]
        append script \n {puts "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"}
        append script \n {puts "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"}
        set slacks [run_session $work $corner $script {setup_slack_ns hold_slack_ns}]
        dict set results setup_slack_${corner}_ns [dict get $slacks setup_slack_ns]
        dict set results hold_slack_${corner}_ns [dict get $slacks hold_slack_ns]
    }

    # Estimate power at typical with inputs toggling at a tenth of the clock rate
    puts "encoder_flow: estimating power at typical"
    flush stdout
    set script [session_head $LIB_FILES $RESULTS_DIR $encoder_sdc]
    append script \n [join {
        {set_power_activity -input -activity 0.1}
        {set_power_activity -input_ports rst_n -activity 0}
        {puts "period_ns = [get_property [get_clocks clk] period]"}
        {puts "power_mw = [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]"}
        {puts "cell_area_um2 = [expr {[rsz::design_area] * 1e12}]"}
        {set block [ord::get_db_block]}
        {set core [$block getCoreArea]}
        {set dbu [$block getDbUnitsPerMicron]}
        {puts "core_area_um2 = [expr {[$core dx] * [$core dy] / double($dbu * $dbu)}]"}
    } \n]
    set typical [run_session $work typical $script {period_ns power_mw cell_area_um2 core_area_um2}]
    if {[dict get $typical period_ns] != 40} {
        error "clock period is [dict get $typical period_ns] ns, not 40 ns"
    }
    set results [dict merge $results [dict remove $typical period_ns]]

    # Count route violations
    set metrics [file join $LOG_DIR 5_2_route.json]
    set report [file join $REPORTS_DIR 5_route_drc.rpt]
    foreach path [list $metrics $report] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    set channel [open $metrics r]
    set metrics_text [read $channel]
    close $channel
    set channel [open $report r]
    set report_text [read $channel]
    close $channel
    dict set results route_violations [route_violations $metrics_text $report_text]

    print_figures $results {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
        route_violations cell_area_um2 core_area_um2 power_mw}
}

# Run only when called as a script, so that the tests can source the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "encoder_flow: $message"
        exit 1
    }
}
