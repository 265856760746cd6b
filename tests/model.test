# Tests of the model's DC levels as the calibration bench reads them: the
# real-number model with known cell parameters, through cells::model_levels

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches runs.tcl]
source [file join $here .. benches cells.tcl]

set folder [makeDirectory model_test]
set lsb [expr {62.5e-6 / 64}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc msb_codes {} {
    set codes {0}
    for {set k 1} {$k <= 15} {incr k} {
        lappend codes [expr {64 * $k - 1}] [expr {64 * $k}]
    }
    return [lappend codes 1023]
}

# Nominal cells: 63.75 LSB at trim 0, so 64 with the pedestal; extra adds LSB
# to one unary cell
proc write_cells {path {extra {}}} {
    global lsb
    set lines {}
    for {set i 0} {$i < 15} {incr i} {
        set base 63.75
        if {[dict exists $extra $i]} {
            set base [expr {$base + [dict get $extra $i]}]
        }
        lappend lines "unary_iv $i 0.0 [expr {$base * $lsb}]"
        for {set b 0} {$b < 4} {incr b} {
            lappend lines "unary_step $i $b [expr {0.5 * (1 << $b) * $lsb}]"
        }
        lappend lines "unary_pedestal $i [expr {0.25 * $lsb}]"
    }
    for {set j 0} {$j < 6} {incr j} {
        lappend lines "binary_iv $j 0.0 [expr {(1 << $j) * $lsb}]"
    }
    lappend lines "reference $lsb" "load_p 500" "load_n 500" "cap_p 1e-12" "cap_n 1e-12" \
        "sense_a 8000" "sense_b 8000" "sense_cap_a 0.35e-12" "sense_cap_b 0.35e-12" \
        "comp_offset 0" "comp_noise 0"
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

proc model_dnl {path trims} {
    measure::dnl_msb [cells::model_levels $path $trims [msb_codes]]
}

test model-nominal "nominal cells give no DNL" -body {
    set dnl [model_dnl [write_cells [file join $folder nominal.txt]] 0]
    expr {[measure::largest_difference $dnl [lrepeat 15 0.0]] < 1e-6}
} -result 1

test model-strong-cell "a cell 0.5 LSB strong shows at its own transition" -body {
    set dnl [model_dnl [write_cells [file join $folder strong.txt] {4 0.5}] 0]
    list [near [lindex $dnl 4] 0.4993 0.001] [near [lindex $dnl 3] -0.0005 0.001]
} -result {1 1}

test model-weak-cell "a weak cell gives a negative DNL" -body {
    set dnl [model_dnl [write_cells [file join $folder weak.txt] {9 -1.0}] 0]
    near [lindex $dnl 9] -0.999 0.002
} -result 1

test model-trim-bits "trim bits add their own weights, 0.5 and 4 LSB" -body {
    set dnl [model_dnl [write_cells [file join $folder trims.txt]] [expr {(1 << 8) | (8 << 24)}]]
    list [near [lindex $dnl 2] 0.4934 0.002] [near [lindex $dnl 6] 3.9781 0.002]
} -result {1 1}

test model-unknown-key "a parameter file with an unknown key is refused" -body {
    set path [write_cells [file join $folder unknown.txt]]
    set handle [open $path a]
    puts $handle "unary_gain 3 1.0"
    close $handle
    model_dnl $path 0
} -returnCodes error -match glob -result "cells: the model run failed*"

test model-missing-cell "a parameter file without cell 14 is refused" -body {
    set path [write_cells [file join $folder missing.txt]]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle [join [lsearch -all -inline -not -regexp [split $text "\n"] {^unary_\w+ 14 }] "\n"]
    close $handle
    model_dnl $path 0
} -returnCodes error -match glob -result "cells: the model run failed*"

cleanupTests
