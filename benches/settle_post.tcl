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

# Clock feedthrough: the last cycles of every hold at either end of the scale,
# against that hold's settled level
set feedthrough {0 {} 1023 {}}
set window [expr {$schedule::feedthrough_cycles * $schedule::period}]
foreach step $steps {
    lassign $step from to begin end final
    if {[dict exists $feedthrough $to]} {
        set peak [measure::peak_deviation $times $vdiff [expr {$end - $window}] [expr {$end - 0.5e-9}] $final]
        dict lappend feedthrough $to [expr {$peak / $lsb}]
    }
}

if {[llength $fullscale] == 0 || [llength $carry] == 0} {
    puts stderr "settle: the sequence holds no full-scale step or carry"
    exit 1
}
dict for {code peaks} $feedthrough {
    if {[llength $peaks] == 0} {
        puts stderr "settle: the sequence never holds code $code"
        exit 1
    }
}
puts "settle_fullscale_ns = [format %.3f [expr {[lindex [lsort -real $fullscale] end] * 1e9}]]"
puts "settle_midscale_ns = [format %.3f [expr {[lindex [lsort -real $carry] end] * 1e9}]]"
puts "glitch_pvs = [format %.3f [expr {[lindex [lsort -real $glitch] end] * 1e12}]]"
set zero [lindex [lsort -real [dict get $feedthrough 0]] end]
set full [lindex [lsort -real [dict get $feedthrough 1023]] end]
puts "feedthrough_zero_lsb = [format %.3f $zero]"
puts "feedthrough_full_lsb = [format %.3f $full]"
puts "feedthrough_lsb = [format %.3f [expr {max($zero, $full)}]]"
