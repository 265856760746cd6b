#!/usr/bin/env tclsh
# Residual input offset of the comparator at both ends of the sense common mode

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set vdd $env(SIGNOFF_VDD)

# One comparison is four cycles from E0: auto-zero in the first two, the latch
# fired in the fourth, the decision read just before the next E0. The 0.05 ns
# step of the run is also its step cap, which the decisions next to the trip
# point need.
set period 10e-9
set first 10e-9
set sense_resistance 8e3

# Each sense node carries 0.28 pF at ss without the comparator (its resistor's
# share, the cal-switch drains and the wire), from an AC run of those cells.
set sense_load 0.28p

# Sense differential of each comparison, in mV: a coarse approach, then steps
# of 0.05 mV through the middle
set coarse {-3 -2 -1 -0.6}
set steps $coarse
for {set i -8} {$i <= 8} {incr i} {
    lappend steps [expr {$i * 0.05}]
}
foreach value [lreverse $coarse] {
    lappend steps [expr {-$value}]
}

# Rising through the steps at 0.41 V, then falling at 0.65 V. Every fine step
# follows a comparison of 10 mV, which leaves the stages and the latch in the
# state of a large decision: high before the rising steps, low before the
# falling ones, so that any memory moves the two trip points apart.
set preset 10
set phases [list [list 0.41 $steps $preset] [list 0.65 [lreverse $steps] -$preset]]
set comparisons {}
foreach phase $phases {
    lassign $phase common values before
    foreach value $values {
        if {abs($value) < 0.5} {
            lappend comparisons [list $common [expr {$before * 1e-3}] 0]
        }
        lappend comparisons [list $common [expr {$value * 1e-3}] 1]
    }
}

set az {}
set fire {}
set common_points [list "0 [lindex $comparisons 0 0]"]
set differential_points {"0 0"}
set previous [lindex $comparisons 0]
set n 0
foreach comparison $comparisons {
    set begin [expr {$first + 4 * $n * $period}]
    lappend az [list $begin [expr {$begin + 2 * $period}]]
    lappend fire [list [expr {$begin + 3 * $period}] [expr {$begin + 4 * $period}]]
    set moved [expr {$begin + 1e-9}]
    lappend common_points "[at $moved] [lindex $previous 0]" "[at [expr {$moved + 0.2e-9}]] [lindex $comparison 0]"
    lappend differential_points "[at $moved] [lindex $previous 1]" "[at [expr {$moved + 0.2e-9}]] [lindex $comparison 1]"
    set previous $comparison
    incr n
}
set stop [expr {$first + 4 * $n * $period + 1e-9}]
set stop_en [expr {$stop - 0.5e-9}]

set body [join [list \
    "vsupply vdd 0 {vdd}" \
    "vground vss 0 0" \
    "ven en 0 pwl(0 0 [at $first] 0 [at [expr {$first + 0.1e-9}]] {vdd})" \
    [pulses az $az] \
    [pulses fire $fire] \
    "" \
    "* Sense nodes: each an 8 kohm source with the rest of its load" \
    "vcommon common 0 pwl([join $common_points { }])" \
    "vdifference difference 0 pwl([join $differential_points { }])" \
    "bdrive_b drive_b 0 v = v(common) + v(difference) / 2" \
    "bdrive_a drive_a 0 v = v(common) - v(difference) / 2" \
    "rsource_a drive_a cal_a $sense_resistance" \
    "rsource_b drive_b cal_b $sense_resistance" \
    "cload_a cal_a 0 $sense_load" \
    "cload_b cal_b 0 $sense_load" \
    "" \
    "xpreamp vdd vss en az cal_b cal_a latch_p latch_n comp_preamp" \
    "xlatch vdd vss en fire latch_p latch_n comp_out comp_latch" \
    "" \
    ".control" \
    "set num_threads=1" \
    "save v(cal_a) v(cal_b) v(latch_p) v(latch_n) v(comp_out)" \
    "tran 0.05n [at $stop]" \
    "let sense = v(cal_b) - v(cal_a)" \
    "let latch = v(latch_p) - v(latch_n)" \
    "let out = v(comp_out)" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata comparator.txt sense latch out" \
    ".endc"] "\n"]

set deck [runs::write_deck comparator "Kadwell comparator offset" {} $body]
set table [runs::ngspice $deck comparator.txt]
set times [measure::column $table time]
set sense [measure::column $table sense]
set latch [measure::column $table latch]
set out [measure::column $table out]

# Sense differential just before each fire edge, and the decision held just
# before the next comparison
set results {}
set n 0
foreach comparison $comparisons {
    set begin [expr {$first + 4 * $n * $period}]
    set fired [expr {$begin + 3 * $period - 0.1e-9}]
    set held [expr {$begin + 4 * $period - 0.5e-9}]
    set level [measure::sample $times $out $held]
    if {$level > 0.9 * $vdd} {
        set decision 1
    } elseif {$level < 0.1 * $vdd} {
        set decision 0
    } else {
        puts stderr "comparator: comparison $n holds comp_out at $level V"
        exit 1
    }
    if {[lindex $comparison 2]} {
        lappend results [list [lindex $comparison 0] \
            [measure::sample $times $sense $fired] [measure::sample $times $latch $fired] $decision]
    }
    incr n
}

# Trip point of each phase: midway between the highest input that gave 0 and
# the lowest that gave 1. A phase whose decisions are not in order or never
# change has no trip point and fails the bench.
set worst 0
foreach phase $phases {
    set common [lindex $phase 0]
    set low ""
    set high ""
    set gain_points {}
    foreach result $results {
        lassign $result level input gained decision
        if {$level != $common} {
            continue
        }
        if {$decision == 0 && ($low eq "" || $input > $low)} {
            set low $input
        }
        if {$decision == 1 && ($high eq "" || $input < $high)} {
            set high $input
        }
        if {abs($input) > 1.9e-3 && abs($input) < 2.1e-3} {
            lappend gain_points $input $gained
        }
    }
    if {$low eq "" || $high eq "" || $low > $high} {
        puts stderr "comparator: no clean trip point at $common V (highest 0 at $low, lowest 1 at $high)"
        exit 1
    }
    set trip [expr {($low + $high) / 2}]
    set name [expr {$common < 0.5 ? "low" : "high"}]
    puts "comp_trip_${name}_mv = [format %.4f [expr {$trip * 1e3}]]"
    if {[llength $gain_points] == 4} {
        lassign $gain_points input_1 gained_1 input_2 gained_2
        puts "comp_gain_$name = [format %.2f [expr {($gained_2 - $gained_1) / ($input_2 - $input_1)}]]"
    }
    set worst [expr {max($worst, abs($trip) + ($high - $low) / 2)}]
}
puts "comp_offset_mv = [format %.4f [expr {$worst * 1e3}]]"
