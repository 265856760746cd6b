#!/usr/bin/env tclsh
# Runs every *.test file here and ends with "N passed, N failed".

package require tcltest
set here [file dirname [file normalize [info script]]]

set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        puts $output
        puts "[file tail $file]: did not run to its end"
        incr failed
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
