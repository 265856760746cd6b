# Tests of scripts/noise.tcl on spectra with known integrals and corners

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts noise.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# 20 points a decade from 1 kHz to 100 GHz
proc sweep {} {
    set frequencies {}
    for {set i 0} {$i <= 160} {incr i} {
        lappend frequencies [expr {1e3 * pow(10, $i / 20.0)}]
    }
    return $frequencies
}

# Density or magnitude of a single pole at fp, with an optional high-pass at fz
proc pole {frequencies level fp {fz 0}} {
    lmap f $frequencies {
        set high [expr {$fz > 0 ? ($f / $fz) / sqrt(1 + ($f / $fz) ** 2) : 1.0}]
        expr {$level * $high / sqrt(1 + ($f / $fp) ** 2)}
    }
}

set frequencies [sweep]

# Integration

test integrate-white "a flat density gives density times the root of the band" -body {
    set flat [lmap f $frequencies {expr {2e-8}}]
    near [noise::integrate $frequencies $flat 1e3 1e6] [expr {2e-8 * sqrt(1e6 - 1e3)}] 1e-9
} -result 1

test integrate-pole "a single pole gives level times root of fp atan(f/fp)" -body {
    set density [pole $frequencies 3e-8 1e7]
    set expected [expr {3e-8 * sqrt(1e7 * (atan(100.0) - atan(1e-4)))}]
    near [noise::integrate $frequencies $density 1e3 1e9] $expected 0.005
} -result 1

test integrate-edges "band edges between points are interpolated" -body {
    set flat [lmap f $frequencies {expr {1e-8}}]
    near [noise::integrate $frequencies $flat 1500 2.5e6] [expr {1e-8 * sqrt(2.5e6 - 1500)}] 1e-9
} -result 1

test integrate-power "two equal halves of the band add in power, not in amplitude" -body {
    set flat [lmap f $frequencies {expr {1e-8}}]
    set half [noise::integrate $frequencies $flat 1e3 5e5]
    set whole [noise::integrate $frequencies $flat 1e3 [expr {1e6 - 1e3}]]
    near $whole [expr {sqrt(2) * $half}] 1e-9
} -result 1

test integrate-empty "an empty band is refused" -body {
    noise::integrate $frequencies $frequencies 1e6 1e6
} -returnCodes error -result "noise: empty band 1e6 to 1e6 Hz"

test integrate-outside "a band past the spectrum is refused" -body {
    noise::integrate $frequencies $frequencies 1e3 1e12
} -returnCodes error -result "noise: 1e12 Hz lies outside the spectrum"

test integrate-falling "frequencies that do not rise are refused" -body {
    noise::integrate {1e3 1e5 1e4} {1 1 1} 1e3 1e4
} -returnCodes error -result "noise: frequencies must rise"

test integrate-short "a density shorter than its frequencies is refused" -body {
    noise::integrate {1e3 1e4 1e5} {1 1} 1e3 1e4
} -returnCodes error -result "noise: spectrum needs matching frequencies and values"

# Corners

test corner-pole "a single pole's corner is its pole" -body {
    near [noise::corner $frequencies [pole $frequencies 8e3 5e7]] 5e7 0.01
} -result 1

test corner-band "a band-pass response gives its upper corner, not its lower one" -body {
    near [noise::corner $frequencies [pole $frequencies 25 1e8 1e4]] 1e8 0.01
} -result 1

test corner-flat "a response that never falls 3 dB is refused" -body {
    noise::corner $frequencies [lmap f $frequencies {expr {1.0}}]
} -returnCodes error -result "noise: the response never falls 3 dB below its peak"

test corner-zero "a zero response is refused" -body {
    noise::corner {1 2 3} {0 0 0}
} -returnCodes error -result "noise: the response is zero"

test peak-order "the peak is the same in either order" -body {
    list [noise::peak {1 25.1 3}] [noise::peak {3 25.1 1}] [noise::peak {25.1 3 1}]
} -result {25.1 25.1 25.1}

test density-between "a density between two points is interpolated" -body {
    noise::density_at {1 2 3} {10 20 40} 2.5
} -result 30.0

# Operating point values

test values-read "print's name = value lines read by name, blank lines skipped" -body {
    set values [noise::read_values [file join $cases op_values.txt]]
    list [noise::value $values v(cal_a)] [noise::value $values stored]
} -result {5.309242e-01 1.200000e-03}

foreach name {op_garbled op_stray empty} {
    test values-$name "a $name file is refused" -body {
        noise::read_values [file join $cases $name.txt]
    } -returnCodes error -match glob -result "noise: *"
}

test values-missing-file "a missing file is refused" -body {
    noise::read_values [file join $cases no_such_values.txt]
} -returnCodes error -result "noise: no values [file join $cases no_such_values.txt]"

test values-missing-name "a missing value is refused" -body {
    noise::value [noise::read_values [file join $cases op_values.txt]] v(outp)
} -returnCodes error -result "noise: no value v(outp)"

cleanupTests
