# Tests of the data-reading procs of scripts/plots.tcl

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plots.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Calibration logs

test logs-order "runs sort tt, ss, ff, then by sample" -body {
    lmap log [plots::calibration_logs [file join $cases calibration_run]] {lrange $log 0 1}
} -result {{tt 1} {tt 2} {ss 1} {ff 0}}

test logs-none "a folder with no calibration runs is refused" -body {
    plots::calibration_logs [file join $cases settle_run]
} -returnCodes error -result "plots: no calibration runs under [file join $cases settle_run]"

test dnl-both "both DNL lines read in order, 15 values each" -body {
    set dnl [plots::read_dnl [file join $cases calibration_run spec calibration tt_sample_1 command.log]]
    list [llength [dict get $dnl trimmed]] [lindex [dict get $dnl trimmed] 2] [lindex [dict get $dnl untrimmed] 3]
} -result {15 -0.282 1.204}

test dnl-order "the untrimmed line may come first and keeps its sign" -body {
    set dnl [plots::read_dnl [file join $cases calibration_run spec calibration ss_sample_1 command.log]]
    list [lindex [dict get $dnl trimmed] 0] [lindex [dict get $dnl untrimmed] end]
} -result {-0.420 -1.570}

test dnl-trimmed-only "a log without the untrimmed line is refused" -setup {
    set path [makeFile "# dnl after trim [lrepeat 15 0.1]\n" trimmed_only.log]
} -body {
    plots::read_dnl $path
} -cleanup {
    removeFile trimmed_only.log
} -returnCodes error -match glob -result "*has no '# dnl untrimmed' line"

foreach {name message} {
    short "*has 14 values, not 15"
    garbled "*'1.5x' is not a number"
    missing "*has no '# dnl after trim' line"
    twice "*has two '# dnl after trim' lines"
} {
    test dnl-$name "a $name DNL line is refused" -body {
        plots::read_dnl [file join $cases dnl_$name.log]
    } -returnCodes error -match glob -result "plots: $message"
}

test dnl-no-file "a missing log is refused" -body {
    plots::read_dnl [file join $cases no_such.log]
} -returnCodes error -result "plots: no log [file join $cases no_such.log]"

# Settle table

set settle_path [plots::settle_table [file join $cases settle_run]]
set table [measure::read_table $settle_path]
lassign [plots::fullscale_steps [measure::column $table time] [measure::column $table vdiff]] steps lsb

test settle-steps "both full-scale steps are found, up then down" -body {
    lmap step $steps {lrange $step 0 1}
} -result {{0 1023} {1023 0}}

test settle-lsb "the end-point LSB is the synthetic 1 mV" -body {
    near $lsb 1e-3 1e-9
} -result 1

test settle-finals "each step ends on its own level" -body {
    lmap step $steps {format %.6f [lindex $step 4]}
} -result {1.223000 0.200000}

test settle-time "times start at the latching edge and the first tau is 63%" -body {
    lassign [lindex $steps 0] from to times values final
    set start [lindex $times 0]
    set value [measure::sample $times $values 1e-9]
    list [near $start 0 0.5e-9] [near [expr {($value - 0.2) / 1.023}] [expr {1 - exp(-1)}] 0.03]
} -result {1 1}

test settle-none "a run without the ss, 125 C settle folder is refused" -body {
    plots::settle_table [file join $cases calibration_run]
} -returnCodes error -match glob -result "plots: 0 settle runs at ss, 125 C under *"

test settle-flat "a table with no step still reads, but a flat one has no LSB" -body {
    plots::fullscale_steps {4e-7 1e-6} {0.5 0.5}
} -returnCodes error -match glob -result "measure: *"

# Spectrum

test spectrum-read "bins and levels read in order, comments skipped" -body {
    lassign [plots::read_spectrum [file join $cases spectrum.txt]] bins levels
    list [llength $bins] [lindex $levels [lsearch -exact $bins 173]] [lindex $levels [lsearch -exact $bins 346]]
} -result {512 -0.50 -72.00}

foreach {name message} {
    three_columns "*has 3 fields, expected bin and dBFS"
    falling "*bins must rise"
    garbled "*is not two numbers"
    one_bin "*holds fewer than two bins"
} {
    test spectrum-$name "a $name spectrum is refused" -body {
        plots::read_spectrum [file join $cases spectrum_$name.txt]
    } -returnCodes error -match glob -result "plots: $message"
}

test spectrum-no-file "a missing spectrum is refused" -body {
    plots::read_spectrum [file join $cases no_such_spectrum.txt]
} -returnCodes error -result "plots: no spectrum [file join $cases no_such_spectrum.txt]"

cleanupTests
