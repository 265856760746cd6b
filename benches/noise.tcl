#!/usr/bin/env tclsh
# Noise estimate of the calibration sense nodes and the comparator preamplifier,
# from ngspice .noise at tt, 1.8 V, 125 C: tclsh benches/noise.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts noise.tcl]

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set folder [file join $root build noise]
set corner tt
set vdd 1.8
set temperature 125

# One LSB at a sense node is 0.977 uA in 8 kohm
set sense_lsb [expr {62.5e-6 / 64 * 8e3}]
set budget 0.10

# Noise below 1 kHz drifts far slower than a calibration (2.4 us) and is not
# counted. Each band ends at 100 times its pole, where a single pole has
# passed all but 0.6% of its noise power.
set f_low 1e3
set band_factor 100
set sweep "dec 20 1k 100g"
set boltzmann 1.380649e-23

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Netlists as signoff simulates them: the extracted unit array, the rest schematics
proc cells {} {
    global root
    set paths [list [file join $root build layout unit_array_merged.spice]]
    foreach cell {binary_array trim_dac steer steer_bin bias_gen comp_preamp comp_latch sense_pair out_load} {
        lappend paths [file join $root build spice $cell.spice]
    }
    set text ""
    foreach path $paths {
        append text [read_file $path] "\n"
    }
    return $text
}

# Auto-zero leaves each stored node of the preamplifier at vref, and with az
# low nothing holds it there at DC: about 45 pA of leakage pulls it to
# 0.13 V, which turns stage 2 off. A noiseless 100 Mohm across each reset
# switch holds the node within a few mV of vref and passes nothing above
# about 15 kHz.
proc hold_stored_nodes {instance ports} {
    global root held
    set held {}
    set text [string map [list "\n+" " "] [read_file [file join $root build spice comp_preamp.spice]]]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.subckt\s+comp_preamp\s+(.*)$} $line -> names]} {
            set pins [regexp -all -inline {\S+} $names]
        }
    }
    if {![info exists pins] || [llength $pins] != [llength $ports]} {
        fail "comp_preamp.spice has no .subckt line with [llength $ports] pins"
    }
    foreach switch {XMNR1N XMNR1P XMNR2N XMNR2P} {
        if {![regexp -line "^$switch\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)" $text -> drain gate source]} {
            fail "comp_preamp.spice has no reset switch $switch"
        }
        set nodes {}
        foreach node [list $drain $source] {
            set index [lsearch -exact $pins $node]
            lappend nodes [expr {$index >= 0 ? [lindex $ports $index] : "$instance.$node"}]
        }
        lappend lines "rhold_[string tolower $switch] [join $nodes { }] 100meg noisy=0"
        lappend held $nodes
    }
    return [join $lines "\n"]
}

# Each held node against vref at the operating point, within 20 mV
proc stored_lets {} {
    global held
    set lines {}
    set i 0
    foreach pair $held {
        lappend lines "let stored$i = v([lindex $pair 0]) - v([lindex $pair 1])"
        incr i
    }
    return $lines
}

proc stored_names {} {
    global held
    set names {}
    for {set i 0} {$i < [llength $held]} {incr i} {
        lappend names stored$i
    }
    return [join $names { }]
}

proc check_stored {operating} {
    global held
    set i 0
    foreach pair $held {
        set offset [noise::value $operating stored$i]
        if {abs($offset) > 0.02} {
            fail "[lindex $pair 0] sits [format %.3f $offset] V from vref at the operating point"
        }
        incr i
    }
}

proc supplies {} {
    return [join {
        "vsupply vdd 0 {vdd}"
        "vground vss 0 0"
        "ven en 0 {vdd}"
    } "\n"]
}

set preamp_ports {vdd vss en az cal_b cal_a latch_p latch_n}
set comparator [join [list \
    "* Comparator in a comparison: auto-zero released, latch in reset" \
    "vaz az 0 0" \
    "vfire fire 0 0" \
    "xpreamp [join $preamp_ports { }] comp_preamp" \
    "xlatch vdd vss en fire latch_p latch_n comp_out comp_latch" \
    [hold_stored_nodes xpreamp $preamp_ports]] "\n"]

# Sense deck: unary cell 0 on cal_a at trim code 7, the binary segment and the
# reference LSB on cal_b, the other cells on outn, pedestals off, wired as in
# kadwell_analog. The switch gates sit at the drivers' levels.
proc sense_body {} {
    global comparator
    set lines [list [supplies] \
        "iref_source vdd iref 20u" \
        "rref_source vdd iref 10meg" \
        "cref_source iref vss 1p" \
        "dref_compliance iref vdd compliance" \
        ".model compliance d is=1e-14 n=1" \
        "" \
        "xbias vdd vss en iref vbp vbp vbc bias_gen"]
    set sources {}
    set drains {}
    for {set i 0} {$i < 15} {incr i} {
        lappend sources s$i
        lappend drains d$i
    }
    lappend lines "xunits vdd vbp vbc [join $sources { }] [join $drains { }] unit_array"
    lappend lines "xbinary vdd vbp vbc b0 b1 b2 b3 b4 b5 cal_b binary_array"
    for {set i 0} {$i < 15} {incr i} {
        lappend lines "xtrim$i vdd vss vbp vdd vdd vdd vss vdd s$i trim_dac"
    }
    lappend lines "xsteer0 vdd d0 vdd vdd vss outp outn cal_a steer"
    for {set i 1} {$i < 15} {incr i} {
        lappend lines "xsteer$i vdd d$i vdd vss vdd outp outn cal_a steer"
    }
    for {set k 0} {$k < 6} {incr k} {
        lappend lines "xsteer_bin$k vdd b$k vdd vdd vss outp outn cal_b [expr {$k < 4 ? "steer_bin" : "steer"}]"
    }
    for {set j 0} {$j < 4} {incr j} {
        lappend lines "xsteer_dummy$j vdd vss vdd vdd vdd cal_b cal_b cal_b steer"
    }
    lappend lines \
        "xsense cal_a cal_b vss sense_pair" \
        $comparator \
        "xload_p outp vss out_load" \
        "xload_n outn vss out_load" \
        "xnext_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1" \
        "xnext_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1" \
        "cwire_outp outp vss 50f" \
        "cwire_outn outn vss 50f" \
        "cwire_cal_a cal_a vss 30f" \
        "cwire_cal_b cal_b vss 30f" \
        "" \
        "* Test current into cal_a; the noise is read between the sense nodes" \
        "iprobe 0 cal_a dc 0 ac 1"
    return [join $lines "\n"]
}

# Preamplifier deck: its inputs on ideal sources at the sense nodes' common
# mode, so that only its own noise reaches the latch
proc preamp_body {common} {
    global comparator
    return [join [list [supplies] \
        "vcommon cal_a 0 $common" \
        "vin cal_b cal_a dc 0 ac 1" \
        $comparator] "\n"]
}

proc control {lines} {
    return [join [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}$lines ".endc"] "\n"]
}

# KLU breaks .noise, so these decks keep ngspice's default solver
proc run {name title body controls tables} {
    global folder
    write_file [file join $folder $name.sp] [join [list "* $title" \
        ".include header.spice" ".include cells.spice" "" $body "" [control $controls] ".end"] "\n"]
    foreach table [list {*}$tables ${name}_op.txt] {
        file delete -force [file join $folder $table]
    }
    set here [pwd]
    cd $folder
    set status [catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set log [read_file [file join $folder $name.log]]
    if {$status} {
        fail "ngspice failed on $name.sp: $message"
    }
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            fail "$name.sp: $line"
        }

        # A failed operating point goes on as a transient one
        if {[regexp -nocase {transient op} $line]} {
            fail "$name.sp: the operating point did not converge ($line)"
        }
    }
    set solvers [regexp -all -inline {Using (\S+)[^\n]* as Direct Linear Solver} $log]
    if {[llength $solvers] == 0 || [lsearch -not -exact [lmap {line solver} $solvers {set solver}] SPARSE] >= 0} {
        fail "$name.sp: ngspice did not solve with Sparse throughout"
    }
    set result {}
    foreach table $tables {
        lappend result [measure::read_table [file join $folder $table]]
    }
    return $result
}

file mkdir $folder
write_file [file join $folder header.spice] [join [list \
    ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
    ".param vdd=$vdd" ".temp $temperature"] "\n"]
write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
write_file [file join $folder cells.spice] [cells]

# Sense nodes
set resistors {}
foreach r {a b} {
    foreach part {rbody rhead} {
        lappend resistors onoise_r.xsense.xrsense$r.$part
    }
}
lassign [run sense "Kadwell noise estimate: calibration sense nodes" [sense_body] [list \
    "op" \
    {*}[stored_lets] \
    "print v(cal_a) v(cal_b) [stored_names] > sense_op.txt" \
    "ac $sweep" \
    "let z = mag(v(cal_b) - v(cal_a))" \
    "wrdata sense_ac.txt z" \
    "noise v(cal_b, cal_a) iprobe $sweep 1" \
    "setplot noise1" \
    "wrdata sense_noise.txt onoise_spectrum [join $resistors { }]"] \
    {sense_ac.txt sense_noise.txt}] response spectrum
set operating [noise::read_values [file join $folder sense_op.txt]]

set cal_a [noise::value $operating v(cal_a)]
set cal_b [noise::value $operating v(cal_b)]
foreach {name value} [list cal_a $cal_a cal_b $cal_b] {
    if {$value < 0.3 || $value > 0.8} {
        fail "$name sits at $value V, not near the 0.5 V of 64 LSB in 8 kohm"
    }
}
check_stored $operating

set frequencies [measure::column $response frequency]
set impedance [measure::column $response z]
set sense_pole [noise::corner $frequencies $impedance]
set sense_high [expr {$band_factor * $sense_pole}]
set noise_frequencies [measure::column $spectrum frequency]
set sense_rms [noise::integrate $noise_frequencies [measure::column $spectrum onoise_spectrum] $f_low $sense_high]

# The sense resistors must make their thermal noise: at 1 MHz each gives
# sqrt(4kTR) across itself
set kelvin [expr {$temperature + 273.15}]
set resistance [noise::density_at $frequencies $impedance 1e6]
set expected [expr {sqrt(4 * $boltzmann * $kelvin * $resistance)}]
set resistor_power 0.0
foreach r {a b} {
    set power 0.0
    foreach part {rbody rhead} {
        set density [noise::density_at $noise_frequencies [measure::column $spectrum onoise_r.xsense.xrsense$r.$part] 1e6]
        set power [expr {$power + $density * $density}]
    }
    set density [expr {sqrt($power)}]
    if {abs($density / $expected - 1) > 0.1} {
        fail "RSENSE[string toupper $r] gives [format %.2f [expr {$density * 1e9}]] nV/rtHz at 1 MHz, 4kTR gives [format %.2f [expr {$expected * 1e9}]]"
    }
    set resistor_density_$r $density
    foreach part {rbody rhead} {
        set part_rms [noise::integrate $noise_frequencies [measure::column $spectrum onoise_r.xsense.xrsense$r.$part] $f_low $sense_high]
        set resistor_power [expr {$resistor_power + $part_rms * $part_rms}]
    }
}
set resistor_rms [expr {sqrt($resistor_power)}]
set other_rms [expr {sqrt(max(0.0, $sense_rms * $sense_rms - $resistor_power))}]

# Preamplifier
set common [expr {($cal_a + $cal_b) / 2}]
lassign [run preamp "Kadwell noise estimate: comparator preamplifier" [preamp_body $common] [list \
    "op" \
    {*}[stored_lets] \
    "print [stored_names] > preamp_op.txt" \
    "ac $sweep" \
    "let gain = mag(v(latch_p) - v(latch_n))" \
    "wrdata preamp_ac.txt gain" \
    "noise v(latch_p, latch_n) vin $sweep" \
    "setplot noise1" \
    "wrdata preamp_noise.txt onoise_spectrum"] \
    {preamp_ac.txt preamp_noise.txt}] response spectrum
set operating [noise::read_values [file join $folder preamp_op.txt]]

check_stored $operating
set frequencies [measure::column $response frequency]
set gains [measure::column $response gain]
set gain [noise::peak $gains]
set preamp_corner [noise::corner $frequencies $gains]
set preamp_high [expr {$band_factor * $preamp_corner}]
set preamp_output [noise::integrate [measure::column $spectrum frequency] [measure::column $spectrum onoise_spectrum] $f_low $preamp_high]
set preamp_rms [expr {$preamp_output / $gain}]

set total_rms [expr {hypot($sense_rms, $preamp_rms)}]
set three_sigma [expr {3 * $total_rms / $sense_lsb}]

proc band {low high} {
    format "%.0f kHz to %.2f GHz" [expr {$low / 1e3}] [expr {$high / 1e9}]
}
proc uv {volts} {
    format %.1f [expr {$volts * 1e6}]
}
proc lsb {volts} {
    global sense_lsb
    format %.4f [expr {$volts / $sense_lsb}]
}

puts "# Noise estimate from ngspice .noise: small-signal, at the operating point of one comparison"
puts "# ($corner devices, $vdd V, $temperature C, schematic cells with the extracted unit array)."
puts "# Devices are silent in transient, so this is an estimate, not a simulation of the clocked"
puts "# comparator; the noise that auto-zero samples onto the coupling capacitors is not in it."
puts "# One LSB at the sense node is 0.977 uA in 8 kohm, [format %.2f [expr {$sense_lsb * 1e3}]] mV."
puts "sense_a_v = [format %.4f $cal_a]"
puts "sense_b_v = [format %.4f $cal_b]"
puts "sense_pole_mhz = [format %.2f [expr {$sense_pole / 1e6}]]"
puts "# cal_b - cal_a over [band $f_low $sense_high]"
puts "sense_noise_uv = [uv $sense_rms]"
puts "sense_noise_lsb = [lsb $sense_rms]"
puts "sense_resistors_uv = [uv $resistor_rms]"
puts "sense_cells_switches_uv = [uv $other_rms]"
puts "# sense resistors at 1 MHz against sqrt(4kTR) with R from the AC run"
puts "sense_resistor_a_nv = [format %.2f [expr {$resistor_density_a * 1e9}]]"
puts "sense_resistor_b_nv = [format %.2f [expr {$resistor_density_b * 1e9}]]"
puts "thermal_4ktr_nv = [format %.2f [expr {$expected * 1e9}]]"
puts "preamp_gain = [format %.2f $gain]"
puts "preamp_bandwidth_mhz = [format %.2f [expr {$preamp_corner / 1e6}]]"
puts "# preamplifier output noise over [band $f_low $preamp_high], over its gain"
puts "preamp_input_noise_uv = [uv $preamp_rms]"
puts "preamp_input_noise_lsb = [lsb $preamp_rms]"
puts "total_noise_uv = [uv $total_rms]"
puts "total_noise_lsb = [lsb $total_rms]"
puts "noise_3sigma_lsb = [format %.3f $three_sigma]"
puts "# against the DNL budget's noise line of $budget LSB (3 sigma): [expr {$three_sigma <= $budget ? "within" : "over"}]"
