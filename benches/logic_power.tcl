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

if {![info exists env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set source [file normalize rtl/kadwell_logic.sv]
set netlist $outdir/kadwell_logic_netlist.v
set period 10.0

# Synthesis
set script $outdir/logic_power_synth.ys
set handle [open $script w]
puts $handle "read_slang $source --top kadwell_logic
synth -flatten -top kadwell_logic
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
stat -liberty $liberty
write_verilog -noattr $netlist"
close $handle

# Yosys's abc stalls when TMPDIR is a long path.
set env(TMPDIR) /tmp
if {[catch {exec yosys -q -l $outdir/logic_power_yosys.log -s $script >@ stderr 2>@ stderr}]} {
    stop "yosys failed, see $outdir/logic_power_yosys.log"
}
if {![file exists $netlist]} {
    stop "yosys wrote no netlist"
}

source [file join [file dirname [file normalize [info script]]] schedule.tcl]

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

# Power analysis
set sta_script $outdir/logic_power.sta
set handle [open $sta_script w]
puts $handle "read_liberty $liberty
read_verilog $netlist
link_design kadwell_logic
create_clock -name clk -period $period \[get_ports clk\]
set_load 0.005 \[all_outputs\]

set_power_activity -input_ports en -activity 0 -duty 1
set_power_activity -input_ports {start comp_out} -activity 0 -duty 0"
for {set b 0} {$b < 10} {incr b} {
    set rate [expr {double([lindex $toggles $b]) / $samples}]
    puts $handle "set_power_activity -input_ports {code\[$b\]} -activity $rate -duty 0.5"
}
# Hold the sequencer registers at their state after calibration. Propagation
# alone leaves cal_done low, which closes the code gate and drops the
# d_unary and d_bin switching.
puts $handle "
proc driver {net} {
    set pins \[get_pins -of_objects \[get_nets \$net\] -filter {direction == output}\]
    if {\[llength \$pins\] != 1} {
        error \"no single driver on \$net\"
    }
    return \$pins
}
set_power_activity -pins \[driver busy\] -activity 0 -duty 0
set_power_activity -pins \[driver start_prev\] -activity 0 -duty 0
set_power_activity -pins \[driver cal_done\] -activity 0 -duty 1
foreach net \[get_nets {step\[*\]}\] {
    set_power_activity -pins \[driver \[get_full_name \$net\]\] -activity 0 -duty 0
}

report_power -digits 6"
close $handle

set failed [catch {exec sta -no_init -no_splash -exit $sta_script 2>@1} report]
set handle [open $outdir/logic_power_sta.log w]
puts $handle $report
close $handle
if {$failed} {
    stop "sta failed, see $outdir/logic_power_sta.log"
}

# Result
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total]} {
    stop "no Total line in $outdir/logic_power_sta.log"
}
if {![string is double -strict $total] || $total <= 0} {
    stop "total power '$total' is not a positive number"
}
puts "logic_power_mw = [format %.4f [expr {$total * 1e3}]]"
