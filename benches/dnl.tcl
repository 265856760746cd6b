#!/usr/bin/env tclsh
# MSB-transition DNL from DC points of the whole array, trimmed with the codes
# of a transistor calibration and with every trim at mid code

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set vdd $env(SIGNOFF_VDD)

# Transistor calibration
set calibration [runs::calibration dnl_calibration 0 3050e-9]
set done [measure::sample [measure::column $calibration time] [measure::column $calibration done] 3040e-9]
if {$done < $vdd / 2} {
    puts stderr "dnl: cal_done did not rise"
    exit 1
}
set trims [runs::trim_word $calibration 3040e-9 $vdd]
set mid 0
for {set i 0} {$i < 15} {incr i} {
    set mid [expr {$mid | (8 << (4 * $i))}]
}

# The 32 codes at the end points and on both sides of each MSB transition, in
# rising order so that no step is larger than 64 LSB
set codes {0}
for {set k 1} {$k <= 15} {incr k} {
    lappend codes [expr {64 * $k - 1}] [expr {64 * $k}]
}
lappend codes 1023

set segments [list [runs::idle_segment]]
foreach word [list $trims $mid] {
    lappend segments [dict create cycles 4 unary 0 binary 0 cal_sel 0 cal_bin 0 trims $word ped 1]
    foreach code $codes {
        lappend segments [dict create cycles 2 unary [expr {(1 << ($code >> 6)) - 1}] \
            binary [expr {$code & 63}] cal_sel 0 cal_bin 0 trims $word ped 1]
    }
}
set points [runs::levels dnl_points $segments]
runs::seed_check $calibration $points
set levels [runs::segment_levels $points vdiff $segments 0]

set count [llength $codes]
set trimmed [dict create]
set untrimmed [dict create]
foreach code $codes value [lrange $levels 2 [expr {$count + 1}]] {
    dict set trimmed $code $value
}
foreach code $codes value [lrange $levels [expr {$count + 3}] end] {
    dict set untrimmed $code $value
}

puts "dnl_msb_lsb = [format %.4f [expr {abs([measure::worst [measure::dnl_msb $trimmed]])}]]"
puts "dnl_msb_untrimmed_lsb = [format %.4f [expr {abs([measure::worst [measure::dnl_msb $untrimmed]])}]]"
