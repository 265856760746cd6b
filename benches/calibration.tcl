#!/usr/bin/env tclsh
# Transistor calibration with the logic, a restart that searches cell 0 again,
# then the DC points of the same cells: search rows and MSB-transition DNL

source [file join [file dirname [file normalize [info script]]] runs.tcl]
source [file join [file dirname [file normalize [info script]]] cells.tcl]

set vdd $env(SIGNOFF_VDD)
set period $schedule::period

# Calibration and restart
set stop [expr {$runs::restart_time + 220e-9}]
set calibration [runs::calibration calibration $stop]
set times [measure::column $calibration time]
set done [measure::column $calibration done]
set select [measure::column $calibration sel0]

set done_at ""
foreach t $times v $done {
    if {$t > $runs::start_time && $v > $vdd / 2} {
        set done_at $t
        break
    }
}
if {$done_at eq "" || $done_at > $runs::restart_time} {
    puts stderr "calibration: cal_done did not rise before the restart"
    exit 1
}
set trims [runs::trim_word $calibration [expr {$runs::restart_time - 10e-9}] $vdd]

# Each search of cell 0 runs from the start edge until cal_sel0 falls
set cycles {}
set codes {}
foreach start_time [list $runs::start_time $runs::restart_time] {
    set edge [schedule::next_rise $start_time]
    set begin [schedule::rise $edge]
    set end ""
    set seen 0
    foreach t $times v $select {
        if {$t < $begin} {
            continue
        }
        if {$v > $vdd / 2} {
            set seen 1
        } elseif {$seen} {
            set end $t
            break
        }
    }
    if {$end eq ""} {
        puts stderr "calibration: cell 0 was never selected and released after [format %.0f [expr {$start_time * 1e9}]] ns"
        exit 1
    }
    set length [expr {round(($end - $begin) / $period)}]
    lappend cycles $length
    lappend codes [runs::cell_code [runs::trim_word $calibration [expr {[schedule::rise [expr {$edge + $length}]] + 2e-9}] $vdd] 0]
}
if {[lindex $codes 0] != [runs::cell_code $trims 0]} {
    puts stderr "calibration: cell 0 changed its code after its search"
    exit 1
}

# DC points on the analog core alone, same instances and seed: cell 0's 16
# trim codes against the reference with the pedestal off, then the 32 codes
# around the MSB transitions trimmed and with every trim at mid code. The
# trim bits are not latched, so the 16 trim codes run with the clock stopped
# after the one cycle that moves cell 0 to cal_a. The MSB points stop it after
# the cycle that moves the switches too; against a running clock that moved
# no transition by more than 0.003 LSB at ss and ff.
set mid [runs::every_cell 8]
set codes_dc {0}
for {set k 1} {$k <= 15} {incr k} {
    lappend codes_dc [expr {64 * $k - 1}] [expr {64 * $k}]
}
lappend codes_dc 1023

set segments [list [runs::idle_segment]]
set warm [dict create cycles 4 unary 0 binary 0 cal_sel 1 cal_bin 1 trims 0 ped 0 clock 1]
lappend segments $warm
for {set code 0} {$code < 16} {incr code} {
    lappend segments [dict replace $warm cycles 2 trims $code clock 0]
}
set sweep_first 2
set count [llength $codes_dc]
set trimmed_first [expr {$sweep_first + 17}]
set untrimmed_first [expr {$trimmed_first + $count + 1}]
set hold $runs::dc_hold
# The first points follow the pedestals and the trim word by 12 cycles: their
# kick on vbc and vbp relaxes with a time constant of about 70 ns at ss, -40 C
# (doc/failures.rst, output sum after the hand-over), and with 12 cycles a
# doubled hold moved no MSB transition by more than 0.009 LSB (make dc-hold)
foreach word [list $trims $mid] {
    set lead [dict create cycles 12 unary 0 binary 0 cal_sel 0 cal_bin 0 trims $word ped 1 clock 1]
    lappend segments $lead
    foreach code $codes_dc {
        lappend segments [dict replace $lead cycles $hold unary [expr {(1 << ($code >> 6)) - 1}] \
            binary [expr {$code & 63}]]
    }
}

# Cell parameters for the model, same instances. At trim 0 each unary cell
# sits alone on outp while another sits alone on cal_a (its current near the
# calibration node voltage), then each binary cell alone on outp. The trim
# steps and the pedestal come from every cell's current through its outn
# switch with all cells on outn, in six states: trim 0, each bit alone in
# every cell, and trim 0 with the pedestals on. Changing the trim word kicks
# vbp and vbc, so each state settles for 30 cycles, with the clock only in the
# first, which keeps the long settling cheap and free of clock feedthrough.
set places [dict create]
set zero [dict create unary 0 binary 0 cal_sel 0 cal_bin 0 trims 0 ped 0 clock 1]
dict set places outn {0 0} [llength $segments]
lappend segments [dict replace $zero cycles 30]

# The sense node takes about 40 ns to settle to 5 nA after a cell joins it
# from empty, so these readings are held three cycles longer
for {set cell 0} {$cell < 15} {incr cell} {
    dict set places {0 0} $cell [llength $segments]
    lappend segments [dict replace $zero cycles [expr {$hold + 3}] unary [expr {1 << $cell}] \
        cal_sel [expr {1 << (($cell + 7) % 15)}]]
    dict set places cal [expr {($cell + 7) % 15}] [expr {[llength $segments] - 1}]
}
for {set cell 0} {$cell < 6} {incr cell} {
    dict set places binary $cell [llength $segments]
    lappend segments [dict replace $zero cycles $hold binary [expr {1 << $cell}]]
}

foreach state {{1 0} {2 0} {4 0} {8 0} {0 1}} {
    lassign $state code pedestal
    dict set places outn $state [llength $segments]
    lappend segments [dict replace $zero cycles 30 trims [runs::every_cell $code] ped $pedestal]
}
dict set places full [expr {$trimmed_first + $count - 1}]
dict set places empty $trimmed_first

set points [runs::levels calibration_points $segments 1]
runs::seed_check $calibration $points

set differences [lrange [runs::segment_levels $points vsense $segments 0] $sweep_first [expr {$sweep_first + 15}]]
set levels [runs::segment_levels $points vdiff $segments 0]
set trimmed [dict create]
set untrimmed [dict create]
foreach code $codes_dc value [lrange $levels $trimmed_first [expr {$trimmed_first + $count - 1}]] {
    dict set trimmed $code $value
}
foreach code $codes_dc value [lrange $levels $untrimmed_first [expr {$untrimmed_first + $count - 1}]] {
    dict set untrimmed $code $value
}

# Figures
set errors {}
foreach code $codes {
    lappend errors [measure::search_error $differences $code]
}
puts "ideal_code = [measure::ideal_code $differences]"
puts "searched_code_first = [lindex $codes 0]"
puts "searched_code_restart = [lindex $codes 1]"
puts "trim_step_mv = [format %.3f [expr {([lindex $differences 0] - [lindex $differences 15]) / 15.0 * 1e3}]]"
puts "search_cycles = [lindex [lsort -integer $cycles] end]"
puts "search_error_steps = [format %.3f [lindex [lsort -real $errors] end]]"
for {set i 0} {$i < 15} {incr i} {
    lappend cell_codes [runs::cell_code $trims $i]
}
puts "# trim codes [join $cell_codes { }]"
set dnl [measure::dnl_msb $trimmed]
puts "# dnl after trim [join [lmap value $dnl {format %.3f $value}] { }]"
puts "dnl_msb_lsb = [format %.4f [expr {abs([measure::worst $dnl])}]]"
set dnl_untrimmed [measure::dnl_msb $untrimmed]
puts "# dnl untrimmed [join [lmap value $dnl_untrimmed {format %.3f $value}] { }]"
puts "dnl_msb_untrimmed_lsb = [format %.4f [expr {abs([measure::worst $dnl_untrimmed])}]]"

# The model with the searched trim codes and this deck's cell parameters,
# against the same DC points
set parameters [file join [runs::dir] cell_parameters.txt]
cells::write_parameters $parameters $points $segments $places
set model [cells::model_levels $parameters $trims $codes_dc]
set dnl_model [measure::dnl_msb $model]
puts "# dnl of the model [join [lmap value $dnl_model {format %.3f $value}] { }]"
puts "model_agreement_lsb = [format %.4f [measure::largest_difference $dnl_model $dnl]]"
