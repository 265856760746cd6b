#!/usr/bin/env tclsh
# Start-up time from startup.txt: en at 50% until unary cell 0 on outp stays
# within 0.1 LSB of its final current

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.txt]]
set times [measure::column $table time]
set vout [measure::column $table vout]

set en_time 20.1e-9
set end [lindex $times end]
set final [measure::window_mean $times $vout [expr {$end - 100e-9}] $end]

# The cell carries 64 LSB with its nominal trim and pedestal
set band [expr {0.1 * $final / 64.0}]
set time [measure::settle_time $times $vout $en_time $end $final $band]
puts "startup_ns = [format %.1f [expr {$time * 1e9}]]"
