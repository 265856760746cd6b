#!/usr/bin/env tclsh
# Stock ORFS flow of kadwell_logic on sky130hd into OUTDIR, one thread, to the
# end or only up to the clock tree (STAGE cts)

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    stop "usage: tclsh flow/flow.tcl OUTDIR ?finish|cts?"
}
set outdir [file normalize [lindex $argv 0]]
set stage [expr {[llength $argv] == 2 ? [lindex $argv 1] : "finish"}]
if {$stage ni {finish cts}} {
    stop "unknown stage $stage"
}
set here [file dirname [file normalize [info script]]]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        stop "$name does not name a folder"
    }
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        stop "no $tool on the path"
    }
}

# Clear an earlier run's stages, so that make reuses none of them
file mkdir $outdir
foreach folder {objects logs reports results} {
    file delete -force $outdir/$folder
}
set log $outdir/flow.log

# The flow's last step writes a scratch file into its working folder, so make
# runs here rather than in FLOW_HOME. Yosys's abc stalls when TMPDIR is a long
# path.
set env(TMPDIR) /tmp
cd $outdir
set begin [clock seconds]
set failed [catch {
    exec make -f $env(FLOW_HOME)/Makefile FLOW_HOME=$env(FLOW_HOME) \
        DESIGN_CONFIG=$here/config.mk WORK_HOME=$outdir NUM_CORES=1 $stage >& $log
}]
set seconds [expr {[clock seconds] - $begin}]
if {$failed} {
    stop "the flow failed after $seconds s, see $log"
}

set results $outdir/results/sky130hd/kadwell_logic/base
set reports $outdir/reports/sky130hd/kadwell_logic/base
set expected [dict create \
    finish [list $results/6_final.v $results/6_final.spef $results/6_final.odb \
        $reports/5_route_drc.rpt $reports/drt_antennas.log] \
    cts [list $results/4_cts.odb $results/4_cts.sdc]]
foreach file [dict get $expected $stage] {
    if {![file exists $file]} {
        stop "the flow wrote no [file tail $file]"
    }
}
puts "flow took $seconds s, results in $results"
