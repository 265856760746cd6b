# Cell parameters of the model from the calibration bench's own DC points,
# and the model's levels for given trim codes

namespace eval cells {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Resistance of one node from its voltage and its resistor's current
proc cells::resistance {volts amps what} {
    if {$amps <= 0} {
        error "cells: no current in the $what resistor"
    }
    return [expr {$volts / $amps}]
}

proc cells::at {column index} {
    variable level
    return [lindex [dict get $level $column] $index]
}

# Places holds the segment of each reading: {0 0} (trim 0), cal and binary by
# cell, outn by trim state ({code pedestal}), full (code 1023) and empty
# (code 0)
proc cells::write_parameters {path table segments places} {
    variable level
    set level {}
    set columns {iload_p iload_n isense_a isense_b vout_p vout_n vcal_a vcal_b}
    for {set cell 0} {$cell < 15} {incr cell} {
        lappend columns icell$cell
    }
    foreach column $columns {
        dict set level $column [runs::segment_levels $table $column $segments 0]
    }

    set lines [list "# Cell parameters measured by the calibration bench's DC points" \
        "# The points are read settled, so the four capacitances below do not enter them" \
        "# and stay at their nominal values, and the comparator is not used."]
    set base {}
    set rout {}
    for {set cell 0} {$cell < 15} {incr cell} {
        set point [dict get $places {0 0} $cell]
        set low_v [cells::at vout_p $point]
        set low_i [cells::at iload_p $point]
        set point [dict get $places cal $cell]
        set high_v [cells::at vcal_a $point]
        set high_i [cells::at isense_a $point]
        lappend lines [format "unary_iv %d %.6e %.6e" $cell $low_v $low_i]
        lappend lines [format "unary_iv %d %.6e %.6e" $cell $high_v $high_i]
        lappend base [format %.3f [expr {$low_i * 1e6}]]
        if {$low_i > $high_i} {
            lappend rout [format %.0f [expr {($high_v - $low_v) / ($low_i - $high_i) * 1e-6}]]
        } else {
            lappend rout inf
        }
        set zero_i [cells::at icell$cell [dict get $places outn {0 0}]]
        for {set bit 0} {$bit < 4} {incr bit} {
            set step [expr {[cells::at icell$cell [dict get $places outn [list [expr {1 << $bit}] 0]]] - $zero_i}]
            lappend lines [format "unary_step %d %d %.6e" $cell $bit $step]
        }
        set step [expr {[cells::at icell$cell [dict get $places outn {0 1}]] - $zero_i}]
        lappend lines [format "unary_pedestal %d %.6e" $cell $step]
    }
    for {set cell 0} {$cell < 6} {incr cell} {
        set point [dict get $places binary $cell]
        lappend lines [format "binary_iv %d %.6e %.6e" $cell [cells::at vout_p $point] [cells::at iload_p $point]]
    }

    # Only the reference LSB is on cal_b while the binary cells are read
    set point [dict get $places binary 0]
    lappend lines [format "reference %.6e" [cells::at isense_b $point]]
    lappend lines [format "sense_b %.6e" [cells::resistance [cells::at vcal_b $point] [cells::at isense_b $point] sense]]
    set point [dict get $places cal 0]
    lappend lines [format "sense_a %.6e" [cells::resistance [cells::at vcal_a $point] [cells::at isense_a $point] sense]]
    set point [dict get $places full]
    lappend lines [format "load_p %.6e" [cells::resistance [cells::at vout_p $point] [cells::at iload_p $point] load]]
    set point [dict get $places empty]
    lappend lines [format "load_n %.6e" [cells::resistance [cells::at vout_n $point] [cells::at iload_n $point] load]]
    lappend lines "cap_p 1e-12" "cap_n 1e-12" "sense_cap_a 0.35e-12" "sense_cap_b 0.35e-12"
    lappend lines "comp_offset 0" "comp_noise 0"

    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    puts "# unary cell currents at trim 0 on outp (uA) [join $base { }]"
    puts "# unary cell output resistance, outp against cal_a (Mohm) [join $rout { }]"
}

# The model's settled differential output for each code, with the given trim
# word and the pedestals on
proc cells::model_levels {parameters trims codes} {
    variable root
    set folder [file dirname $parameters]
    set list [file join $folder model_codes.txt]
    set handle [open $list w]
    puts $handle [join $codes "\n"]
    close $handle

    set image [file join $folder model_points]
    set sources [list [file join $root model kadwell_model.sv] [file join $root tb kadwell_model_points_tb.sv]]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "cells: the model did not compile: $message"
    }
    if {[catch {exec vvp -n $image +model_params=$parameters +trims=[format %015llx $trims] +codes=$list 2>@1} output]} {
        error "cells: the model run failed: $output"
    }
    set handle [open [file join $folder model_points.log] w]
    puts $handle $output
    close $handle

    set levels [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^level (\d+) (\S+)$} $line -> code value]} {
            if {![string is double -strict $value]} {
                error "cells: model level '$value' for code $code is not a number"
            }
            dict set levels $code $value
        }
    }
    if {[dict size $levels] != [llength [lsort -unique $codes]]} {
        error "cells: the model gave [dict size $levels] levels for [llength $codes] codes"
    }
    return $levels
}
