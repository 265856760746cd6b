#!/usr/bin/env tclsh
# Figures of the stopped-clock run from stopped_clock.txt in the run folder

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root benches schedule.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) stopped_clock.txt]]
set times [measure::column $table time]
set vdiff [measure::column $table vdiff]

# Level held before each stop, and the largest move during it
set levels {}
set moves {}
foreach stop [list $schedule::stop_high $schedule::stop_low] {
    lassign $stop begin end
    set level [measure::window_mean $times $vdiff [expr {$begin - 10e-9}] $begin]
    lappend levels $level
    lappend moves [measure::peak_deviation $times $vdiff $begin $end $level]
}

# The two stops hold codes 682 and 341, 341 LSB apart
lassign $schedule::stop_codes first second
set lsb [expr {abs([lindex $levels 0] - [lindex $levels 1]) / abs($first - $second)}]
if {$lsb == 0} {
    puts stderr "stopped_clock: both stops hold the same level"
    exit 1
}
puts "stopped_high_lsb = [format %.4f [expr {[lindex $moves 0] / $lsb}]]"
puts "stopped_low_lsb = [format %.4f [expr {[lindex $moves 1] / $lsb}]]"
