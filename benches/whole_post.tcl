#!/usr/bin/env tclsh
# Figures of the whole bench from whole.txt in the run folder

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root benches schedule.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) whole.txt]]
set times [measure::column $table time]
set vdiff [measure::column $table vdiff]
set vsum [measure::column $table vsum]
set done [measure::column $table done]
set vdd $env(SIGNOFF_VDD)
set period $schedule::period

# Calibration end
set done_at ""
foreach t $times v $done {
    if {$v > $vdd / 2} {
        set done_at $t
        break
    }
}
if {$done_at eq ""} {
    puts stderr "whole: cal_done never rose"
    exit 1
}
set start_edge [schedule::next_rise $schedule::start_time]
set done_edge [expr {round(($done_at - $schedule::first_rise) / $period)}]
puts "cal_done_cycles = [expr {$done_edge - $start_edge}]"

# Settled level of each code: mean over the last 4 ns before the next code arrives
set events [lrange [schedule::whole_codes] end-[expr {[llength $schedule::codes] - 1}] end]
set levels {}
set i 0
foreach event $events {
    lassign $event t code
    set begin [schedule::switch_time $t]
    set end [expr {$begin + $schedule::code_cycles * $period}]
    set level [measure::window_mean $times $vdiff [expr {$end - 4.5e-9}] [expr {$end - 0.5e-9}]]
    if {[dict exists $levels $code]} {
        puts stderr "whole: code $code appears twice"
        exit 1
    }
    dict set levels $code $level
    incr i
}
set lsb [measure::endpoint_lsb $levels]
set errors [measure::convert_errors $levels]
puts "convert_error_lsb = [format %.4f [expr {abs([measure::worst [dict values $errors]])}]]"

# Total output current: one sample a cycle, just before the drivers move,
# from the cal_done edge to the end. vsum moves R I_LSB a unit cell LSB,
# half the differential LSB.
set first [expr {$done_edge}]
set last [expr {[schedule::next_rise [lindex $times end]] - 2}]
set sums {}
for {set n $first} {$n <= $last} {incr n} {
    lappend sums [measure::sample $times $vsum [expr {[schedule::fall $n] - 0.5e-9}]]
}
puts "output_sum_lsb = [format %.4f [expr {[measure::spread $sums] / abs($lsb / 2)}]]"

# The sum's drift over the ten cycles after cal_done, before any code moves a
# switch, and its largest step where a code change reaches the switches: the
# drivers move at fall(m), between samples m and m + 1
set changes {}
set previous 0
foreach event $events {
    lassign $event t code
    if {$code != $previous} {
        set m [expr {round(([schedule::switch_time $t] - $schedule::first_rise) / $period - 0.5)}]
        lappend changes [expr {$m + 1 - $first}]
    }
    set previous $code
}
if {[lindex $changes 0] < 10} {
    puts stderr "whole: a code reaches the switches [lindex $changes 0] cycles after cal_done, inside the drift window"
    exit 1
}
set drift [measure::spread [lrange $sums 0 9]]
puts "sum_drift_lsb = [format %.4f [expr {$drift / abs($lsb / 2)}]]"
puts "sum_step_lsb = [format %.4f [expr {[measure::largest_step $sums $changes] / abs($lsb / 2)}]]"

# Output movement before calibration, after the bias has settled, sampled
# like the output sum once a cycle just before the drivers move
set before {}
for {set n [schedule::next_rise $schedule::precal_window]} {$n < $start_edge} {incr n} {
    lappend before [measure::sample $times $vdiff [expr {[schedule::fall $n] - 0.5e-9}]]
}
puts "precal_swing_lsb = [format %.4f [expr {[measure::spread $before] / abs($lsb)}]]"
puts "fullscale_v = [format %.4f [expr {$lsb * 1023}]]"
