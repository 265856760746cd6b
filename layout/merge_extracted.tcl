#!/usr/bin/env tclsh
# The unit array's own extraction: Magic's netlist with its parallel units merged.
#   tclsh layout/merge_extracted.tcl MAGIC.spice SCHEMATIC.spice OUT.spice
#
# Magic leaves one device for each unit drawn, about 2,200 BSIM4 instances.
# Units of one model and size that share all four nets are parallel and become
# one device carrying mult=N m=N, the kit's way (and xschem's) of saying N units
# of one mismatch draw scaled by 1/sqrt(W L N): a cell's four segments of 15
# come back as the schematic's one device of 60. Junction areas and perimeters
# are the units' mean, so m=N gives back Magic's totals. Magic's capacitance
# extraction gives no diffusion squares, so nrd and nrs are the 0.29 um / W
# that xschem gives every device of the project; without them a cell carries
# 0.6% more than its schematic (the drawn source regions are 1 um long, as the
# strips share the cascode's pitch, so the true squares are somewhat more, a
# loss common to every cell). Devices are written in
# the schematic's order under its names, so a run with the same seed draws the
# same mismatch for the array and for every instance after it. The shorted
# dummies (all four nets on vdd) carry no current: their hundreds of units
# become the two shorted devices that the schematic has, in its place, only to
# keep that order. Every capacitance and the substrate tie of Magic's netlist
# are kept as they are.

lassign $argv magic schematic out

# spice value with an SI suffix
proc value {text} {
    set text [string tolower $text]
    foreach {suffix scale} {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[string match *$suffix $text]} {
            return [expr {[string range $text 0 end-[string length $suffix]] * $scale}]
        }
    }
    return [expr {$text * 1.0}]
}

# the lines of a netlist with continuations joined
proc cards {file} {
    set f [open $file]
    set cards {}
    foreach line [split [read $f] \n] {
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    close $f
    return $cards
}

# key of a device: model, size, gate, bulk and its two channel ends in order
proc key {model w l d g s b} {
    list $model [format %.3f $w] [format %.3f $l] $g $b [lsort [list $d $s]]
}

# Magic's devices, summed by key
set head {}
set tail {}
set groups [dict create]
foreach card [cards $magic] {
    set word [string tolower [lindex $card 0]]
    if {[string match x* $word]} {
        lassign $card name d g s b model
        set p [dict create]
        foreach pair [lrange $card 6 end] {
            lassign [split $pair =] k v
            dict set p [string tolower $k] [value $v]
        }
        set k [key $model [dict get $p w] [dict get $p l] $d $g $s $b]
        if {![dict exists $groups $k]} {
            dict set groups $k [dict create n 0 ends [list $d $s] ad 0 as 0 pd 0 ps 0]
        }
        set group [dict get $groups $k]
        # areas follow the ends as the group's first device has them
        if {[lindex [dict get $group ends] 0] ne $d} {
            foreach {a b} {ad as pd ps} {
                set t [dict get $p $a]
                dict set p $a [dict get $p $b]
                dict set p $b $t
            }
        }
        foreach q {ad as pd ps} {
            dict set group $q [expr {[dict get $group $q] + [dict get $p $q]}]
        }
        dict incr group n
        dict set groups $k $group
    } elseif {[string match .subckt* $word]} {
        lappend head $card
    } elseif {$word ne "" && ![string match .end* $word] && ![string match *.* [string index $word 0]]} {
        lappend tail $card
    }
}

# one merged device, its ends in the order given
proc device {name k ends} {
    global groups
    set group [dict get $groups $k]
    dict unset groups $k
    lassign $k model w l g b
    lassign $ends d s
    set n [dict get $group n]
    set areas [list [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
    if {[lindex [dict get $group ends] 0] ne $d} {
        set areas [list [lindex $areas 1] [lindex $areas 0] [lindex $areas 3] [lindex $areas 2]]
    }
    set squares [format %.6g [expr {0.29 / $w}]]
    set line "$name $d $g $s $b $model L=$l W=$w nf=1 nrd=$squares nrs=$squares"
    foreach q {ad as pd ps} a $areas {
        append line [format " %s=%.6g" $q [expr {$a / $n}]]
    }
    append line " mult=$n m=$n"
    return $line
}

# the schematic's devices in order, each with the units that match it
set devices {}
foreach card [cards $schematic] {
    if {![string match {[xX]*} [lindex $card 0]]} {
        continue
    }
    lassign $card name d g s b model
    set p [dict create]
    foreach pair [lrange $card 6 end] {
        if {[regexp {^([A-Za-z]+)=([-0-9.eE]+[a-zA-Z]*)$} $pair -> k v]} {
            dict set p [string tolower $k] $v
        }
    }
    set k [key $model [value [dict get $p w]] [value [dict get $p l]] $d $g $s $b]
    if {[dict exists $groups $k]} {
        lappend devices [device $name $k [list $d $s]]
    }
}

# whatever the schematic does not have (none when the layout is right)
set extra 0
dict for {k group} $groups {
    lappend devices [device XE[incr extra] $k [dict get $group ends]]
}

set f [open $out w]
puts $f "* unit_array, Magic's extraction with parallel units merged by layout/merge_extracted.tcl"
puts $f [join $head \n]
puts $f [join $devices \n]
puts $f [join $tail \n]
puts $f ".ends unit_array"
close $f
puts "[llength $devices] devices ($extra not in the schematic), [llength $tail] other elements"

# wiring capacitance of each cell's s and d nets, to every other net
set wiring [dict create]
for {set i 0} {$i < 15} {incr i} {
    dict set wiring s$i 0
    dict set wiring d$i 0
}
foreach card $tail {
    if {![string match {[cC]*} [lindex $card 0]]} {
        continue
    }
    lassign $card name a b farads
    foreach net [list $a $b] {
        if {[dict exists $wiring $net]} {
            dict set wiring $net [expr {[dict get $wiring $net] + [value $farads]}]
        }
    }
}
foreach kind {s d} {
    set line {}
    set most 0
    for {set i 0} {$i < 15} {incr i} {
        set farads [dict get $wiring $kind$i]
        lappend line [format %.1f [expr {$farads * 1e15}]]
        set most [expr {max($most, $farads)}]
    }
    puts "$kind wiring (fF), cells 0 to 14: [join $line { }]; largest [format %.1f [expr {$most * 1e15}]]"
}
