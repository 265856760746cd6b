# Tests of scripts/measure.tcl on synthetic waveforms with known answers

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Ramp with a chosen step error at some MSB transitions, in LSB; the errors add
# to zero, so the end-point LSB equals the ramp's and the DNL equals them exactly.
proc ramp {errors {lsb 1e-3} {offset 0.2}} {
    set levels {}
    foreach code [list 0 1023 {*}[msb_codes]] {
        set value [expr {$offset + $code * $lsb}]
        dict for {k error} $errors {
            if {$code >= 64 * $k} {
                set value [expr {$value + $error * $lsb}]
            }
        }
        dict set levels $code $value
    }
    return $levels
}

proc msb_codes {} {
    set codes {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend codes [expr {64 * $k - 1}] [expr {64 * $k}]
    }
    return $codes
}

# Tables

test table-read "a well-formed table reads by column" -body {
    set table [measure::read_table [file join $cases step_rise.txt]]
    list [llength [measure::column $table time]] [lindex [measure::column $table vdiff] end]
} -result {301 1.000000000e+00}

foreach name {garbled short_row no_header empty} {
    test table-$name "a $name table is refused" -body {
        measure::read_table [file join $cases $name.txt]
    } -returnCodes error -match glob -result "measure: *"
}

test table-missing-file "a missing table is refused" -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -result "measure: no table [file join $cases no_such_table.txt]"

test table-missing-column "a missing column is refused" -body {
    measure::column [measure::read_table [file join $cases glitch.txt]] vsum
} -returnCodes error -result "measure: table has no column vsum"

test sample-outside "sampling outside the waveform is refused" -body {
    measure::sample {0 1 2} {0 1 2} 2.5
} -returnCodes error -match glob -result "*outside*"

test sample-between "sampling interpolates" -body {
    measure::sample {0 1 2} {0 10 30} 1.5
} -result 20.0

# DNL

test dnl-known "DNL at each MSB transition matches the planted step errors" -body {
    set dnl [measure::dnl_msb [ramp {2 0.12 5 0.30 11 -0.42}]]
    list [near [lindex $dnl 1] 0.12 1e-9] [near [lindex $dnl 4] 0.30 1e-9] \
        [near [lindex $dnl 10] -0.42 1e-9] [near [lindex $dnl 0] 0.0 1e-9] [llength $dnl]
} -result {1 1 1 1 15}

test dnl-worst-negative "the worst keeps a larger negative over a smaller positive" -body {
    near [measure::worst [measure::dnl_msb [ramp {5 0.30 11 -0.42 2 0.12}]]] -0.42 1e-9
} -result 1

test dnl-worst-positive "the worst keeps a larger positive over a smaller negative" -body {
    near [measure::worst [measure::dnl_msb [ramp {5 -0.30 11 0.42 2 -0.12}]]] 0.42 1e-9
} -result 1

test dnl-worst-order "the worst does not depend on which transition comes first" -body {
    near [measure::worst [measure::dnl_msb [ramp {3 0.42 12 -0.30 7 -0.12}]]] 0.42 1e-9
} -result 1

test dnl-reversed "a falling output gives the same DNL" -body {
    set falling {}
    dict for {code value} [ramp {5 0.30 11 -0.42 2 0.12}] {
        dict set falling $code [expr {-$value}]
    }
    near [lindex [measure::dnl_msb $falling] 10] -0.42 1e-9
} -result 1

test dnl-unequal-endpoints "a gain error shows as an end-point LSB, not as DNL" -body {
    set dnl [measure::dnl_msb [ramp {4 0.5} 2e-3 -0.1]]
    list [near [lindex $dnl 3] [expr {1.5 / (1 + 0.5 / 1023.0) - 1}] 1e-9] \
        [near [lindex $dnl 0] [expr {1 / (1 + 0.5 / 1023.0) - 1}] 1e-9]
} -result {1 1}

test dnl-missing-code "a missing transition code is refused" -body {
    measure::dnl_msb [dict remove [ramp {}] 320]
} -returnCodes error -result "measure: code 320 is missing"

test dnl-missing-endpoint "a missing end point is refused" -body {
    measure::dnl_msb [dict remove [ramp {}] 1023]
} -returnCodes error -result "measure: code 1023 is missing"

test dnl-flat "equal end points are refused" -body {
    measure::dnl_msb [dict create 0 0.5 1023 0.5]
} -returnCodes error -result "measure: end points are equal"

# Conversion error

test convert-known "conversion errors match the planted deviations" -body {
    set levels [dict create 0 0.0 1023 1.023 100 0.1003 511 [expr {0.511 - 0.0007}] 512 0.512]
    set errors [measure::convert_errors $levels]
    list [near [dict get $errors 100] 0.3 1e-9] [near [dict get $errors 511] -0.7 1e-9] \
        [near [measure::worst [dict values $errors]] -0.7 1e-9]
} -result {1 1 1}

test convert-sign "a positive deviation stays positive" -body {
    set errors [measure::convert_errors [dict create 1023 2.046 0 0.0 300 [expr {0.6 + 0.0018}]]]
    near [dict get $errors 300] 0.9 1e-9
} -result 1

# Settling

set rise [measure::read_table [file join $cases step_rise.txt]]
set fall [measure::read_table [file join $cases step_fall.txt]]

test settle-rise "a rising exponential settles in tau ln(1/band)" -body {
    set time [measure::settle_time [measure::column $rise time] [measure::column $rise vdiff] 2e-9 30e-9 1.0 0.01]
    near $time [expr {1e-9 * log(100.0)}] 0.02e-9
} -result 1

test settle-fall "a falling exponential settles in the same time" -body {
    set time [measure::settle_time [measure::column $fall time] [measure::column $fall vdiff] 2e-9 30e-9 0.0 0.01]
    near $time [expr {1e-9 * log(100.0)}] 0.02e-9
} -result 1

test settle-start "settling is counted from the given start" -body {
    set time [measure::settle_time [measure::column $rise time] [measure::column $rise vdiff] 1e-9 30e-9 1.0 0.01]
    near $time [expr {1e-9 + 1e-9 * log(100.0)}] 0.02e-9
} -result 1

test settle-band "a band twice as wide settles ln 2 tau sooner" -body {
    set time [measure::settle_time [measure::column $rise time] [measure::column $rise vdiff] 2e-9 30e-9 1.0 0.02]
    near $time [expr {1e-9 * log(50.0)}] 0.02e-9
} -result 1

test settle-not "a waveform outside the band at the end is refused" -body {
    measure::settle_time [measure::column $rise time] [measure::column $rise vdiff] 2e-9 5e-9 1.0 0.01
} -returnCodes error -match glob -result "measure: not settled*"

# Glitch

set glitch [measure::read_table [file join $cases glitch.txt]]

test glitch-area "both lobes count by magnitude" -body {
    set area [measure::glitch_area [measure::column $glitch time] [measure::column $glitch vdiff] 0 20e-9 0.5]
    near $area [expr {0.5 * 2e-9 * 0.1 + 0.5 * 4e-9 * 0.04}] 1e-13
} -result 1

test glitch-window "a window holding one lobe sees only it" -body {
    set area [measure::glitch_area [measure::column $glitch time] [measure::column $glitch vdiff] 13e-9 20e-9 0.5]
    near $area [expr {0.5 * 4e-9 * 0.04}] 1e-13
} -result 1

test glitch-crossing "a lobe that crosses the final value is split at the crossing" -body {
    measure::glitch_area {0 1 2} {1 -1 -1} 0 2 0
} -result 1.5

# Spread and worst

test peak-known "the peak deviation is the larger lobe, by magnitude" -body {
    set peak [measure::peak_deviation [measure::column $glitch time] [measure::column $glitch vdiff] 0 20e-9 0.5]
    near $peak 0.1 1e-9
} -result 1

test peak-negative "a negative lobe larger than the positive one wins" -body {
    measure::peak_deviation {0 1 2 3 4} {0 0.2 0 -0.3 0} 0 4 0
} -result 0.3

test peak-order "the peak does not depend on which lobe comes first" -body {
    measure::peak_deviation {0 1 2 3 4} {0 -0.3 0 0.2 0} 0 4 0
} -result 0.3

test peak-window "a window holding the smaller lobe sees only it" -body {
    set peak [measure::peak_deviation [measure::column $glitch time] [measure::column $glitch vdiff] 13e-9 20e-9 0.5]
    near $peak 0.04 1e-9
} -result 1

test peak-edge "a window ending inside a lobe interpolates its edge" -body {
    measure::peak_deviation {0 1 2} {0 0 1} 0 1.5 0
} -result 0.5

test peak-empty "an empty window is refused" -body {
    measure::peak_deviation {0 1 2} {0 0 1} 1.5 1.5 0
} -returnCodes error -match glob -result "measure: empty window*"

test peak-outside "a window past the waveform is refused" -body {
    measure::peak_deviation {0 1 2} {0 0 1} 1 3 0
} -returnCodes error -match glob -result "measure: time * lies outside the waveform"

test spread-order "spread is the same in both orders" -body {
    list [measure::spread {0.2 -0.3 0.9}] [measure::spread {0.9 0.2 -0.3}]
} -result {1.2 1.2}

# A sum that creeps by 0.1 a sample and jumps by 2 and by -3 at two changes
test step-known "the largest step at the changes, not the creep" -body {
    measure::largest_step {0.0 0.1 2.1 2.2 -0.8 -0.7} {2 4}
} -result 3.0

test step-order "unequal steps in both orders give the larger" -body {
    list [measure::largest_step {0.0 1.0 1.0 -2.0} {1 3}] [measure::largest_step {0.0 -3.0 -3.0 -2.0} {1 3}]
} -result {3.0 3.0}

test step-sign "a falling step counts by its size" -body {
    measure::largest_step {1.0 0.25} {1}
} -result 0.75

test step-first "a step before the first sample is refused" -body {
    measure::largest_step {0 1 2} {0}
} -returnCodes error -match glob -result "measure: no step at sample*"

test step-past "a step past the last sample is refused" -body {
    measure::largest_step {0 1 2} {3}
} -returnCodes error -match glob -result "measure: no step at sample*"

test step-garbled "a garbled sample is refused" -body {
    measure::largest_step {0 nan? 2} {1}
} -returnCodes error -match glob -result "measure: * is not a number"

test step-none "no changes to look at is refused" -body {
    measure::largest_step {0 1 2} {}
} -returnCodes error -result "measure: no steps to look at"

test worst-empty "an empty list has no worst" -body {
    measure::worst {}
} -returnCodes error -match glob -result "measure: *"

# Trim search and trim steps

# Sense differences of a trim DAC: reference minus cell, the cell starting
# offset below the reference and rising by the given step per code
proc trim_sweep {offset steps} {
    set value $offset
    set result [list $value]
    foreach step $steps {
        set value [expr {$value - $step}]
        lappend result $value
    }
    return $result
}

proc even_steps {step} {
    lrepeat 15 $step
}

test ideal-middle "the ideal code is the last one at or under the reference" -body {
    measure::ideal_code [trim_sweep 3.3 [even_steps 0.5]]
} -result 6

test ideal-swapped-weights "a wrong bit weight moves the ideal code by current, not code number" -body {
    # bits 2 and 3 exchanged: code 4 adds 4 steps of 0.5 and code 8 adds 2
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        set weight [expr {($code & 1) + 2 * (($code >> 1) & 1) + 8 * (($code >> 2) & 1) + 4 * (($code >> 3) & 1)}]
        lappend currents [expr {3.3 - 0.5 * $weight}]
    }
    measure::ideal_code $currents
} -result 10

test ideal-none "a cell above the reference at every code is refused" -body {
    measure::ideal_code [trim_sweep -0.1 [even_steps 0.5]]
} -returnCodes error -result "measure: every trim code exceeds the reference"

test ideal-count "a sweep of the wrong length is refused" -body {
    measure::ideal_code {1 2 3}
} -returnCodes error -match glob -result "measure: expected 16 trim codes*"

test search-error-exact "a search on the ideal code is no step away" -body {
    measure::search_error [trim_sweep 3.3 [even_steps 0.5]] 6
} -result 0.0

test search-error-below "two codes short is two steps, either side" -body {
    set sweep [trim_sweep 3.3 [even_steps 0.5]]
    list [near [measure::search_error $sweep 4] 2.0 1e-9] [near [measure::search_error $sweep 8] 2.0 1e-9]
} -result {1 1}

test search-error-scale "the step is the sweep's own, so a factor of two in the sense gain cancels" -body {
    near [measure::search_error [trim_sweep 6.6 [even_steps 1.0]] 5] 1.0 1e-9
} -result 1

test search-error-range "a searched code out of range is refused" -body {
    measure::search_error [trim_sweep 3.3 [even_steps 0.5]] 16
} -returnCodes error -match glob -result "measure: searched code*"

test search-error-falling "a trim DAC that lowers the current is refused" -body {
    measure::search_error [trim_sweep 3.3 [even_steps -0.5]] 3
} -returnCodes error -result "measure: the trim DAC does not raise the cell current"

test trim-steps-even "an even DAC gives half-LSB steps" -body {
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        lappend currents [expr {60.25e-6 + $code * 0.5e-6}]
    }
    set steps [measure::trim_steps $currents 1e-6]
    list [llength $steps] [near [lindex $steps 0] 0.5 1e-9] [near [lindex $steps end] 0.5 1e-9]
} -result {15 1 1}

test trim-steps-swapped "bits 2 and 3 exchanged show at codes 4 and 8" -body {
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        set weight [expr {($code & 3) + 8 * (($code >> 2) & 1) + 4 * (($code >> 3) & 1)}]
        lappend currents [expr {60e-6 + 0.5e-6 * $weight}]
    }
    set steps [measure::trim_steps $currents 1e-6]
    list [near [lindex $steps 3] 2.5 1e-9] [near [lindex $steps 7] -3.5 1e-9] [near [measure::worst $steps] -3.5 1e-9]
} -result {1 1 1}

test trim-steps-lsb "a zero LSB is refused" -body {
    measure::trim_steps [lrepeat 16 1.0] 0
} -returnCodes error -result "measure: LSB must be positive"

# SFDR

# A coherent 8192-point record: tones as {bin amplitude phase}, plus an offset
proc tones {list {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set record {}
    for {set n 0} {$n < 8192} {incr n} {
        set value $offset
        foreach tone $list {
            lassign $tone bin amplitude phase
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / 8192.0 + $phase)}]
        }
        lappend record $value
    }
    return $record
}

test sfdr-third "a third harmonic at -60 dBc gives 60 dB" -body {
    near [measure::sfdr [tones {{173 0.5 0} {519 0.5e-3 0.7}}]] 60.0 0.1
} -result 1

test sfdr-below "a spur below the fundamental is found" -body {
    near [measure::sfdr [tones {{173 1.0 0} {41 0.01 1.1}}]] 40.0 0.1
} -result 1

test sfdr-worst-either-side "the larger of two spurs sets it, in both orders" -body {
    list [near [measure::sfdr [tones {{173 1.0 0} {50 3e-4 0} {3000 1e-3 0}}]] 60.0 0.1] \
        [near [measure::sfdr [tones {{173 1.0 0} {50 1e-3 0} {3000 3e-4 0}}]] 60.0 0.1]
} -result {1 1}

test sfdr-nyquist "a spur at Nyquist counts with its full amplitude" -body {
    set record {}
    set sign 1e-3
    foreach value [tones {{173 1.0 0.2}}] {
        lappend record [expr {$value + $sign}]
        set sign [expr {-$sign}]
    }
    near [measure::sfdr $record] 60.0 0.1
} -result 1

test sfdr-dc "an offset is not a spur" -body {
    near [measure::sfdr [tones {{173 0.25 0} {519 2.5e-4 0}} 0.6]] 60.0 0.1
} -result 1

test sfdr-given "a given fundamental is kept even when another bin is larger" -body {
    near [measure::sfdr [tones {{173 1.0 0} {400 2.0 0}}] 173] -6.02 0.01
} -result 1

test sfdr-bin-range "a fundamental bin outside 1 to Nyquist is refused" -body {
    measure::sfdr [tones {{173 1.0 0}}] 4097
} -returnCodes error -match glob -result "measure: fundamental bin*"

test sfdr-length "a record that is not a power of two is refused" -body {
    measure::sfdr [lrange [tones {{173 1.0 0}}] 1 end]
} -returnCodes error -match glob -result "measure: a record of 8191 samples*"

test sfdr-empty "an empty record is refused" -body {
    measure::sfdr {}
} -returnCodes error -match glob -result "measure: a record of 0 samples*"

test sfdr-garbled "a record with a word in it is refused" -body {
    measure::sfdr [lreplace [tones {{173 1.0 0}}] 17 17 0.3V]
} -returnCodes error -result "measure: record sample '0.3V' is not a number"

test sfdr-nan "a record with a NaN or an infinity in it is refused" -body {
    list [catch {measure::sfdr [lreplace [tones {{173 1.0 0}}] 5 5 nan]}] \
        [catch {measure::sfdr [lreplace [tones {{173 1.0 0}}] 5 5 -Inf]}]
} -result {1 1}

cleanupTests
