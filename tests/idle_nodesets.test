# Idle nodeset tests

source [file join [file dirname [file normalize [info script]]] testing.tcl]

test idle_nodesets-1.1 {cells and detectors of a small vernier} -body {
    idle_nodesets [file join $cases vernier_small.spice] xadc.xvernier
} -result [list \
    {.nodeset v(xadc.start)=0 v(xadc.stop)=0} \
    {.nodeset v(xadc.xvernier.so0)=0} \
    {.nodeset v(xadc.xvernier.fo0)=0} \
    {.nodeset v(t0)=0}]

test idle_nodesets-1.2 {the project's vernier has every cell and detector} -body {
    set lines [idle_nodesets [file join $root spice vernier.spice] xadc.xvernier]
    list [llength $lines] [llength [lsearch -all $lines {.nodeset v(t*)=0}]] [llength [lsearch -all $lines {.nodeset v(xadc.xvernier.so[0-9]*}]] [lindex $lines 1] [lindex $lines end]
} -result {203 63 63 {.nodeset v(xadc.xvernier.xreset.reset)=1.6} {.nodeset v(t62)=0}}

test idle_nodesets-2.1 {a missing netlist fails} -body {
    idle_nodesets [file join $cases nothing.spice] xadc.xvernier
} -returnCodes error -match glob -result {idle_nodesets: cannot read */nothing.spice}

test idle_nodesets-2.2 {a netlist without the vernier fails} -body {
    idle_nodesets [file join $cases vtc_good.log] xadc.xvernier
} -returnCodes error -match glob -result {idle_nodesets: */vtc_good.log holds no vernier subcircuit}

test idle_nodesets-2.3 {a vernier without detectors fails} -body {
    idle_nodesets [file join $cases vernier_nodet.spice] xadc.xvernier
} -returnCodes error -match glob -result {idle_nodesets: */vernier_nodet.spice has 1 delay cells and 0 detectors}

test idle_nodesets-1.3 {a vernier at the top meets the bench's start and stop} -body {
    lrange [idle_nodesets [file join $cases vernier_small.spice] xv] 0 1
} -result {{.nodeset v(start)=0 v(stop)=0} {.nodeset v(xv.so0)=0}}

test idle_nodesets-2.4 {a garbled instance path fails} -body {
    idle_nodesets [file join $cases vernier_small.spice] xadc..xvernier
} -returnCodes error -result {idle_nodesets: xadc..xvernier is not an instance path}

cleanupTests
