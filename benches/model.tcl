#!/usr/bin/env tclsh
# Block runs at the corner and seed of the run give the real-number model its
# parameters; the model then runs with the logic for cal_cycles and sfdr

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set vdd $env(SIGNOFF_VDD)
set folder [runs::dir]
set period $schedule::period
set lsb [expr {62.5e-6 / 64}]

proc microamps {amps} {
    return [format %.4f [expr {$amps * 1e6}]]
}

# The bench pins with a clock that runs only in bursts. en is high from the
# operating point on, so the runs start near the settled bias and skip the
# start-up. Between bursts the drivers hold their switches statically, so the
# currents read there are DC values free of clock feedthrough. A clocked
# cycle costs about nine times the time points of a stopped one, so the first
# burst is the single cycle that latches the static data. The pedestal burst
# keeps its three cycles because the pedestal is read while the bias still
# relaxes from them, and a single cycle moves it by about 3%.
proc pins {bursts} {
    global period
    set points {"0 0"}
    foreach burst $bursts {
        lassign $burst begin cycles
        for {set n 0} {$n < $cycles} {incr n} {
            set rise [expr {$begin + $n * $period}]
            set fall [expr {$rise + $period / 2}]
            lappend points "[at $rise] 0" "[at [expr {$rise + 0.2e-9}]] {vdd}"
            lappend points "[at $fall] {vdd}" "[at [expr {$fall + 0.2e-9}]] 0"
        }
    }
    return [runs::pins "vclk clk_source 0 pwl([join $points { }])" "ven en_source 0 {vdd}"]
}

# Levels held from given times: events {time value}, 0.2 ns ramps
proc level_source {name node events} {
    set points {}
    set level [lindex $events 0 1]
    lappend points "0 $level"
    foreach event [lrange $events 1 end] {
        lassign $event t value
        lappend points "[at $t] $level" "[at [expr {$t + 0.2e-9}]] $value"
        set level $value
    }
    return "$name $node 0 pwl([join $points { }])"
}

# Cells against their output voltage

# The output is swept up and back down, then the trims step at the
# calibration node voltage (each bit alone in every cell, then the pedestal).
# Each point is read as the mean over its last 10 ns.
#
# The bias still creeps by up to 0.3% over the run after the first clock
# burst has set every switch, and switching all 15 trim DACs at once kicks
# vbp, which relaxes over tens of nanoseconds. Both move every source alike,
# so each reading is scaled by the reference cell, whose drain stays at the
# calibration level, to its mean over the sweep.
set calibration_level 0.5
set sweep {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.65}
set sweep_hold 30e-9
set trim_hold 100e-9
set first 150e-9
set points {}
set t $first
foreach volts [concat $sweep [lreverse [lrange $sweep 0 end-1]]] {
    lappend points [dict create begin $t end [expr {$t + $sweep_hold}] volts $volts code 0 ped 0]
    set t [expr {$t + $sweep_hold}]
}
set sweep_points [llength $points]
foreach code {0 1 2 4 8} {
    lappend points [dict create begin $t end [expr {$t + $trim_hold}] volts $calibration_level code $code ped 0]
    set t [expr {$t + $trim_hold}]
}
set pedestal_time $t
lappend points [dict create begin $t end [expr {$t + $trim_hold}] volts $calibration_level code 0 ped 1]
set stop [expr {$t + $trim_hold + 1e-9}]

proc point_events {points key} {
    set events [list [list 0 [dict get [lindex $points 0] $key]]]
    foreach point $points {
        lappend events [list [dict get $point begin] [dict get $point $key]]
    }
    return $events
}

proc windows {points} {
    return [lmap point $points {list [expr {[dict get $point end] - 10e-9}] [dict get $point end]}]
}

set unary_cells {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}
set trim_events {}
foreach event [point_events $points code] {
    lassign $event t code
    lappend trim_events [list $t [runs::every_cell $code]]
}

# Every cell steers to its outp switch, whose drain a bench source holds at
# the swept voltage; the outn and cal switches sit at their usual levels. The
# loads and the sense resistors get their own instances, fed by current
# sources. The pedestal latch gets a clock burst after ped_on moves.
set load_low 0.25e-3
set load_high 1e-3
set sense_current [expr {64 * $lsb}]
set sweep_end [dict get [lindex $points [expr {$sweep_points - 1}]] end]
set lines [list \
    [pins [list {5.1e-9 1} [list [expr {$pedestal_time + 5e-9}] 3]]] \
    [bit_sources $trim_events trim 60] \
    [bit_sources [point_events $points ped] ped_on 1 0] \
    [level_source vsweep sweep [point_events $points volts]] \
    [static_source on 1] \
    "vrest_n rest_n 0 0.3" \
    "vrest_cal rest_cal 0 $calibration_level" \
    "" \
    "xbias vdd vss en iref vbp vbp vbc bias_gen" \
    "xrail vdd vss iref en vsw rail_drive rail_drive switch_rail" \
    "xclock vdd vss clk ck clk_buf" \
    "xunits vdd vbp vbc [join [lmap i $unary_cells {string cat s$i}]] [join [lmap i $unary_cells {string cat d$i}]] unit_array" \
    "xbinary vdd vbp vbc b0 b1 b2 b3 b4 b5 ref binary_array" \
    "vref ref rest_cal 0" \
    "xpedestal vdd vss vss ck ped_on vss pedb pedestal_off pedestal_cal latch_driver"]
foreach i $unary_cells {
    set bits [lmap b {0 1 2 3} {string cat trim [expr {4 * $i + $b}]}]
    lappend lines \
        "xtrim$i vdd vss vbp [join $bits { }] pedb s$i trim_dac" \
        "xdriver$i vdd vss vsw ck on vss gp$i gn$i gc$i latch_driver" \
        "xsteer$i vdd d$i gp$i gn$i gc$i unary$i rest_n rest_cal steer" \
        "vunary$i unary$i sweep 0"
}
for {set j 0} {$j < 6} {incr j} {
    lappend lines \
        "xdriver_bin$j vdd vss vsw ck on vss gpb$j gnb$j gcb$j latch_driver" \
        "xsteer_bin$j vdd b$j gpb$j gnb$j gcb$j binary$j rest_n rest_cal steer" \
        "vbinary$j binary$j sweep 0"
}
set load_events [list [list 0 $load_high] [list $sweep_end $load_low]]
lappend lines \
    "xload_p load_p vss out_load" \
    "xload_n load_n vss out_load" \
    "xsense sense_a sense_b vss sense_pair" \
    [string map {"vload_p load_p 0 pwl" "iload_p 0 load_p pwl"} [level_source vload_p load_p $load_events]] \
    [string map {"vload_n load_n 0 pwl" "iload_n 0 load_n pwl"} [level_source vload_n load_n $load_events]] \
    "isense_a 0 sense_a $sense_current" \
    "isense_b 0 sense_b $sense_current"

set saves {}
set lets {}
set columns {}
foreach i $unary_cells {
    lappend saves "i(vunary$i)"
    lappend lets "let unary$i = i(vunary$i)"
    lappend columns unary$i
}
for {set j 0} {$j < 6} {incr j} {
    lappend saves "i(vbinary$j)"
    lappend lets "let binary$j = i(vbinary$j)"
    lappend columns binary$j
}
lappend saves "i(vref)" v(load_p) v(load_n) v(sense_a) v(sense_b) v(sweep)
lappend lets "let reference = i(vref)" "let volts_p = v(load_p)" "let volts_n = v(load_n)" \
    "let volts_a = v(sense_a)" "let volts_b = v(sense_b)" "let volts = v(sweep)"
lappend columns reference volts_p volts_n volts_a volts_b volts

lappend lines \
    ".control" \
    "set num_threads=1" \
    "save [join $saves { }]" \
    "tran 0.5n [at $stop] 0 2n" \
    {*}$lets \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata cells.txt [join $columns { }]" \
    ".endc"
set deck [runs::write_deck cells "Kadwell model bench, cells against output voltage" {} [join $lines "\n"]]
set table [runs::ngspice $deck cells.txt]
set times [measure::column $table time]

proc level {column window} {
    global table times
    lassign $window t0 t1
    return [measure::window_mean $times [measure::column $table $column] $t0 $t1]
}

proc bias_scale {window} {
    global reference
    return [expr {[level reference $window] / $reference}]
}

# A cell current with the bias drift taken out
proc current {column window} {
    return [expr {[level $column $window] / [bias_scale $window]}]
}

set sweep_windows [windows [lrange $points 0 [expr {$sweep_points - 1}]]]
set trim_windows [windows [lrange $points $sweep_points end]]
set count [llength $sweep]
set reference [level reference [list [lindex $sweep_windows 0 0] [lindex $sweep_windows end 1]]]
set scales [lmap window [concat $sweep_windows $trim_windows] {bias_scale $window}]
puts "# bias drift by the reference cell: [format %.4f [expr {100 * ([measure::spread $scales])}]] %\
    over the run, which the cell currents are scaled by"

# Each sweep voltage is read twice, going up and coming down
proc sweep_currents {column} {
    global sweep_windows count
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set up [current $column [lindex $sweep_windows $k]]
        set down [current $column [lindex $sweep_windows end-$k]]
        lappend result [expr {($up + $down) / 2}]
    }
    return $result
}

# Output resistance between successive sweep points
proc resistances {currents} {
    global sweep
    set result {}
    for {set k 1} {$k < [llength $sweep]} {incr k} {
        set dv [expr {[lindex $sweep $k] - [lindex $sweep [expr {$k - 1}]]}]
        set di [expr {[lindex $currents [expr {$k - 1}]] - [lindex $currents $k]}]
        lappend result [expr {$di > 0 ? $dv / $di : "inf"}]
    }
    return $result
}

set parameters [list "# Kadwell model parameters, written by benches/model.tcl" \
    "# corner $env(SIGNOFF_CORNER), seed $env(SIGNOFF_SEED), $vdd V, $env(SIGNOFF_TEMP) C"]
set rout_min inf
for {set i 0} {$i < 15} {incr i} {
    set currents [sweep_currents unary$i]
    foreach volts $sweep current $currents {
        if {$current <= 0} {
            error "model: unary cell $i gives no current at $volts V"
        }
        lappend parameters "unary_iv $i $volts $current"
    }
    set base [current unary$i [lindex $trim_windows 0]]
    set steps {}
    foreach b {0 1 2 3} {
        set step [expr {[current unary$i [lindex $trim_windows [expr {$b + 1}]]] - $base}]
        lappend steps $step
        lappend parameters "unary_step $i $b $step"
    }
    set pedestal [expr {[current unary$i [lindex $trim_windows 5]] - $base}]
    lappend parameters "unary_pedestal $i $pedestal"

    set routs [resistances $currents]
    foreach rout $routs {
        if {$rout < $rout_min} {
            set rout_min $rout
        }
    }
    puts "# unary $i: [microamps [lindex $currents 0]] uA at 0 V,\
        steps [join [lmap step $steps {format %.3f [expr {$step / $lsb}]}] { }] LSB,\
        pedestal [format %.3f [expr {$pedestal / $lsb}]] LSB,\
        Rout [join [lmap rout $routs {format %.3g [expr {$rout / 1e6}]}] { }] Mohm"
}
for {set j 0} {$j < 6} {incr j} {
    set currents [sweep_currents binary$j]
    foreach volts $sweep current $currents {
        if {$current <= 0} {
            error "model: binary cell $j gives no current at $volts V"
        }
        lappend parameters "binary_iv $j $volts $current"
    }
    puts "# binary $j: [format %.4f [expr {[lindex $currents 0] / $lsb}]] LSB at 0 V,\
        Rout [join [lmap rout [resistances $currents] {format %.3g [expr {$rout / 1e6}]}] { }] Mohm"
}
lappend parameters "reference $reference"
puts "# reference: [microamps $reference] uA at $calibration_level V"
puts "rout_min_mohm = [format %.4g [expr {$rout_min / 1e6}]]"

# Resistors, the loads at a quarter of full scale and at full scale
foreach side {p n} {
    set low [expr {[level volts_$side [lindex $trim_windows 0]] / $load_low}]
    set load($side) [expr {[level volts_$side [lindex $sweep_windows 0]] / $load_high}]
    puts "# load_$side: [format %.2f $load($side)] ohm at 1 mA, [format %.2f $low] ohm at 0.25 mA"
    lappend parameters "load_$side $load($side)"
}
foreach side {a b} {
    set sense($side) [expr {[level volts_$side [lindex $sweep_windows 0]] / $sense_current}]
    puts "# sense_$side: [format %.1f $sense($side)] ohm"
    lappend parameters "sense_$side $sense($side)"
}

# Output and sense nodes

# The core's own wiring at the top level, so that bench sources reach the
# sense nodes: cell 0 on cal_a at trial code 8, the binary cells and the
# reference on cal_b, cells 1 to 7 on outp and 8 to 14 on outn, the
# comparator amplifying, as in a comparison of the search. The steps need no
# step cap of their own: with the 2 ns cap of the other runs the capacitances
# come within 0.05% of those of a 0.2 ns cap, which cost five points a
# nanosecond over the whole run.
proc core_body {} {
    set handle [open [file join $runs::root spice kadwell_analog.spice] r]
    set text [read $handle]
    close $handle
    set body {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[string match ".subckt kadwell_analog *" $line]} {
            set inside 1
            continue
        }
        if {[string match ".ends*" $line]} {
            set inside 0
        }
        if {$inside && ![string match "+*" $line]} {
            lappend body $line
        }
    }
    if {[llength $body] < 50} {
        error "model: no kadwell_analog body in spice/kadwell_analog.spice"
    }
    return [join $body "\n"]
}

set steps_at [dict create outp 60e-9 outn 80e-9 cal_a 100e-9 cal_b 140e-9]
set step_ends [dict create outp 80e-9 outn 100e-9 cal_a 140e-9 cal_b 180e-9]
set step_sizes [dict create outp 50e-6 outn 50e-6 cal_a 6.25e-6 cal_b 6.25e-6]
set lines [list [pins {{5.1e-9 1}}]]
for {set i 0} {$i < 15} {incr i} {
    lappend lines [static_source d_unary$i [expr {$i >= 1 && $i <= 7}]]
    lappend lines [static_source cal_sel$i [expr {$i == 0}]]
    foreach b {0 1 2 3} {
        lappend lines [static_source trim[expr {4 * $i + $b}] [expr {$b == 3}]]
    }
}
for {set j 0} {$j < 6} {incr j} {
    lappend lines [static_source d_bin$j 0]
}
lappend lines [static_source cal_bin 1] [static_source ped_on 0] [static_source comp_en 1] \
    [static_source comp_az 0] [static_source comp_fire 0]
dict for {node t} $steps_at {
    set size [dict get $step_sizes $node]
    lappend lines "istep_$node 0 $node pwl(0 0 [at $t] 0 [at [expr {$t + 10e-12}]] $size)"
}
lappend lines \
    [core_body] \
    "xnext_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1" \
    "xnext_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1" \
    ".control" \
    "set num_threads=1" \
    "save v(outp) v(outn) v(cal_a) v(cal_b)" \
    [runs::tran [expr {[dict get $step_ends cal_b] + 1e-9}]] \
    "let volts_p = v(outp)" \
    "let volts_n = v(outn)" \
    "let volts_a = v(cal_a)" \
    "let volts_b = v(cal_b)" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata nodes.txt volts_p volts_n volts_a volts_b" \
    ".endc"
set deck [runs::write_deck nodes "Kadwell model bench, output and sense node steps" {} [join $lines "\n"]]
set nodes [runs::ngspice $deck nodes.txt]
set node_times [measure::column $nodes time]

# A current step into a node with one pole: the step over the current is the
# resistance there, and the area between the final value and the response
# over the step is the time constant
set node_names {outp {volts_p load_p cap_p} outn {volts_n load_n cap_n} cal_a {volts_a sense_a sense_cap_a} cal_b {volts_b sense_b sense_cap_b}}
dict for {node names} $node_names {
    lassign $names column resistance_key cap_key
    set values [measure::column $nodes $column]
    set t0 [dict get $steps_at $node]
    set t1 [dict get $step_ends $node]
    set before [measure::window_mean $node_times $values [expr {$t0 - 3e-9}] $t0]
    set after [measure::window_mean $node_times $values [expr {$t1 - 3e-9}] $t1]
    set moved [expr {$after - $before}]
    if {$moved <= 0} {
        error "model: $node did not rise with its current step"
    }
    set resistance [expr {$moved / [dict get $step_sizes $node]}]
    set tau [expr {-[measure::area $node_times $values $t0 $t1 $after 0] / $moved}]
    set capacitance [expr {$tau / $resistance}]
    puts "# $node: [format %.4f $before] V, [format %.1f $resistance] ohm with the cells,\
        tau [format %.3f [expr {$tau * 1e9}]] ns, [format %.1f [expr {$capacitance * 1e15}]] fF"
    lappend parameters "$cap_key $capacitance"
}

# Comparator residual offset

# Comparisons of four cycles as in the comparator bench, at the calibration
# common mode only: a coarse approach, then steps of 0.1 mV through the
# middle, each after a comparison of 10 mV that leaves a high decision. The
# 0.05 ns step of the run is also its step cap, and the decisions next to the
# trip point need it: a 0.1 ns cap flipped the decision at -0.1 mV at tt.
set fine {}
for {set k -8} {$k <= 8} {incr k} {
    lappend fine [expr {$k * 0.1e-3}]
}
set comparisons {}
foreach value {-3e-3 -1.5e-3} {
    lappend comparisons [list $value 1]
}
foreach value $fine {
    lappend comparisons [list 10e-3 0] [list $value 1]
}
foreach value {1.5e-3 3e-3} {
    lappend comparisons [list $value 1]
}

set comparison_first 10e-9
set az {}
set fire {}
set differential_points {"0 0"}
set previous 0
set n 0
foreach comparison $comparisons {
    set begin [expr {$comparison_first + 4 * $n * $period}]
    lappend az [list $begin [expr {$begin + 2 * $period}]]
    lappend fire [list [expr {$begin + 3 * $period}] [expr {$begin + 4 * $period}]]
    set moved [expr {$begin + 1e-9}]
    lappend differential_points "[at $moved] $previous" "[at [expr {$moved + 0.2e-9}]] [lindex $comparison 0]"
    set previous [lindex $comparison 0]
    incr n
}
set comparison_stop [expr {$comparison_first + 4 * $n * $period + 1e-9}]

set lines [list \
    "vsupply vdd 0 {vdd}" \
    "vground vss 0 0" \
    "ven en 0 pwl(0 0 [at $comparison_first] 0 [at [expr {$comparison_first + 0.1e-9}]] {vdd})" \
    [pulses az $az] \
    [pulses fire $fire] \
    "vdifference difference 0 pwl([join $differential_points { }])" \
    "bdrive_b drive_b 0 v = $calibration_level + v(difference) / 2" \
    "bdrive_a drive_a 0 v = $calibration_level - v(difference) / 2" \
    "rsource_a drive_a cal_a 8e3" \
    "rsource_b drive_b cal_b 8e3" \
    "cload_a cal_a 0 0.28p" \
    "cload_b cal_b 0 0.28p" \
    "xpreamp vdd vss en az cal_b cal_a latch_p latch_n comp_preamp" \
    "xlatch vdd vss en fire latch_p latch_n comp_out comp_latch" \
    ".control" \
    "set num_threads=1" \
    "save v(cal_a) v(cal_b) v(comp_out)" \
    "tran 0.05n [at $comparison_stop]" \
    "let sense = v(cal_b) - v(cal_a)" \
    "let out = v(comp_out)" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata offset.txt sense out" \
    ".endc"]
set deck [runs::write_deck offset "Kadwell model bench, comparator residual offset" {} [join $lines "\n"]]
set offset_table [runs::ngspice $deck offset.txt]
set offset_times [measure::column $offset_table time]

# Trip point: midway between the highest input that gave 0 and the lowest
# that gave 1; comp_out is high when v(cal_b) - v(cal_a) lies above it
set low ""
set high ""
set n 0
foreach comparison $comparisons {
    set begin [expr {$comparison_first + 4 * $n * $period}]
    incr n
    set level [measure::sample $offset_times [measure::column $offset_table out] [expr {$begin + 4 * $period - 0.5e-9}]]
    if {$level > 0.9 * $vdd} {
        set decision 1
    } elseif {$level < 0.1 * $vdd} {
        set decision 0
    } else {
        error "model: comparison $n holds comp_out at $level V"
    }
    lassign $comparison input judged
    if {!$judged} {
        continue
    }
    if {$decision == 0 && ($low eq "" || $input > $low)} {
        set low $input
    }
    if {$decision == 1 && ($high eq "" || $input < $high)} {
        set high $input
    }
}
if {$low eq "" || $high eq "" || $low > $high} {
    error "model: no clean comparator trip point (highest 0 at $low, lowest 1 at $high)"
}
set comp_offset [expr {-($low + $high) / 2}]
puts "# comparator: trip point [format %.3f [expr {-$comp_offset * 1e3}]] mV\
    (between [format %.2f [expr {$low * 1e3}]] and [format %.2f [expr {$high * 1e3}]] mV) at $calibration_level V"
lappend parameters "comp_offset $comp_offset"

# Comparator noise

# ngspice has no periodic noise analysis, so the comparator's noise is an
# estimate from .noise, with the preamplifier amplifying and the latch reset.
# In that phase the second stage's gates sit on their offset capacitors,
# which the operating point leaves wherever leakage puts them (0.13 V at tt,
# the stage off), so the estimate stops at the first stage's outputs (net3
# and net4 of the preamplifier): the noise of the sense resistors and the
# first stage, integrated from 8 MHz (auto-zero, 20 ns before the decision,
# takes out slower noise) to 10 GHz, over the first stage's gain at 8 MHz.
# The second stage and the latch, behind a gain of about 4.5, are left out.
# KLU breaks .noise, so this run goes back to the sparse solver.
set lines [list \
    "vsupply vdd 0 {vdd}" \
    "vground vss 0 0" \
    [static_source en 1] \
    [static_source az 0] \
    [static_source fire 0] \
    "vinput input 0 0 ac 1" \
    "xsense_a cal_a spare_a vss sense_pair" \
    "xsense_b spare_b cal_b input sense_pair" \
    "isense_a 0 cal_a $sense_current" \
    "isense_b 0 cal_b $sense_current" \
    "xpreamp vdd vss en az cal_b cal_a latch_p latch_n comp_preamp" \
    "xlatch vdd vss en fire latch_p latch_n comp_out comp_latch" \
    ".control" \
    "set num_threads=1" \
    "option sparse" \
    "noise v(xpreamp.net4, xpreamp.net3) vinput dec 20 8meg 10g" \
    "setplot noise1" \
    "let output = onoise_spectrum" \
    "let input = inoise_spectrum" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata noise.txt output input" \
    ".endc"]
set deck [runs::write_deck noise "Kadwell model bench, comparator noise estimate" {} [join $lines "\n"]]
set noise_table [runs::ngspice $deck noise.txt]
set frequencies [measure::column $noise_table frequency]
set output_density [measure::column $noise_table output]
set input_density [measure::column $noise_table input]
set power 0.0
for {set k 1} {$k < [llength $frequencies]} {incr k} {
    set f0 [lindex $frequencies [expr {$k - 1}]]
    set f1 [lindex $frequencies $k]
    set d0 [lindex $output_density [expr {$k - 1}]]
    set d1 [lindex $output_density $k]
    set power [expr {$power + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
}
if {!($power > 0) || !([lindex $input_density 0] > 0)} {
    error "model: the noise run gave no noise"
}
set gain [expr {[lindex $output_density 0] / [lindex $input_density 0]}]
set comp_noise [expr {sqrt($power) / $gain}]
puts "# comparator noise, estimate: [format %.1f [expr {$comp_noise * 1e6}]] uV rms at the sense nodes,\
    first stage gain [format %.2f $gain] at 8 MHz"
lappend parameters "comp_noise $comp_noise"

# Parameter file
set parameter_path [file join $folder kadwell_model_params.txt]
set handle [open $parameter_path w]
puts $handle [join $parameters "\n"]
close $handle

# The model with the logic

set codes_path [file join $folder sine_codes.txt]
set handle [open $codes_path w]
puts $handle [join [schedule::sine_codes] "\n"]
close $handle

set image [file join $folder kadwell_model_tb]
set record_path [file join $folder sine_record.txt]
exec iverilog -g2012 -o $image \
    [file join $runs::root rtl kadwell_logic.sv] \
    [file join $runs::root model kadwell_model.sv] \
    [file join $runs::root tb kadwell_model_tb.sv] 2>@1
set output [exec vvp -n $image +model_params=$parameter_path +model_seed=$env(SIGNOFF_SEED) \
    +codes=$codes_path +record=$record_path 2>@1]
set handle [open [file join $folder model_run.log] w]
puts $handle $output
close $handle
if {![regexp -line {^cal_cycles = (\d+)$} $output -> cal_cycles]} {
    error "model: the model run printed no cal_cycles"
}
foreach line [split $output "\n"] {
    if {[string match "# cell *" $line]} {
        puts $line
    }
}
puts "cal_cycles = $cal_cycles"

# Record written by the testbench as sample and vdiff, the coherent sine in
# bin 173
set record [measure::read_table $record_path]
set samples [measure::column $record vdiff]
if {[llength $samples] != 8192} {
    error "model: the record holds [llength $samples] samples, not 8192"
}
puts "sfdr_dbc = [format %.2f [measure::sfdr $samples 173]]"

# Spectrum for the datasheet plot in dBFS; full scale is taken as the
# fundamental raised by the 0.5 dB that the codes leave below the code range
set amplitudes [measure::amplitudes $samples]
set full [expr {[lindex $amplitudes 173] * pow(10, 0.5 / 20)}]
set seed [expr {$env(SIGNOFF_SEED) eq "" ? "none" : $env(SIGNOFF_SEED)}]
set lines [list "# model spectrum, corner $env(SIGNOFF_CORNER), seed $seed: bin and dBFS"]
for {set k 1} {$k < [llength $amplitudes]} {incr k} {
    set level [expr {max([lindex $amplitudes $k] / $full, 1e-9)}]
    lappend lines [format "%d %.2f" $k [expr {20 * log10($level)}]]
}
set handle [open [file join $folder sine_spectrum.txt] w]
puts $handle [join $lines "\n"]
close $handle
