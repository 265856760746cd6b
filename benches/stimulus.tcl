# Logic-level bench sources with real edges and source impedance

# One PWL source a bit with 50 ohm source impedance, edges of schedule::edge.
# events: {time value}; bit b of value drives node prefix<b>, or node prefix
# itself for a single unindexed bit.
proc bit_sources {events prefix width {indexed 1}} {
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set level 0
        set points [list "0 0"]
        foreach event $events {
            lassign $event t code
            set new [expr {($code >> $bit) & 1}]
            if {$new != $level} {
                set from [expr {$level ? "{vdd}" : "0"}]
                set to [expr {$new ? "{vdd}" : "0"}]
                lappend points [format "%.6gn %s" [expr {$t * 1e9}] $from]
                lappend points [format "%.6gn %s" [expr {($t + $schedule::edge) * 1e9}] $to]
                set level $new
            }
        }
        set node [expr {$indexed ? "$prefix$bit" : $prefix}]
        lappend lines "v$node ${node}_source 0 pwl("
        foreach point $points {
            lappend lines "+ $point"
        }
        lappend lines "+ )"
        lappend lines "r$node ${node}_source $node 50"
    }
    return [join $lines "\n"]
}

proc static_source {name level} {
    return "v$name $name 0 [expr {$level ? "{vdd}" : "0"}]"
}

# Calibration inputs idle, every trim at the nominal code, pedestals on
proc idle_calibration {} {
    set lines [list "* Calibration inputs idle, every trim at code $schedule::settle_trim, pedestals on"]
    for {set i 0} {$i < 15} {incr i} {
        lappend lines [static_source cal_sel$i 0]
        for {set b 0} {$b < 4} {incr b} {
            lappend lines [static_source trim[expr {4 * $i + $b}] [expr {($schedule::settle_trim >> $b) & 1}]]
        }
    }
    foreach name {cal_bin comp_en comp_az comp_fire} {
        lappend lines [static_source $name 0]
    }
    lappend lines [static_source ped_on 1]
    return [join $lines "\n"]
}

# PWL points of the clock's edges over count cycles from cycle first
proc clock_edges {first count} {
    set points {}
    for {set k $first} {$k < $first + $count} {incr k} {
        set begin [expr {[schedule::rise $k] - $schedule::edge / 2}]
        set end [expr {$begin + $schedule::period / 2}]
        lappend points "[at $begin] 0" "[at [expr {$begin + $schedule::edge}]] {vdd}" \
            "[at $end] {vdd}" "[at [expr {$end + $schedule::edge}]] 0"
    }
    return $points
}

# The bench clock: the early cycles, then still until cycle first, and from
# there on as pins.spice gives it. The pulse source sits in series under the
# early cycles because a stopped stretch must hold no breakpoints.
proc bench_clock {{first ""}} {
    set points [list "0 0" {*}[clock_edges 0 $schedule::early_cycles]]
    if {$first eq ""} {
        return "vclk clk_source 0 pwl([join $points { }])"
    }
    set begin [expr {[schedule::rise $first] - $schedule::edge / 2}]
    set high [expr {$schedule::period / 2 - $schedule::edge}]
    return [join [list \
        "vclk clk_source clk_late pwl([join $points { }])" \
        "vclk_late clk_late 0 pulse(0 {vdd} [at $begin] [at $schedule::edge] [at $schedule::edge] [at $high] [at $schedule::period])"] "\n"]
}

# A time in ngspice's nanosecond notation
proc at {t} {
    return [format %.6gn [expr {$t * 1e9}]]
}

# Control pulses as the logic drives them, 0.1 ns edges
proc pulses {name windows} {
    set points [list "0 0"]
    foreach window $windows {
        lassign $window begin end
        lappend points "[at $begin] 0" "[at [expr {$begin + 0.1e-9}]] {vdd}"
        lappend points "[at $end] {vdd}" "[at [expr {$end + 0.1e-9}]] 0"
    }
    return "v$name $name 0 pwl([join $points { }])"
}
