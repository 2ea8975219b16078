# Run every test file

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "running $name"
    flush stdout

    # Run each file in its own tclsh so one crash cannot hide the others
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "$name did not finish, counted as one failure"
        incr failed
        continue
    }

    # Show failures in full, and count skipped tests as failed because they did not run
    if {$fail > 0 || $skip > 0 || $status} {
        puts $output
    }
    if {$status} {
        puts "$name exited abnormally, counted as one failure"
        incr fail
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    puts "$name: $pass of $total passed"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
