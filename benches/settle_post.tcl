#!/usr/bin/env tclsh
# Figures of the settle bench from settle.txt in the run folder

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root benches schedule.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) settle.txt]]
set times [measure::column $table time]
set vdiff [measure::column $table vdiff]
set hold [expr {$schedule::settle_cycles * $schedule::period}]

# Each step runs from the falling clock edge that latches it to the next one
set steps {}
set levels {}
set previous ""
foreach event [schedule::settle_events] {
    lassign $event n code
    set begin [schedule::fall $n]
    set end [expr {$begin + $hold}]
    set final [measure::window_mean $times $vdiff [expr {$end - 4.5e-9}] [expr {$end - 0.5e-9}]]
    dict set levels $code $final
    lappend steps [list $previous $code $begin $end $final]
    set previous $code
}
set lsb [expr {abs([measure::endpoint_lsb $levels])}]

set fullscale {}
set carry {}
set glitch {}
foreach step $steps {
    lassign $step from to begin end final
    if {$from eq ""} {
        continue
    }
    set time [measure::settle_time $times $vdiff $begin [expr {$end - 0.5e-9}] $final [expr {0.5 * $lsb}]]
    if {abs($to - $from) == 1023} {
        lappend fullscale $time
    } elseif {[lsort [list $from $to]] eq {511 512}} {
        lappend carry $time
        set period_end [expr {$begin + $schedule::period}]
        lappend glitch [measure::glitch_area $times $vdiff $begin $period_end $final]
    }
}
if {[llength $fullscale] == 0 || [llength $carry] == 0} {
    puts stderr "settle: the sequence holds no full-scale step or carry"
    exit 1
}
puts "settle_fullscale_ns = [format %.3f [expr {[lindex [lsort -real $fullscale] end] * 1e9}]]"
puts "settle_midscale_ns = [format %.3f [expr {[lindex [lsort -real $carry] end] * 1e9}]]"
puts "glitch_pvs = [format %.3f [expr {[lindex [lsort -real $glitch] end] * 1e12}]]"
