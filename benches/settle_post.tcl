#!/usr/bin/env tclsh
# Figures of the settle bench from settle.txt in the run folder

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root benches schedule.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) settle.txt]]
set times [measure::column $table time]
set vdiff [measure::column $table vdiff]
set vsw [measure::column $table vsw]
set hold [expr {$schedule::settle_cycles * $schedule::period}]

# The pacing sources must hold every time step to 0.1 ns where figures are read
set longest 0
set previous [lindex $times 0]
foreach t [lrange $times 1 end] {
    if {$t > [schedule::rise $schedule::settle_first]} {
        set longest [expr {max($longest, $t - $previous)}]
    }
    set previous $t
}
if {$longest > 0.1001e-9} {
    puts stderr "settle: a time step of [format %.4f [expr {$longest * 1e9}]] ns where figures are read, over the 0.1 ns cap"
    exit 1
}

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
set rail_steps {}
set rail_tails {}
set rail_slopes {}
foreach step $steps {
    lassign $step from to begin end final
    if {$from eq ""} {
        continue
    }
    set time [measure::settle_time $times $vdiff $begin [expr {$end - 0.5e-9}] $final [expr {0.5 * $lsb}]]
    if {abs($to - $from) == 1023} {
        lappend fullscale $time

        # The switch rail at the step: its jump, what is left of it 6 ns
        # after the edge, and its steepest slope from then on, which every
        # on cell's cascode drain follows
        set rail_final [measure::window_mean $times $vsw [expr {$end - 4.5e-9}] [expr {$end - 0.5e-9}]]
        set tail_begin [expr {$begin + 6e-9}]
        lappend rail_steps [measure::peak_deviation $times $vsw $begin $tail_begin $rail_final]
        lappend rail_tails [measure::peak_deviation $times $vsw $tail_begin [expr {$end - 0.5e-9}] $rail_final]
        set slope 0
        set previous [measure::sample $times $vsw $tail_begin]
        for {set t [expr {$tail_begin + 0.2e-9}]} {$t < $end - 0.5e-9} {set t [expr {$t + 0.2e-9}]} {
            set level [measure::sample $times $vsw $t]
            set slope [expr {max($slope, abs($level - $previous) / 0.2e-9)}]
            set previous $level
        }
        lappend rail_slopes $slope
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
puts "vsw_mv = [format %.1f [expr {[measure::sample $times $vsw [schedule::fall $schedule::settle_first]] * 1e3}]]"
puts "vsw_step_mv = [format %.2f [expr {[lindex [lsort -real $rail_steps] end] * 1e3}]]"
puts "vsw_tail_mv = [format %.3f [expr {[lindex [lsort -real $rail_tails] end] * 1e3}]]"
puts "vsw_tail_slope_mv_per_ns = [format %.4f [expr {[lindex [lsort -real $rail_slopes] end] * 1e-6}]]"
set zero [lindex [lsort -real [dict get $feedthrough 0]] end]
set full [lindex [lsort -real [dict get $feedthrough 1023]] end]
puts "feedthrough_zero_lsb = [format %.3f $zero]"
puts "feedthrough_full_lsb = [format %.3f $full]"
puts "feedthrough_lsb = [format %.3f [expr {max($zero, $full)}]]"
