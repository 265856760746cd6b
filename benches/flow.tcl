#!/usr/bin/env tclsh
# Routed timing and violations of the logic from its OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_reports.tcl]

proc stop {message} {
    puts stderr "flow bench: $message"
    exit 1
}

set dir [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/flow_bench"}]]
file mkdir $dir
if {![info exists env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
if {[auto_execok sta] eq ""} {
    stop "no sta on the path"
}
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set sdc [file join $root flow kadwell_logic.sdc]
set period 10.0

# Flow
if {[catch {exec tclsh [file join $root flow flow.tcl] $dir/flow >@ stdout 2>@ stderr}]} {
    stop "the flow failed"
}
set results $dir/flow/results/sky130hd/kadwell_logic/base
set reports $dir/flow/reports/sky130hd/kadwell_logic/base
set logs $dir/flow/logs/sky130hd/kadwell_logic/base

# Routing
if {[catch {
    set route_log [flow_reports::read_file $logs/5_2_route.log]
    set drc [flow_reports::route_drc $route_log [flow_reports::read_file $reports/5_route_drc.rpt]]
    set antenna [flow_reports::antenna_nets $route_log]
} message]} {
    stop $message
}

# Timing, one Liberty corner a session
set names {setup_slack hold_slack slew_violations capacitance_violations}
foreach corner {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95} {
    set script $dir/sta_$corner.tcl
    set handle [open $script w]
    puts $handle "read_liberty $liberty/sky130_fd_sc_hd__$corner.lib
read_verilog $results/6_final.v
link_design kadwell_logic
set ::clock_tree_built 1
source $sdc
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated > $dir/annotation_$corner.txt
check_setup -verbose > $dir/check_setup_$corner.txt
report_checks -path_delay max -group_path_count 3 -digits 3 > $dir/setup_$corner.rpt
report_checks -path_delay min -group_path_count 3 -digits 3 > $dir/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -violators > $dir/electrical_$corner.rpt

puts \"setup_slack = \[worst_slack -max\]\"
puts \"hold_slack = \[worst_slack -min\]\"
puts \"slew_violations = \[sta::max_slew_violation_count\]\"
puts \"capacitance_violations = \[sta::max_capacitance_violation_count\]\""
    close $handle

    set failed [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    set handle [open $dir/sta_$corner.log w]
    puts $handle $output
    close $handle
    if {$failed} {
        stop "sta failed at $corner, see $dir/sta_$corner.log"
    }

    if {[catch {
        set figures [flow_reports::figures $output $names]
        set setup($corner) [flow_reports::slack [dict get $figures setup_slack] $period]
        set hold($corner) [flow_reports::slack [dict get $figures hold_slack] $period]
        set missing [flow_reports::unannotated [flow_reports::read_file $dir/annotation_$corner.txt]]
        set problems [string trim [flow_reports::read_file $dir/check_setup_$corner.txt]]
    } message]} {
        stop "$corner: $message"
    }
    if {[llength $missing] > 0} {
        stop "$corner: no parasitics on [join $missing {, }]"
    }
    if {$problems ne ""} {
        stop "$corner: check_setup finds unconstrained or unclocked timing, see $dir/check_setup_$corner.txt"
    }
    set electrical($corner) [expr {[dict get $figures slew_violations] + [dict get $figures capacitance_violations]}]
    puts [format "# %s: setup slack %.3f ns, hold slack %.3f ns, %d slew and capacitance violations" \
        $corner $setup($corner) $hold($corner) $electrical($corner)]
}

# Figures
set setup_slack [flow_reports::least [list $setup(ss_n40C_1v60) $setup(ss_100C_1v60)]]
set hold_slack [flow_reports::least [list $hold(ff_n40C_1v95) $hold(ff_100C_1v95)]]
set worst_electrical [tcl::mathfunc::max {*}[lmap corner [array names electrical] {set electrical($corner)}]]
puts "# detailed route: $drc DRC violations, $antenna antenna nets"
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
puts "route_violations = [expr {$drc + $antenna + $worst_electrical}]"
