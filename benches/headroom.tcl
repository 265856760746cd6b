#!/usr/bin/env tclsh
# Headroom of every cell's stack at DC, all cells on outp and then on outn

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set vdd $env(SIGNOFF_VDD)
set gate_band 10e-3

# Devices of a subcircuit as name {model nodes}, read from the netlist that
# signoff simulates, so a resized or extracted cell keeps its own devices
proc subckt_devices {path subckt pattern} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set inside 0
    set devices {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $subckt}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [regexp -nocase "^$pattern\$" [lindex $words 0]]} {
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string match -nocase sky130_fd_pr__* $word]} {
                    set model [string tolower $word]
                    break
                }
            }
            if {$model eq ""} {
                error "headroom: no kit model on [lindex $words 0] in $subckt"
            }
            dict set devices [string tolower [lindex $words 0]] $model
        }
    }
    return $devices
}

# The BSIM4 instance inside a kit device
proc instance {path name model} {
    return "@m.$path.$name.m$model"
}

# The steering cell that each instance of the core uses
proc core_subckts {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 1} {
            dict set result [string tolower [lindex $words 0]] [string tolower [lindex $words end]]
        }
    }
    return $result
}

set netlist $env(SIGNOFF_NETLIST)
set units [subckt_devices $netlist unit_array {xm[sc][0-9]+}]
set binary [subckt_devices $netlist binary_array {xm[sc][0-9]+}]
set core [core_subckts [file join $runs::root spice kadwell_analog.spice]]

# Every cell: kind, index, the path of its array and its steering cell
set cells {}
set switches {}
for {set i 0} {$i < 15} {incr i} {
    lappend cells [list unary $i xdut.xunits xsteer$i]
}
for {set k 0} {$k < 6} {incr k} {
    lappend cells [list binary $k xdut.xbinary xsteer_bin$k]
}
foreach cell $cells {
    set steer [lindex $cell 3]
    if {![dict exists $core $steer]} {
        error "headroom: no $steer in the core"
    }
    set subckt [dict get $core $steer]
    if {![dict exists $switches $subckt]} {
        dict set switches $subckt [subckt_devices $netlist $subckt {xmout[pn]}]
    }
}

# The stack devices of each cell and side, as {cell device instance}
proc stack {side} {
    global cells units binary switches core
    set result {}
    foreach cell $cells {
        lassign $cell kind index array steer
        set devices [expr {$kind eq "unary" ? $units : $binary}]
        set steering [dict get $switches [dict get $core $steer]]
        foreach {role prefix} {source xms cascode xmc} {
            set name $prefix$index
            if {![dict exists $devices $name]} {
                error "headroom: no $name in the $kind array"
            }
            lappend result [list "$kind $index" $role [instance $array $name [dict get $devices $name]]]
        }
        set name xmout[string index $side 3]
        if {![dict exists $steering $name]} {
            error "headroom: no $name in [dict get $core $steer]"
        }
        lappend result [list "$kind $index" switch [instance xdut.$steer $name [dict get $steering $name]]]
    }
    return $result
}

# Gate nets of the switches: on, off and cal of each cell for a side
proc gates {side} {
    set result {}
    for {set i 0} {$i < 15} {incr i} {
        lappend result {*}[expr {$side eq "outp" ? [list gp$i on gn$i off] : [list gp$i off gn$i on]}] gc$i off
    }
    for {set k 0} {$k < 6} {incr k} {
        lappend result {*}[expr {$side eq "outp" ? [list gpb$k on gnb$k off] : [list gpb$k off gnb$k on]}] gcb$k off
    }
    return $result
}

# One operating point with every cell on side. ck sits low at DC, so each
# latch is set from its data bit by a nodeset.
proc operating_point {side} {
    global vdd
    set bit [expr {$side eq "outp" ? 1 : 0}]
    set high [format %.4g $vdd]
    set lines [list [runs::pins "vclk clk_source 0 0" "ven en_source 0 {vdd}"] [idle_calibration]]
    for {set i 0} {$i < 15} {incr i} {
        lappend lines [static_source d_unary$i $bit]
    }
    for {set k 0} {$k < 6} {incr k} {
        lappend lines [static_source d_bin$k $bit]
    }
    lappend lines ".include [file join $runs::root benches analog_dut.spice]"

    set drivers [list xpedestal 1]
    for {set i 0} {$i < 15} {incr i} {
        lappend drivers xdriver$i $bit
    }
    for {set k 0} {$k < 6} {incr k} {
        lappend drivers xdriver_bin$k $bit
    }
    foreach {driver data} $drivers {
        set q [expr {$data ? $high : 0}]
        set qb [expr {$data ? 0 : $high}]
        lappend lines ".nodeset v(xdut.$driver.q)=$q v(xdut.$driver.qb)=$qb v(xdut.$driver.c)=0 v(xdut.$driver.cb)=$high"
    }

    set probes [list v(outp) v(outn) v(xdut.vsw)]
    foreach {net state} [gates $side] {
        lappend probes v(xdut.$net)
    }
    foreach entry [stack $side] {
        set device [lindex $entry 2]
        lappend probes "$device\[vds\]" "$device\[vdsat\]"
    }
    # Direct Newton fails on the whole core, and gmin or source stepping then
    # drop the nodesets and leave latches between states, so those are off and
    # ngspice takes its transient operating point, which starts from them
    lappend lines ".options gminsteps=0 srcsteps=0"
    lappend lines ".control" "set num_threads=1" "op"
    foreach probe $probes {
        lappend lines "print $probe"
    }
    lappend lines ".endc"
    set deck [runs::write_deck headroom_$side "Kadwell headroom, every cell on $side" {spice/kadwell_analog.spice} [join $lines "\n"]]

    set log [file rootname $deck].log
    set folder [runs::dir]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        error "headroom: ngspice failed on [file tail $deck]: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "headroom: [file tail $deck]: $line"
        }
        if {[regexp -nocase {transient op failed|timestep too small|no convergence} $line]} {
            error "headroom: [file tail $deck]: the operating point did not converge ($line)"
        }
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    foreach probe $probes {
        if {![dict exists $values [string tolower $probe]]} {
            error "headroom: no value for $probe in [file tail $log]"
        }
    }
    return $values
}

set worst ""
set vsw_levels {}
set gate_error 0
set minima {source "" cascode "" switch ""}
foreach side {outp outn} {
    set values [operating_point $side]
    set vsw [dict get $values v(xdut.vsw)]
    lappend vsw_levels $vsw

    # A latch left on the wrong side, or between, voids the point
    foreach {net state} [gates $side] {
        set level [dict get $values v(xdut.$net)]
        set rail [expr {$state eq "on" ? $vsw : $vdd}]
        set error [expr {abs($level - $rail)}]
        set gate_error [expr {max($gate_error, $error)}]
        if {$error > $gate_band} {
            puts stderr "headroom: $net sits at $level V with every cell on $side, [format %.1f [expr {$error * 1e3}]] mV off its rail"
            exit 1
        }
    }

    # The outputs show that the whole current went where the drivers sent it
    set on [dict get $values v($side)]
    set other [dict get $values v([expr {$side eq "outp" ? "outn" : "outp"}])]
    if {$on < 0.3 || $other > 0.01} {
        puts stderr "headroom: with every cell on $side the outputs sit at $on and $other V"
        exit 1
    }
    puts "# $side: output [format %.3f $on] V, vsw [format %.3f $vsw] V"

    foreach entry [stack $side] {
        lassign $entry cell role device
        set vsd [expr {abs([dict get $values [string tolower "$device\[vds\]"]])}]
        set vdsat [expr {abs([dict get $values [string tolower "$device\[vdsat\]"]])}]
        set margin [expr {$vsd - $vdsat}]
        set best [dict get $minima $role]
        if {$best eq "" || $margin < $best} {
            dict set minima $role $margin
        }
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $role $cell $side $vsd $vdsat]
        }
    }
}

lassign $worst margin role cell side vsd vdsat
puts "# smallest: $role of $cell cell on $side, Vsd [format %.3f $vsd] V, vdsat [format %.3f $vdsat] V"
dict for {name value} $minima {
    puts "headroom_${name}_mv = [format %.1f [expr {$value * 1e3}]]"
}
puts "gate_error_mv = [format %.2f [expr {$gate_error * 1e3}]]"
puts "vsw_mv = [format %.1f [expr {[lindex $vsw_levels 0] * 1e3}]]"
puts "headroom_mv = [format %.1f [expr {$margin * 1e3}]]"
