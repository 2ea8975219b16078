# Encoder flow parser tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]
source [file join $root scripts encoder_flow.tcl]

set slacks {setup_slack_ns hold_slack_ns}

test encoder_flow-1.1 {a corner session gives both slacks} -body {
    dict values [session_figures [case_text encoder_flow_slow_good.log] $slacks]
} -match near -result {1.6828814373924679 0.6172289520859926}

test encoder_flow-1.2 {the typical session gives power and area} -body {
    dict values [session_figures [case_text encoder_flow_typical_good.log] {period_ns power_mw cell_area_um2 core_area_um2}]
} -match near -result {40 0.03455064143054187 1660.3424191075078 2021.9392}

test encoder_flow-1.3 {a clean route counts zero} -body {
    route_violations [case_text encoder_flow_route_good.json] ""
} -result 0

test encoder_flow-1.4 {a dirty route counts its violations} -body {
    route_violations [case_text encoder_flow_route_dirty.json] [case_text encoder_flow_route_drc.rpt]
} -result 3

test encoder_flow-1.5 {the flow's variables are read from make} -body {
    set variables [flow_variables [case_text encoder_flow_print.log] {SLOW_LIB_FILES FAST_LIB_FILES LIB_FILES RESULTS_DIR}]
    list [file tail [dict get $variables SLOW_LIB_FILES]] [file tail [dict get $variables LIB_FILES]] [dict get $variables RESULTS_DIR]
} -result {sky130_fd_sc_hd__ss_n40C_1v60.lib sky130_fd_sc_hd__tt_025C_1v80.lib /tmp/work/results/sky130hd/encoder/base}

test encoder_flow-2.1 {a missing slack fails} -body {
    session_figures [case_text encoder_flow_slow_missing.log] $slacks
} -returnCodes error -result {figure hold_slack_ns is missing}

test encoder_flow-2.2 {a garbled slack fails} -body {
    session_figures [case_text encoder_flow_slow_garbled.log] $slacks
} -returnCodes error -result {figure hold_slack_ns is not a number (0.61.7)}

test encoder_flow-2.3 {an unconstrained slack fails} -body {
    session_figures [case_text encoder_flow_slow_unconstrained.log] $slacks
} -returnCodes error -result {figure setup_slack_ns is out of range (1e+30)}

test encoder_flow-2.4 {drivers without parasitics fail} -body {
    session_figures [case_text encoder_flow_slow_unannotated.log] $slacks
} -returnCodes error -result {12 drivers are unannotated}

test encoder_flow-2.5 {a session error fails} -body {
    session_figures "\[ERROR STA-1570\] No network has been linked.\n[case_text encoder_flow_slow_good.log]" $slacks
} -returnCodes error -result {session failed: [ERROR STA-1570] No network has been linked.}

test encoder_flow-2.6 {a missing route count fails} -body {
    route_violations [case_text encoder_flow_route_missing.json] ""
} -returnCodes error -result {route metrics hold no detailedroute__route__drc_errors}

test encoder_flow-2.7 {a garbled route count fails} -body {
    route_violations [case_text encoder_flow_route_garbled.json] ""
} -returnCodes error -result {route violation count is not a count ("N/A")}

test encoder_flow-2.8 {a clean count beside DRC markers fails} -body {
    route_violations [case_text encoder_flow_route_good.json] [case_text encoder_flow_route_drc.rpt]
} -returnCodes error -result {route metrics count no violations, but the DRC report is not empty}

test encoder_flow-2.9 {a missing flow variable fails} -body {
    flow_variables [case_text encoder_flow_print.log] {SLOW_LIB_FILES LOG_DIR}
} -returnCodes error -result {flow variable LOG_DIR is missing}

cleanupTests
