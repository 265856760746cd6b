#!/usr/bin/env tclsh
# One unary cell with its trim DAC through all 16 codes, drains held at the
# calibration node voltage, against the LSB of the binary segment

source [file join [file dirname [file normalize [info script]]] runs.tcl]

# The bias settles by 400 ns; each code is then held 40 ns, the pedestal last
set settle 420e-9
set hold 40e-9
set drain 0.55

set events {}
for {set code 0} {$code < 16} {incr code} {
    lappend events [list [expr {$settle + $code * $hold}] $code]
}
set ped_time [expr {$settle + 16 * $hold}]
set stop [expr {$ped_time + $hold}]

set lines [list \
    ".include [file join $runs::root benches pins.spice]" \
    [bit_sources $events t 4] \
    "vpedb pedb 0 pwl(0 {vdd} [format %.6gn [expr {$ped_time * 1e9}]] {vdd} [format %.6gn [expr {$ped_time * 1e9 + 0.2}]] 0)" \
    "" \
    "xbias vdd vss en iref vbp vbp vbc bias_gen" \
    "xunits vdd vbp vbc s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 d0 drest drest drest drest drest drest drest drest drest drest drest drest drest drest unit_array" \
    "xbinary vdd vbp vbc drest drest drest drest drest drest drest binary_array" \
    "xtrim vdd vss vbp t0 t1 t2 t3 pedb s0 trim_dac" \
    "vcell d0 0 $drain" \
    "vrest drest 0 $drain" \
    "" \
    ".control" \
    "set num_threads=1" \
    "save i(vcell) i(vrest)" \
    "tran 0.5n [format %.6gn [expr {$stop * 1e9}]]" \
    "let icell = i(vcell)" \
    "let irest = i(vrest)" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata trim.txt icell irest" \
    ".endc"]
set deck [runs::write_deck trim "Kadwell trim DAC steps" {} [join $lines "\n"]]
set table [runs::ngspice $deck trim.txt]
set times [measure::column $table time]
set cell [measure::column $table icell]
set rest [measure::column $table irest]

# Currents flow out of the array into the sources, so i(v) is positive
set currents {}
for {set code 0} {$code < 16} {incr code} {
    set end [expr {$settle + ($code + 1) * $hold}]
    lappend currents [measure::window_mean $times $cell [expr {$end - 4e-9}] $end]
}
set pedestal [measure::window_mean $times $cell [expr {$stop - 4e-9}] $stop]

# 14 other unary cells of 60.25 LSB and the binary segment with its reference
# unit, 64 LSB
set end_rest [expr {$settle + $hold}]
set lsb [expr {[measure::window_mean $times $rest [expr {$end_rest - 4e-9}] $end_rest] / (14 * 60.25 + 64)}]
if {$lsb <= 0} {
    puts stderr "trim: no current from the array"
    exit 1
}
set steps [measure::trim_steps $currents $lsb]
set errors [lmap step $steps {expr {$step - 0.5}}]
puts "# steps [join [lmap step $steps {format %.3f $step}] { }]"
puts "lsb_ua = [format %.4f [expr {$lsb * 1e6}]]"
puts "cell_untrimmed_lsb = [format %.3f [expr {[lindex $currents 0] / $lsb}]]"
puts "pedestal_lsb = [format %.3f [expr {([lindex $currents 15] - $pedestal) / -$lsb}]]"
puts "step_error_lsb = [format %.4f [expr {abs([measure::worst $errors])}]]"
