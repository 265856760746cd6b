# ngspice runs written and read by the command benches

set runs_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $runs_root scripts measure.tcl]
source [file join $runs_root benches schedule.tcl]
source [file join $runs_root benches stimulus.tcl]

namespace eval runs {
    variable root $::runs_root
}

proc runs::dir {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "runs: $name is not set"
        }
    }
    return $env(SIGNOFF_DIR)
}

# The logic netlist names its Icarus image under $ROOT, which signoff fills in
# for plain decks only, so command decks get a filled-in copy.
proc runs::logic_netlist {} {
    variable root
    set source [file join $root spice kadwell_logic.spice]
    set handle [open $source r]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set target [file join [runs::dir] kadwell_logic.spice]
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    return $target
}

# A deck in the run folder: kit header, listed cells, the given netlists, body
proc runs::write_deck {name title includes body} {
    global env
    variable root
    set lines [list "* $title" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ".options klu"]
    foreach include $includes {
        if {$include eq "logic"} {
            lappend lines ".include [runs::logic_netlist]"
        } else {
            lappend lines ".include [file join $root $include]"
        }
    }
    lappend lines "" $body ".end"
    set path [file join [runs::dir] $name.sp]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# Transient to stop; the step is capped at 2 ns between clock edges, where
# nothing moves and the default cap of 0.5 ns only adds time points
proc runs::tran {stop} {
    return "tran 0.5n [format %.6gn [expr {$stop * 1e9}]] 0 2n"
}

# Runs a deck in the run folder; any error line or a missing table fails.
proc runs::ngspice {deck table} {
    set log [file rootname $deck].log
    set folder [runs::dir]
    file delete -force [file join $folder $table]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "runs: ngspice failed on [file tail $deck]: $message"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "runs: [file tail $deck]: $line"
        }

        # A logic image that Icarus cannot load leaves d_cosim running with
        # no ports, which ngspice only warns about
        if {[string match "*mismatched XSPICE/co-simulator*" $line]
                || [string match "*Unable to open input file*" $line]} {
            error "runs: [file tail $deck]: the logic image did not load"
        }
    }
    return [measure::read_table [file join $folder $table]]
}

# Logic-level inputs of the analog core, as segments held for some cycles.
# Each segment is a dict of cycles unary binary cal_sel cal_bin trims ped,
# starting from cycle first. The data moves just after a rising edge, as the
# logic's registers would move it.
proc runs::segment_sources {segments first} {
    set fields {unary d_unary 15 1 binary d_bin 6 1 cal_sel cal_sel 15 1 cal_bin cal_bin 1 0 trims trim 60 1 ped ped_on 1 0}
    set lines {}
    foreach {key prefix width indexed} $fields {
        set events {}
        set n $first
        foreach segment $segments {
            lappend events [list [expr {[schedule::rise $n] + 0.1e-9}] [dict get $segment $key]]
            incr n [dict get $segment cycles]
        }
        lappend lines [bit_sources $events $prefix $width $indexed]
    }
    foreach name {comp_en comp_az comp_fire} {
        lappend lines [static_source $name 0]
    }
    return [join $lines "\n"]
}

# The bench pins of pins.spice, with other clock or enable sources in place
# of its own where given
proc runs::pins {{clock ""} {enable ""}} {
    variable root
    set handle [open [file join $root benches pins.spice] r]
    set pins [read $handle]
    close $handle
    foreach {pattern line} [list {^vclk clk_source 0 .*$} $clock {^ven en_source 0 .*$} $enable] {
        if {$line ne "" && ![regsub -line $pattern $pins $line pins]} {
            error "runs: no source for [lindex $line 0] in pins.spice"
        }
    }
    return $pins
}

# A clock that runs only in the given bursts of cycles, each {first count},
# and stays low between them
proc runs::clock_bursts {bursts} {
    set points {"0 0"}
    foreach burst [lsort -integer -index 0 $bursts] {
        lappend points {*}[clock_edges {*}$burst]
    }
    return [runs::pins "vclk clk_source 0 pwl(\n+ [join $points "\n+ "]\n+ )"]
}

# The clock of a segmented run. A segment with a clock key gets only that
# many cycles of clock at its start and none after, so the drivers hold their
# switches statically and the simulator takes long steps through the rest;
# the others get a clock in every cycle, as pins.spice gives it.
proc runs::segment_clock {segments first} {
    set bursts {}
    set n $first
    foreach segment $segments {
        set cycles [dict get $segment cycles]
        set clocked [expr {[dict exists $segment clock] ? [dict get $segment clock] : $cycles}]
        lappend bursts [list $n $clocked]
        incr n $cycles
    }
    return [runs::clock_bursts $bursts]
}

# Settled value of a column at the end of every segment: the mean over the
# 4 ns before the rising edge that moves the next one
proc runs::segment_levels {table column segments first} {
    set times [measure::column $table time]
    set values [measure::column $table $column]
    set result {}
    set n $first
    foreach segment $segments {
        incr n [dict get $segment cycles]
        set end [schedule::rise $n]
        lappend result [measure::window_mean $times $values [expr {$end - 4e-9}] $end]
    }
    return $result
}

proc runs::segments_stop {segments first} {
    set n $first
    foreach segment $segments {
        incr n [dict get $segment cycles]
    }
    return [expr {[schedule::rise $n] + 1e-9}]
}

# Trim code of cell i from the 60-bit trim word
proc runs::cell_code {trims i} {
    return [expr {($trims >> (4 * $i)) & 15}]
}

# The 60-bit trim word with the same code in every cell
proc runs::every_cell {code} {
    set word 0
    for {set i 0} {$i < 15} {incr i} {
        set word [expr {$word | ($code << (4 * $i))}]
    }
    return $word
}

# The 60 trim nodes of a calibration run as one word at time t
proc runs::trim_word {table t vdd} {
    set word 0
    for {set bit 0} {$bit < 60} {incr bit} {
        set level [measure::sample [measure::column $table time] [measure::column $table trim$bit] $t]
        if {$level > 0.9 * $vdd} {
            set word [expr {$word | (1 << $bit)}]
        } elseif {$level > 0.1 * $vdd} {
            error "runs: trim bit $bit sits at $level V at $t"
        }
    }
    return $word
}

# Calibration timing: en at 20 ns, start at 450 ns, after start-up (186 to
# 300 ns to 0.1 LSB of one cell over the corners, startup bench), and a second
# start 6 cycles after cal_done, when the sense nodes have discharged, that
# searches cell 0 again.
namespace eval runs {
    variable start_time 450e-9
    variable restart_time [expr {450e-9 + 2460e-9}]
    variable idle_end 420e-9

    # The clock stops after the early cycles of schedule.tcl while the bias
    # starts and runs again from cycle 40 (405 ns), five cycles before the
    # start. Both runs are compared for their mismatch draw at seed_time,
    # before the clock runs again in either.
    variable clock_again 40
    variable seed_time 290e-9

    # Cycles each DC point is held; its mean is taken over the last 4 ns.
    # KADWELL_DC_HOLD lengthens it for the check that the points have settled.
    variable dc_hold 2
    if {[info exists ::env(KADWELL_DC_HOLD)]} {
        set dc_hold $::env(KADWELL_DC_HOLD)
    }
}

# Calibration on the core with the logic, codes at 0
proc runs::calibration {name stop} {
    variable start_time
    variable restart_time
    set rise [format %.6gn [expr {$start_time * 1e9}]]
    set rise_end [format %.6gn [expr {$start_time * 1e9 + 0.2}]]
    set low [format %.6gn [expr {$start_time * 1e9 + 100}]]
    set low_end [format %.6gn [expr {$start_time * 1e9 + 100.2}]]
    set again [format %.6gn [expr {$restart_time * 1e9}]]
    set again_end [format %.6gn [expr {$restart_time * 1e9 + 0.2}]]
    set start "0 0 $rise 0 $rise_end {vdd} $low {vdd} $low_end 0 $again 0 $again_end {vdd}"
    set saves {v(cal_done) v(xdut.cal_sel0) v(outn)}
    set columns {done sel0 vout_n}
    set lets [list "let done = v(cal_done)" "let sel0 = v(xdut.cal_sel0)" "let vout_n = v(outn)"]
    for {set bit 0} {$bit < 60} {incr bit} {
        lappend saves v(xdut.trim$bit)
        lappend columns trim$bit
        lappend lets "let trim$bit = v(xdut.trim$bit)"
    }
    set codes {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend codes [static_source code$bit 0]
    }
    variable clock_again
    set last [expr {[schedule::next_rise $stop] + 1}]
    set clock [runs::clock_bursts [list [list 0 $schedule::early_cycles] [list $clock_again [expr {$last - $clock_again}]]]]
    set body [join [list \
        $clock \
        "vstart start_source 0 pwl($start)" \
        "rstart start_source start 50" \
        {*}$codes \
        "xdut vdd vss clk en start code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 iref outp outn cal_done kadwell_core" \
        "xnext_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1" \
        "xnext_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1" \
        ".control" \
        "set num_threads=1" \
        "save [join $saves { }]" \
        [runs::tran $stop] \
        {*}$lets \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.txt [join $columns { }]" \
        ".endc"] "\n"]
    set deck [runs::write_deck $name "Kadwell calibration run" {logic spice/kadwell_analog.spice spice/kadwell_core.spice} $body]
    return [runs::ngspice $deck $name.txt]
}

# The analog core alone, driven through segments from cycle 0. With probes,
# the node voltages and the currents of the two loads and the two sense
# resistors are written too (the kit's poly resistor carries them in its
# rbody element).
proc runs::levels {name segments {probes 0}} {
    set stop [runs::segments_stop $segments 0]
    set saves "v(outp) v(outn) v(xdut.cal_a) v(xdut.cal_b) i(vsupply)"
    set columns "vdiff vsense vout_n isupply"
    set lets {}
    if {$probes} {
        set resistors {
            iload_p xload_p.xr1.x0.rbody iload_n xload_n.xr1.x0.rbody
            isense_a xsense.xrsensea.rbody isense_b xsense.xrsenseb.rbody
        }
        foreach {column element} $resistors {
            append saves " @r.xdut.$element\[i\]"
            lappend lets "let $column = -@r.xdut.$element\[i\]"
            append columns " $column"
        }
        lappend lets "let vout_p = v(outp)" "let vcal_a = v(xdut.cal_a)" "let vcal_b = v(xdut.cal_b)"
        append columns " vout_p vcal_a vcal_b"

        # Each unary cell's current through its outn switch
        for {set cell 0} {$cell < 15} {incr cell} {
            set device "@m.xdut.xsteer$cell.xmoutn.msky130_fd_pr__pfet_01v8_lvt\[id\]"
            append saves " $device"
            lappend lets "let icell$cell = $device"
            append columns " icell$cell"
        }
    }
    set pins ".include [file join $runs::root benches pins.spice]"
    foreach segment $segments {
        if {[dict exists $segment clock]} {
            set pins [runs::segment_clock $segments 0]
            break
        }
    }
    set body [join [list \
        $pins \
        [runs::segment_sources $segments 0] \
        ".include [file join $runs::root benches analog_dut.spice]" \
        ".control" \
        "set num_threads=1" \
        "save $saves" \
        [runs::tran $stop] \
        "let vdiff = v(outp) - v(outn)" \
        "let vsense = v(xdut.cal_b) - v(xdut.cal_a)" \
        "let vout_n = v(outn)" \
        "let isupply = -i(vsupply)" \
        {*}$lets \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.txt $columns" \
        ".endc"] "\n"]
    set deck [runs::write_deck $name "Kadwell analog core, static inputs in segments" {spice/kadwell_analog.spice} $body]
    return [runs::ngspice $deck $name.txt]
}

# Both runs start with every cell on outn, trims at 0 and pedestals off until
# the start. Equal outn there shows that both drew the same mismatch.
proc runs::seed_check {calibration levels} {
    variable seed_time
    set at $seed_time
    set first [measure::sample [measure::column $calibration time] [measure::column $calibration vout_n] $at]
    set second [measure::sample [measure::column $levels time] [measure::column $levels vout_n] $at]
    set difference [expr {abs($first - $second)}]
    puts "seed_check_uv = [format %.2f [expr {$difference * 1e6}]]"
    if {$difference > 20e-6} {
        error "runs: the two runs drew different mismatch (outn differs by $difference V)"
    }
}

# The idle state before calibration, as a first segment lasting to idle_end
proc runs::idle_segment {} {
    variable idle_end
    return [dict create cycles [schedule::next_rise $idle_end] unary 0 binary 0 cal_sel 0 cal_bin 0 trims 0 ped 0 \
        clock $schedule::early_cycles]
}
