#!/usr/bin/env tclsh
# Supply power while converting the near-full-scale 2.1 MHz sine: the analog
# core on transistors over one sine period, plus the logic from OpenSTA

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set vdd $env(SIGNOFF_VDD)

# One period of the coherent sine
set samples [expr {int(ceil(8192 / 173.0))}]

# Every trim at the nominal code, pedestals on, comparator off
set nominal [runs::every_cell 7]
set segments [list [runs::idle_segment]]
set warm [dict create cycles 4 unary 0 binary 0 cal_sel 0 cal_bin 0 trims $nominal ped 1]
lappend segments $warm
foreach code [schedule::sine_codes $samples] {
    lappend segments [dict replace $warm cycles 1 unary [expr {(1 << ($code >> 6)) - 1}] binary [expr {$code & 63}]]
}
set run [runs::levels power_sine $segments]

set first [expr {[dict get [lindex $segments 0] cycles] + [dict get $warm cycles]}]
set begin [schedule::rise $first]
set end [schedule::rise [expr {$first + $samples}]]
set current [measure::window_mean [measure::column $run time] [measure::column $run isupply] $begin $end]
set analog [expr {$current * $vdd * 1e3}]

# Logic power at the typical Liberty corner, from its own flow run
if {[catch {exec tclsh [file join $runs::root benches logic_power.tcl] [file join [runs::dir] logic_power] 2>@1} output]} {
    puts stderr $output
    exit 1
}
if {![regexp -line {^logic_power_mw = ([0-9.eE+-]+)$} $output -> logic]} {
    puts stderr "power: no logic power in: $output"
    exit 1
}

puts "analog_power_mw = [format %.4f $analog]"
puts "logic_power_mw = [format %.4f $logic]"
puts "power_mw = [format %.4f [expr {$analog + $logic}]]"
