#!/usr/bin/env tclsh
# Minutes of every run in signoff run folders, bench by bench:
#   tclsh scripts/run_times.tcl build/signoff/kadwell build/signoff/unit_array
# A run folder is one that holds run.log or command.log. Its time runs from its
# oldest file to its newest. Each run is one ngspice or Tcl process on one
# thread, so on a machine with a free core for each run this is its CPU time;
# with more runs than cores it overstates it.

proc run_folders {folder} {
    set found {}
    foreach name {run.log command.log} {
        if {[file exists [file join $folder $name]]} {
            lappend found $folder
            break
        }
    }
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        lappend found {*}[run_folders $child]
    }
    return $found
}

proc span {folder} {
    set times {}
    foreach path [glob -nocomplain -types f -directory $folder *] {
        lappend times [file mtime $path]
    }
    set times [lsort -integer $times]
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh scripts/run_times.tcl FOLDER..."
    exit 2
}

set total 0
foreach top $argv {
    if {![file isdirectory $top]} {
        puts stderr "run_times: no run folder $top"
        exit 1
    }
    set folders [run_folders $top]
    if {[llength $folders] == 0} {
        puts stderr "run_times: no runs under $top"
        exit 1
    }

    # Group by the path between the configuration's folder and the run
    set seconds [dict create]
    set counts [dict create]
    foreach folder $folders {
        set parts [file split [string range $folder [string length $top] end]]
        set parts [lrange [lsearch -all -inline -not -exact $parts /] 0 end-1]
        set group [expr {[llength $parts] ? [join $parts /] : "."}]
        dict incr seconds $group [span $folder]
        dict incr counts $group
    }

    set name [file tail $top]
    set sum 0
    foreach group [lsort [dict keys $seconds]] {
        set s [dict get $seconds $group]
        incr sum $s
        puts [format "%-12s %-32s %3d runs %7.1f min" $name $group [dict get $counts $group] [expr {$s / 60.0}]]
    }
    puts [format "%-12s %-32s %12s %7.1f min" $name "all runs" "" [expr {$sum / 60.0}]]
    incr total $sum
}
puts [format "run minutes of every configuration: %.1f (budget 180 CPU minutes)" [expr {$total / 60.0}]]
