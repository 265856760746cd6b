# Timing of the bench stimuli, shared by the stimulus generator and the
# post-processing scripts

namespace eval schedule {
    # 100 MHz clock: rising edges cross 50% at 5.1 ns + n T, falling at 10.1 ns + n T
    variable period 10e-9
    variable edge 0.2e-9
    variable first_rise 5.1e-9

    # Pins change 4.9 ns before a rising edge, near the falling edge
    variable pin_lead 5.0e-9

    # Bench clock. Two cycles while en is low reset the logic and set the
    # drivers' latches. The clock then stays low through the bias start-up,
    # which ends by 300 ns at every corner (startup bench), because a running
    # clock costs the simulator about nine times the time points of a still
    # one. The whole and settle benches run it again from clock_first, some
    # 15 and 20 cycles before they read their first figure; the calibration
    # bench has its own restart (runs.tcl).
    variable early_cycles 2
    variable clock_first 30

    # whole bench
    variable en_time 20e-9
    variable precal_codes {0 1023 341 682 0 1023 512 511}
    variable precal_first 310e-9
    # precal_blocking is read from here on, after start-up (186 to 300 ns to
    # 0.1 LSB of one cell over the corners, startup bench)
    variable precal_window 450e-9
    variable start_time 600e-9
    variable codes {0 1023 511 512 255 768 63 64 959 960 341 682}
    variable code_cycles 4
    variable code_first 3050e-9
}

proc schedule::rise {n} {
    variable period
    variable first_rise
    return [expr {$first_rise + $n * $period}]
}

proc schedule::fall {n} {
    variable period
    return [expr {[schedule::rise $n] + $period / 2}]
}

# Index of the first rising edge at or after time t
proc schedule::next_rise {t} {
    variable period
    variable first_rise
    return [expr {int(ceil(($t - $first_rise) / $period - 1e-6))}]
}

# Code events of the whole bench as {time code}: toggling before calibration,
# then the code list held code_cycles cycles each from code_first on.
proc schedule::whole_codes {} {
    variable period
    variable precal_codes
    variable precal_first
    variable start_time
    variable codes
    variable code_cycles
    variable code_first

    set events {}
    set t $precal_first
    set i 0
    while {$t < $start_time - $period} {
        lappend events [list $t [lindex $precal_codes [expr {$i % [llength $precal_codes]}]]]
        set t [expr {$t + $period}]
        incr i
    }
    lappend events [list $t 0]

    set t $code_first
    foreach code $codes {
        lappend events [list $t $code]
        set t [expr {$t + $code_cycles * $period}]
    }
    return $events
}

# When a code applied at the pin at time t reaches the switches: sampled at the
# next rising edge, registered one cycle later, latched by the drivers half a
# cycle after that.
proc schedule::switch_time {t} {
    variable period
    return [expr {[schedule::rise [schedule::next_rise $t]] + 1.5 * $period}]
}

proc schedule::whole_stop {} {
    variable codes
    variable code_cycles
    variable code_first
    variable period
    return [expr {$code_first + ([llength $codes] * $code_cycles + 3) * $period}]
}

# settle bench: codes on the driver inputs, each held settle_cycles cycles
namespace eval schedule {
    variable settle_en 20e-9
    variable settle_first 50
    variable settle_codes {0 1023 0 511 512 511 512}
    variable settle_cycles 6
    variable settle_trim 7
    variable feedthrough_cycles 3

    # Time-step pacing: under 0.1 ns from half a cycle before settle_first,
    # and about 0.02 ns from the latching edge of each full-scale step and
    # carry over the span in which its settling is read
    variable pace_frequency 1.4e9
    variable fine_pace_frequency 7e9
    variable fullscale_pace_span 8e-9
    variable carry_pace_span 3e-9
}

# Settle events as {cycle code}: the data moves just after rising edge n and the
# drivers latch it at falling edge n.
proc schedule::settle_events {} {
    variable settle_first
    variable settle_codes
    variable settle_cycles
    set events {}
    set n $settle_first
    foreach code $settle_codes {
        lappend events [list $n $code]
        incr n $settle_cycles
    }
    return $events
}

proc schedule::settle_stop {} {
    variable settle_first
    variable settle_codes
    variable settle_cycles
    return [schedule::rise [expr {$settle_first + [llength $settle_codes] * $settle_cycles}]]
}

# The coherent test sine: 8192 samples at 100 MS/s in bin 173 (2.112 MHz),
# -0.5 dBFS, as codes; count limits it to the first samples
proc schedule::sine_codes {{count 8192}} {
    set amplitude [expr {0.5 * 1023 * pow(10, -0.5 / 20)}]
    set pi [expr {acos(-1)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set code [expr {round(511.5 + $amplitude * sin(2 * $pi * 173 * $n / 8192.0))}]
        lappend codes [expr {min(1023, max(0, $code))}]
    }
    return $codes
}

# stopped-clock run: the clock stops high, then low, each time in mid phase so
# the waveform stays continuous; the code changes once inside each stop
namespace eval schedule {
    variable stop_high {607e-9 2607e-9}
    variable stop_low {2802e-9 4802e-9}
    variable stop_codes {682 341 682}
    variable stop_changes {1600e-9 3800e-9}
    variable stop_end 5000e-9
}
