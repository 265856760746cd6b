# Tests of the model agreement figure: the largest entry-by-entry difference

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

test difference-known "the largest difference of two DNL lists" -body {
    measure::largest_difference {0.10 -0.20 0.30} {0.12 -0.05 0.31}
} -result 0.15000000000000002

test difference-sign "a difference of either sign counts by its magnitude" -body {
    list [measure::largest_difference {0.0 0.4} {0.0 0.1}] [measure::largest_difference {0.0 0.1} {0.0 0.4}]
} -result {0.30000000000000004 0.30000000000000004}

test difference-order "a larger difference wins wherever it stands" -body {
    list [measure::largest_difference {0.2 0.0} {0.0 0.05}] [measure::largest_difference {0.0 0.2} {0.05 0.0}]
} -result {0.2 0.2}

test difference-lengths "lists of unequal length are refused" -body {
    measure::largest_difference {0.1 0.2} {0.1}
} -returnCodes error -match glob -result "measure: lists of 2 and 1 entries"

test difference-empty "empty lists are refused" -body {
    measure::largest_difference {} {}
} -returnCodes error -match glob -result "measure: lists of 0*"

test difference-garbled "a value that is not a number is refused" -body {
    measure::largest_difference {0.1 nan?} {0.1 0.2}
} -returnCodes error -match glob -result "*is not a number"

cleanupTests
