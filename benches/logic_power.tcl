#!/usr/bin/env tclsh
# Switching power of the calibrated logic while it converts a full-scale sine

proc stop {message} {
    puts stderr "logic power: $message"
    exit 1
}

if {[llength $argv] != 1} {
    stop "usage: tclsh benches/logic_power.tcl OUTDIR"
}
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir

foreach name {PDK_ROOT FLOW_HOME} {
    if {![info exists env($name)]} {
        stop "$name is not set"
    }
}
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sdc [file join $root flow kadwell_logic.sdc]

# The netlist with its clock tree, from the flow run here for this bench alone.
# The flow stops after the clock tree and the wires are estimated from the
# placement: routing moves the power by less than 1%, and would take three
# quarters of the flow's time.
if {[catch {exec tclsh [file join $root flow flow.tcl] $outdir/flow cts >@ stderr 2>@ stderr}]} {
    stop "the flow failed"
}
set results $outdir/flow/results/sky130hd/kadwell_logic/base

source [file join $here schedule.tcl]

# Sine codes and bit toggle rates
# The record is coherent, so the step from the last sample back to the first
# is counted as well and every bit is compared over exactly 8192 cycles.
set codes [schedule::sine_codes]
set samples [llength $codes]
set toggles [lrepeat 10 0]
set previous [lindex $codes end]
foreach code $codes {
    set changed [expr {$code ^ $previous}]
    for {set b 0} {$b < 10} {incr b} {
        if {($changed >> $b) & 1} {
            lset toggles $b [expr {[lindex $toggles $b] + 1}]
        }
    }
    set previous $code
}

# Power analysis on the placed netlist, its clock tree propagated
set sta_script $outdir/logic_power.sta
set handle [open $sta_script w]
puts $handle "read_liberty $liberty
read_db $results/4_cts.odb
set ::clock_tree_built 1
source $sdc
source $env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
estimate_parasitics -placement

set_power_activity -input_ports en -activity 0 -duty 1
set_power_activity -input_ports {start comp_out} -activity 0 -duty 0"
for {set b 0} {$b < 10} {incr b} {
    set rate [expr {double([lindex $toggles $b]) / $samples}]
    puts $handle "set_power_activity -input_ports {code\[$b\]} -activity $rate -duty 0.5"
}
# Hold the sequencer registers at their state after calibration (busy and
# start_prev low, cal_done high, step at 240). Propagation alone leaves
# cal_done low, which closes the code gate and drops the d_unary and d_bin
# switching. Synthesis names each register after its signal (step[4]$_DFFE_PN0P_).
puts $handle {
set held {busy 0 start_prev 0 cal_done 1}
for {set b 0} {$b < 8} {incr b} {
    dict set held "step\[$b\]" [expr {(240 >> $b) & 1}]
}
set found {}
foreach cell [all_registers -cells] {
    if {![regexp {^(.*)\$_} [get_full_name $cell] -> signal] || ![dict exists $held $signal]} {
        continue
    }
    set pins [get_pins -of_objects $cell -filter {direction == output}]
    set_power_activity -pins $pins -activity 0 -duty [dict get $held $signal]
    lappend found $signal
}
foreach signal [dict keys $held] {
    if {$signal ni $found} {
        error "no register for $signal"
    }
}

report_power -digits 6
}
close $handle

set failed [catch {exec openroad -no_init -no_splash -exit $sta_script 2>@1} report]
set handle [open $outdir/logic_power_sta.log w]
puts $handle $report
close $handle
if {$failed} {
    stop "OpenROAD failed, see $outdir/logic_power_sta.log"
}

# Result
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total]} {
    stop "no Total line in $outdir/logic_power_sta.log"
}
if {![string is double -strict $total] || $total <= 0} {
    stop "total power '$total' is not a positive number"
}
puts "logic_power_mw = [format %.4f [expr {$total * 1e3}]]"
