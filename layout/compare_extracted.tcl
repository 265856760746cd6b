#!/usr/bin/env tclsh
# The unit_array bench at tt over its five fixed seeds, on the schematic and on
# the merged extraction: each cell's distance from the array mean (the array's
# untrimmed MSB DNL), sample by sample. Run from the project's root after
# make netlists layout extract: tclsh layout/compare_extracted.tcl

set runs build/signoff/unit_array.sim.unit_array/spec/unit_array
set keep build/layout/compare

proc figures {log} {
    set f [open $log]
    set values [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $f
    return $values
}

file delete -force $keep
file mkdir $keep
foreach {netlist flag} {schematic --schematic extracted {}} {
    if {[catch {exec signoff sim signoff/unit_array.toml unit_array --corner tt {*}$flag 2>@1} out]} {
        puts $out
        exit 1
    }
    file rename $runs $keep/$netlist
}

puts [format "%-7s %-22s %-22s %s" sample "schematic spread, mean" "extracted spread, mean" "largest cell difference"]
set worst 0
foreach sample [lsort [glob -tails -directory $keep/schematic tt_sample_*]] {
    set a [figures $keep/schematic/$sample/run.log]
    set b [figures $keep/extracted/$sample/run.log]
    set diff 0
    for {set k 0} {$k < 15} {incr k} {
        set d [expr {abs([dict get $a cell$k] - [dict get $b cell$k])}]
        set diff [expr {max($diff, $d)}]
    }
    set worst [expr {max($worst, $diff)}]
    puts [format "%-7s %6.3f LSB, %7.3f      %6.3f LSB, %7.3f      %.4f LSB" [string range $sample 10 end] \
        [dict get $a cell_spread_lsb] [dict get $a mean_lsb] \
        [dict get $b cell_spread_lsb] [dict get $b mean_lsb] $diff]
}
puts "largest difference of one cell's distance from the mean: [format %.4f $worst] LSB"
