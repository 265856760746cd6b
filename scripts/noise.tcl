# Noise figures from ngspice .ac and .noise tables

namespace eval noise {
    namespace export *
}

proc noise::check_spectrum {frequencies values} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $values]} {
        error "noise: spectrum needs matching frequencies and values"
    }
    set previous ""
    foreach f $frequencies {
        if {$previous ne "" && $f <= $previous} {
            error "noise: frequencies must rise"
        }
        set previous $f
    }
}

# Density at f by linear interpolation between the two nearest points
proc noise::density_at {frequencies densities f} {
    noise::check_spectrum $frequencies $densities
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        error "noise: $f Hz lies outside the spectrum"
    }
    set i 0
    while {[lindex $frequencies [expr {$i + 1}]] < $f} {
        incr i
    }
    set f0 [lindex $frequencies $i]
    set f1 [lindex $frequencies [expr {$i + 1}]]
    set d0 [lindex $densities $i]
    set d1 [lindex $densities [expr {$i + 1}]]
    return [expr {$d0 + ($d1 - $d0) * ($f - $f0) / ($f1 - $f0)}]
}

# RMS over [f_low, f_high] of a density in units per root hertz: the
# trapezoid rule on the power density
proc noise::integrate {frequencies densities f_low f_high} {
    if {$f_high <= $f_low} {
        error "noise: empty band $f_low to $f_high Hz"
    }
    set points [list [list $f_low [noise::density_at $frequencies $densities $f_low]]]
    foreach f $frequencies d $densities {
        if {$f > $f_low && $f < $f_high} {
            lappend points [list $f $d]
        }
    }
    lappend points [list $f_high [noise::density_at $frequencies $densities $f_high]]

    set power 0.0
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous fa da
        lassign $point fb db
        set power [expr {$power + 0.5 * ($da * $da + $db * $db) * ($fb - $fa)}]
        set previous $point
    }
    return [expr {sqrt($power)}]
}

# Upper -3 dB frequency of a magnitude response: the first point above the
# peak where it falls to peak / sqrt(2), interpolated in log frequency
proc noise::corner {frequencies magnitudes} {
    noise::check_spectrum $frequencies $magnitudes
    set peak 0.0
    set top 0
    set i 0
    foreach m $magnitudes {
        if {$m > $peak} {
            set peak $m
            set top $i
        }
        incr i
    }
    if {$peak <= 0} {
        error "noise: the response is zero"
    }
    set level [expr {$peak / sqrt(2)}]
    for {set i $top} {$i < [llength $magnitudes] - 1} {incr i} {
        set m0 [lindex $magnitudes $i]
        set m1 [lindex $magnitudes [expr {$i + 1}]]
        if {$m0 >= $level && $m1 < $level} {
            set x0 [expr {log([lindex $frequencies $i])}]
            set x1 [expr {log([lindex $frequencies [expr {$i + 1}]])}]
            return [expr {exp($x0 + ($x1 - $x0) * ($m0 - $level) / ($m0 - $m1))}]
        }
    }
    error "noise: the response never falls 3 dB below its peak"
}

proc noise::peak {magnitudes} {
    if {[llength $magnitudes] == 0} {
        error "noise: empty response"
    }
    return [lindex [lsort -real $magnitudes] end]
}

# Values that ngspice's print writes at an operating point, one "name = value"
# a line; anything else is an error
proc noise::read_values {path} {
    if {![file readable $path]} {
        error "noise: no values $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "noise: $path: unreadable line '$line'"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "noise: $path holds no values"
    }
    return $values
}

proc noise::value {values name} {
    if {![dict exists $values $name]} {
        error "noise: no value $name"
    }
    return [dict get $values $name]
}
