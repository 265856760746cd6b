#!/usr/bin/env tclsh
# One cell's search on transistors with the logic, after en and again after a
# restart, against the ideal code from the settled sense differences

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set vdd $env(SIGNOFF_VDD)
set period $schedule::period

# Calibration, then a second start after cal_done; cell 0 is searched twice
set calibration [runs::calibration search_calibration 1 3400e-9]
set times [measure::column $calibration time]
set select [measure::column $calibration sel0]

set cycles {}
set codes {}
foreach start_time {600e-9 3200e-9} {
    set edge [schedule::next_rise $start_time]
    set begin [schedule::rise $edge]
    set end ""
    set seen 0
    foreach t $times v $select {
        if {$t < $begin} {
            continue
        }
        if {$v > $vdd / 2} {
            set seen 1
        } elseif {$seen} {
            set end $t
            break
        }
    }
    if {$end eq ""} {
        puts stderr "search: cell 0 was never selected and released after [format %.0f [expr {$start_time * 1e9}]] ns"
        exit 1
    }
    set length [expr {round(($end - $begin) / $period)}]
    lappend cycles $length
    lappend codes [runs::cell_code [runs::trim_word $calibration [expr {[schedule::rise [expr {$edge + $length}]] + 2e-9}] $vdd] 0]
}

# Sense difference for every trim code of cell 0 against the reference, pedestal off
set segments [list [runs::idle_segment]]
set warm [dict create cycles 4 unary 0 binary 0 cal_sel 1 cal_bin 1 trims 0 ped 0]
lappend segments $warm
for {set code 0} {$code < 16} {incr code} {
    lappend segments [dict replace $warm trims $code]
}
set sweep [runs::levels search_sweep $segments]
runs::seed_check $calibration $sweep
set differences [lrange [runs::segment_levels $sweep vsense $segments 0] 2 end]

# Ideal code: the largest code of an ideal trim DAC whose cell does not exceed
# the reference, with the mean step of this one
set step [expr {([lindex $differences 0] - [lindex $differences 15]) / 15.0}]
if {$step <= 0} {
    puts stderr "search: the trim DAC does not raise the cell current"
    exit 1
}
set ideal [expr {int(floor([lindex $differences 0] / $step + 1e-9))}]
set ideal [expr {min(15, max(0, $ideal))}]

set errors {}
foreach code $codes {
    lappend errors [expr {abs($code - $ideal)}]
}
puts "ideal_code = $ideal"
puts "searched_code_first = [lindex $codes 0]"
puts "searched_code_restart = [lindex $codes 1]"
puts "trim_step_mv = [format %.3f [expr {$step * 1e3}]]"
puts "search_cycles = [lindex [lsort -integer $cycles] end]"
puts "search_error_steps = [lindex [lsort -integer $errors] end]"
