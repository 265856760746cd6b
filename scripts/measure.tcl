# Static and dynamic figures of the DAC from ngspice tables

namespace eval measure {
    namespace export *
}

# Table reading

# An ngspice wrdata file written with wr_singlescale and wr_vecnames: one
# header line of names, then rows of numbers. Lines starting with # are
# comments. Anything else is an error.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split [string trim $text] "\n"] {
        if {![string match "#*" [string trimleft $line]]} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 3} {
        error "measure: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line"
        }
    }
    set width [llength $names]
    foreach name $names {
        dict set table $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $row has [llength $fields] fields, expected $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "measure: $path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: table has no column $name"
    }
    return [dict get $table $name]
}

# Waveform access

# Linear interpolation of values at time t; times must rise.
proc measure::sample {times values t} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "measure: waveform needs matching times and values"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Mean over [t0, t1] by the trapezoid rule on a fine grid of the samples.
proc measure::window_mean {times values t0 t1} {
    if {$t1 <= $t0} {
        error "measure: empty window $t0 to $t1"
    }
    return [expr {[measure::area $times $values $t0 $t1 0.0 0] / ($t1 - $t0)}]
}

# Integral of (v - offset), or of |v - offset| when absolute is set, over [t0, t1].
proc measure::area {times values t0 t1 offset absolute} {
    set points [list [list $t0 [measure::sample $times $values $t0]]]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $t1 [measure::sample $times $values $t1]]

    set sum 0.0
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous ta va
        lassign $point tb vb
        set ya [expr {$va - $offset}]
        set yb [expr {$vb - $offset}]
        set dt [expr {$tb - $ta}]
        if {!$absolute || ($ya >= 0 && $yb >= 0) || ($ya <= 0 && $yb <= 0)} {
            set piece [expr {0.5 * ($ya + $yb) * $dt}]
            if {$absolute} {
                set piece [expr {abs($piece)}]
            }
        } else {
            # Sign change inside the step: split at the zero crossing
            set tz [expr {$dt * abs($ya) / (abs($ya) + abs($yb))}]
            set piece [expr {0.5 * abs($ya) * $tz + 0.5 * abs($yb) * ($dt - $tz)}]
        }
        set sum [expr {$sum + $piece}]
        set previous $point
    }
    return $sum
}

# Static figures

# Values at codes: a dict code -> output. The LSB is the end-point LSB.
proc measure::endpoint_lsb {levels} {
    foreach code {0 1023} {
        if {![dict exists $levels $code]} {
            error "measure: code $code is missing"
        }
    }
    set lsb [expr {([dict get $levels 1023] - [dict get $levels 0]) / 1023.0}]
    if {$lsb == 0} {
        error "measure: end points are equal"
    }
    return $lsb
}

# DNL at MSB transition k: the step from 64k-1 to 64k in LSB, minus one.
proc measure::dnl_msb {levels} {
    set lsb [measure::endpoint_lsb $levels]
    set result {}
    for {set k 1} {$k <= 15} {incr k} {
        set upper [expr {64 * $k}]
        set lower [expr {$upper - 1}]
        foreach code [list $lower $upper] {
            if {![dict exists $levels $code]} {
                error "measure: code $code is missing"
            }
        }
        set step [expr {[dict get $levels $upper] - [dict get $levels $lower]}]
        lappend result [expr {$step / $lsb - 1.0}]
    }
    return $result
}

# Deviation from the end-point line, in LSB, for every code given.
proc measure::convert_errors {levels} {
    set lsb [measure::endpoint_lsb $levels]
    set zero [dict get $levels 0]
    set result {}
    foreach code [lsort -integer [dict keys $levels]] {
        set ideal [expr {$zero + $code * $lsb}]
        dict set result $code [expr {([dict get $levels $code] - $ideal) / $lsb}]
    }
    return $result
}

# The entry of largest magnitude, with its sign.
proc measure::worst {numbers} {
    if {[llength $numbers] == 0} {
        error "measure: nothing to pick a worst from"
    }
    set worst [lindex $numbers 0]
    foreach value $numbers {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Largest magnitude of the difference of two lists taken entry by entry
proc measure::largest_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "measure: lists of [llength $first] and [llength $second] entries"
    }
    set largest 0.0
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "measure: '$a' or '$b' is not a number"
        }
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

proc measure::spread {numbers} {
    if {[llength $numbers] == 0} {
        error "measure: nothing to take a spread of"
    }
    set sorted [lsort -real $numbers]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Largest move between neighbouring samples at the given indices: index i
# compares sample i with sample i - 1, so the change lies between them
proc measure::largest_step {samples indices} {
    if {[llength $indices] == 0} {
        error "measure: no steps to look at"
    }
    set largest 0.0
    foreach i $indices {
        if {![string is integer -strict $i] || $i < 1 || $i >= [llength $samples]} {
            error "measure: no step at sample '$i' of [llength $samples]"
        }
        set before [lindex $samples [expr {$i - 1}]]
        set after [lindex $samples $i]
        if {![string is double -strict $before] || ![string is double -strict $after]} {
            error "measure: '$before' or '$after' is not a number"
        }
        set largest [expr {max($largest, abs(double($after) - $before))}]
    }
    return $largest
}

# Dynamic figures

# Time from t_start until the waveform stays within band of final, up to t_end.
# A waveform still outside the band at t_end has not settled, which is an error.
proc measure::settle_time {times values t_start t_end final band} {
    if {$band <= 0} {
        error "measure: settling band must be positive"
    }
    if {abs([measure::sample $times $values $t_end] - $final) > $band} {
        error "measure: not settled by $t_end"
    }
    set last_out $t_start
    set previous_t $t_start
    set previous_v [measure::sample $times $values $t_start]
    foreach t $times v $values {
        if {$t <= $t_start} {
            continue
        }
        if {$t > $t_end} {
            break
        }
        if {abs($v - $final) > $band} {
            set last_out $t
        } elseif {abs($previous_v - $final) > $band} {
            # Crossing into the band between samples
            set edge [expr {$previous_v > $final ? $final + $band : $final - $band}]
            set last_out [expr {$previous_t + ($t - $previous_t) * ($edge - $previous_v) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$last_out - $t_start}]
}

# Glitch impulse: area of |v - final| over the window.
proc measure::glitch_area {times values t0 t1 final} {
    return [measure::area $times $values $t0 $t1 $final 1]
}

# Trim figures

# Sense difference (reference minus cell) for each of the 16 trim codes of one
# cell. The ideal code is the one whose cell current is the largest that does
# not exceed the reference, so the smallest non-negative difference. A cell
# that exceeds the reference at every code has no ideal code.
proc measure::ideal_code {differences} {
    if {[llength $differences] != 16} {
        error "measure: expected 16 trim codes, got [llength $differences]"
    }
    set ideal ""
    set code 0
    foreach value $differences {
        if {$value >= 0 && ($ideal eq "" || $value < [lindex $differences $ideal])} {
            set ideal $code
        }
        incr code
    }
    if {$ideal eq ""} {
        error "measure: every trim code exceeds the reference"
    }
    return $ideal
}

# Distance of a searched code from the ideal one in steps of current, a step
# being the mean step of this trim DAC (0.5 LSB when it is right)
proc measure::search_error {differences searched} {
    set ideal [measure::ideal_code $differences]
    set step [expr {([lindex $differences 0] - [lindex $differences 15]) / 15.0}]
    if {$step <= 0} {
        error "measure: the trim DAC does not raise the cell current"
    }
    if {$searched < 0 || $searched > 15} {
        error "measure: searched code $searched is out of range"
    }
    return [expr {abs([lindex $differences $searched] - [lindex $differences $ideal]) / $step}]
}

# Steps of a trim DAC between successive codes, from 16 currents, in LSB
proc measure::trim_steps {currents lsb} {
    if {[llength $currents] != 16} {
        error "measure: expected 16 trim codes, got [llength $currents]"
    }
    if {$lsb <= 0} {
        error "measure: LSB must be positive"
    }
    set result {}
    for {set code 1} {$code < 16} {incr code} {
        lappend result [expr {([lindex $currents $code] - [lindex $currents [expr {$code - 1}]]) / $lsb}]
    }
    return $result
}

# Largest |v - final| over [t0, t1], end points interpolated.
proc measure::peak_deviation {times values t0 t1 final} {
    if {$t1 <= $t0} {
        error "measure: empty window $t0 to $t1"
    }
    set peak [expr {abs([measure::sample $times $values $t0] - $final)}]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1 && abs($v - $final) > $peak} {
            set peak [expr {abs($v - $final)}]
        }
    }
    return [expr {max($peak, abs([measure::sample $times $values $t1] - $final))}]
}

# Spectrum

# Single-sided amplitude of bins 0 to N/2 of a record of N samples, N a power
# of two, by an in-place radix-2 FFT with no window
proc measure::amplitudes {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "measure: a record of $count samples is not a power of two of 8 or more"
    }
    foreach value $samples {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "measure: record sample '$value' is not a number"
        }
    }

    # Bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($n >> $b) & 1)}]
        }
        lset real $reversed [expr {double([lindex $samples $n])}]
    }

    # Butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set top $k} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $real $bottom]
                set bi [lindex $imaginary $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imaginary $top]
                lset real $top [expr {$ar + $tr}]
                lset imaginary $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imaginary $bottom [expr {$ai - $ti}]
            }
        }
    }

    # DC and Nyquist appear once in the full spectrum, every other bin twice
    set half [expr {$count / 2}]
    set result {}
    for {set k 0} {$k <= $half} {incr k} {
        set magnitude [expr {hypot([lindex $real $k], [lindex $imaginary $k]) / $count}]
        if {$k != 0 && $k != $half} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        lappend result $magnitude
    }
    return $result
}

# SFDR in dB of a coherent record: the fundamental is the given bin, or the
# largest one above DC, and the spur the largest other bin up to Nyquist
proc measure::sfdr {samples {fundamental ""}} {
    set amplitudes [measure::amplitudes $samples]
    set last [expr {[llength $amplitudes] - 1}]
    if {$fundamental eq ""} {
        set fundamental 1
        for {set k 2} {$k <= $last} {incr k} {
            if {[lindex $amplitudes $k] > [lindex $amplitudes $fundamental]} {
                set fundamental $k
            }
        }
    } elseif {![string is integer -strict $fundamental] || $fundamental < 1 || $fundamental > $last} {
        error "measure: fundamental bin '$fundamental' is not between 1 and $last"
    }
    set spur 0.0
    for {set k 1} {$k <= $last} {incr k} {
        if {$k != $fundamental && [lindex $amplitudes $k] > $spur} {
            set spur [lindex $amplitudes $k]
        }
    }
    set carrier [lindex $amplitudes $fundamental]
    if {$carrier <= 0.0} {
        error "measure: the record has no fundamental"
    }
    if {$spur <= 0.0} {
        error "measure: the record has no spur to compare, which no real record lacks"
    }
    return [expr {20.0 * log10($carrier / $spur)}]
}

package provide measure 1.0
