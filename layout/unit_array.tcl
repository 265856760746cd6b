# Kadwell unit array, drawn layer by layer in Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/unit_array.tcl
# from the project's root; writes build/layout/unit_array.mag and .gds and
# prints the DRC count and the area.
#
# Each cell's 60 source units (pfet_01v8 1.0/1.0) are four segments of 15
# fingers. Segments stand in 4 rows of 15 columns: cell c has column c in rows
# 0 and 2 and column 14-c in rows 1 and 3, so its four segments are point
# symmetric about the array's centre and a linear gradient in x or y cancels.
# Each column has a channel on its right with the s tracks (m3) of its two
# cells. The tracks run down to the bottom edge, which faces the switches;
# there m2 links join a cell's two tracks, and each cell has its one cascode
# (pfet_01v8_lvt, 16 fingers of 4/1.0) under its own column, so the long
# wiring is all on s and each d stays a few micrometres long. The quarter-LSB
# devices (1.0/4.0) sit in a row under the segments, and dummy units tied to
# vdd ring the sources.

set out build/layout
file mkdir $out
cd $out
file delete -force unit_array.mag unit_array.gds
drc off
load unit_array
snap internal

# geometry, in um
set NF 15                       ;# units in a segment
set columns 15
set colpitch 6.2                ;# set by the cascode and its two buses
set trackpitch 1.0              ;# m3 s tracks, 0.4 wide

# port order of the schematic
set order {vdd vbp vbc}
for {set i 0} {$i < 15} {incr i} { lappend order s$i }
for {set i 0} {$i < 15} {incr i} { lappend order d$i }

# a pin: a labelled port on metal at the array's edge
proc pin {name layer x1 y1 x2 y2} {
    global order
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# paint one layer on a rectangle, in um, offset by the tile origin (ox, oy)
set ox 0
set oy 0
proc rect {layer x1 y1 x2 y2} {
    global ox oy
    box [format %.3fum [expr {$ox + $x1}]] [format %.3fum [expr {$oy + $y1}]] \
        [format %.3fum [expr {$ox + $x2}]] [format %.3fum [expr {$oy + $y2}]]
    paint $layer
}

# a rectangle over the x range xs (a pair) from y1 to y2
proc column {layer xs y1 y2} {
    rect $layer [lindex $xs 0] $y1 [lindex $xs 1] $y2
}

# a square contact of side s centred on (x, y)
proc cut {layer x y {s 0.17}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a transistor strip: diffusion x1..x2 from y, n fingers of length l between
# regions sd long, poly from px1 to px2; returns the region centres
proc strip {gate x1 x2 y n l sd px1 px2} {
    rect pdiff $x1 $y $x2 [expr {$y + $n * ($l + $sd) + $sd}]
    set centres {}
    for {set k 0} {$k <= $n} {incr k} {
        set r [expr {$y + $k * ($l + $sd)}]
        lappend centres [expr {$r + $sd / 2.0}]
        if {$k < $n} {
            rect poly $px1 [expr {$r + $sd}] $px2 [expr {$r + $sd + $l}]
            rect $gate $x1 [expr {$r + $sd}] $x2 [expr {$r + $sd + $l}]
        }
    }
    return $centres
}

# tile-local x positions of a source column
set xs {0 1.0}              ;# source diffusion
set tap {-1.60 -1.20}       ;# n-tap under the vdd line
set vddline {-1.16 -0.87}   ;# m1, the whole column
set sbus {1.35 1.65}        ;# m1 right of the strip
set sbar {-0.60 -0.30}      ;# poly bar joining the gates
set track0 2.2              ;# first track of the channel

# and of a cascode, under its cell's column
set xc {0 4.0}              ;# cascode diffusion
set cbus {-1.30 -1.00}      ;# m1, s side
set dbus {4.30 4.60}        ;# m1, d side, down to the pin

# diffusion contacts and li straps of the region centred on y; which says
# what the strap joins: vdd, s, or all (every region of a dummy, gate too)
proc strap {y which} {
    global xs tap vddline sbus sbar
    set y1 [expr {$y - 0.15}]
    set y2 [expr {$y + 0.15}]
    set xt [expr {[lindex $tap 0] + 0.2}]
    set xv [expr {([lindex $vddline 0] + [lindex $vddline 1]) / 2.0}]
    set cy1 [expr {$y - 0.085}]
    set cy2 [expr {$y + 0.085}]
    rect pdc [expr {[lindex $xs 0] + 0.06}] $cy1 [expr {[lindex $xs 1] - 0.06}] $cy2
    if {$which in {vdd all}} {
        rect locali [lindex $tap 0] $y1 [expr {[lindex $xs 1] + 0.08}] $y2
        cut nsc $xt $y
        cut mcon $xv $y
    }
    if {$which eq "all"} {
        cut pc [expr {([lindex $sbar 0] + [lindex $sbar 1]) / 2.0}] $y
    }
    if {$which eq "s"} {
        rect locali [expr {[lindex $xs 0] - 0.08}] $y1 [lindex $sbus 1] $y2
        cut mcon [expr {([lindex $sbus 0] + [lindex $sbus 1]) / 2.0}] $y
    }
}

# gate contact at the top of a bar, up to the trunk at ytrunk (m2)
proc gate_contact {bar ytop ytrunk} {
    lassign $bar b1 b2
    set xm [expr {($b1 + $b2) / 2.0}]
    rect poly [expr {$b1 - 0.05}] [expr {$ytop + 0.25}] [expr {$b2 + 0.05}] [expr {$ytop + 0.65}]
    rect poly $b1 [expr {$ytop - 0.1}] $b2 [expr {$ytop + 0.65}]
    cut pc $xm [expr {$ytop + 0.45}]
    rect locali [expr {$xm - 0.165}] [expr {$ytop + 0.285}] [expr {$xm + 0.165}] [expr {$ytop + 1.1}]
    cut mcon $xm [expr {$ytop + 0.955}]
    rect metal1 $b1 [expr {$ytop + 0.81}] $b2 [expr {$ytrunk + 0.4}]
    rect via1 [expr {$xm - 0.13}] [expr {$ytrunk + 0.07}] [expr {$xm + 0.13}] [expr {$ytrunk + 0.33}]
}

# an m2 stub from a bus (m1) at y to a track (m3) at tile-local x
proc stub {bus y track} {
    lassign $bus b1 b2
    set xm [expr {($b1 + $b2) / 2.0}]
    rect metal2 [expr {min($b1, $track)}] [expr {$y - 0.2}] [expr {max($b2, $track + 0.4)}] [expr {$y + 0.2}]
    rect via1 [expr {$xm - 0.13}] [expr {$y - 0.13}] [expr {$xm + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$track + 0.06}] [expr {$y - 0.14}] [expr {$track + 0.34}] [expr {$y + 0.14}]
}

# a source tile at (x, y): kind unit (15 fingers, its cell's track), dummy
# (n fingers) or quarter; the tile's top, where its gate contact meets the
# vbp trunk, is returned
proc tile {x y kind n {strack ""}} {
    global ox oy xs sbus sbar tap
    set ox $x
    set oy $y
    lassign $xs s1 s2
    if {$kind eq "quarter"} {
        set rows [strip pfet $s1 $s2 -0.25 1 4.0 1.0 [lindex $sbar 0] [expr {$s2 + 0.2}]]
    } else {
        set rows [strip pfet $s1 $s2 -0.25 $n 1.0 0.6 [lindex $sbar 0] [expr {$s2 + 0.2}]]
    }
    set top [expr {[lindex $rows end] + 0.5}]
    column poly $sbar -0.25 $top
    column nsd $tap -0.25 $top
    switch $kind {
        dummy {
            foreach r $rows {
                strap $r all
            }
        }
        quarter {
            strap [lindex $rows 0] vdd
            strap [lindex $rows 1] s
            column metal1 $sbus [expr {[lindex $rows 1] - 0.3}] [expr {[lindex $rows 1] + 0.3}]
            gate_contact $sbar $top [expr {$top + 0.85}]
            stub $sbus [lindex $rows 1] $strack
        }
        unit {
            set k 0
            foreach r $rows {
                strap $r [expr {[incr k] % 2 == 1 ? "vdd" : "s"}]
            }
            column metal1 $sbus [expr {[lindex $rows 1] - 0.3}] [expr {[lindex $rows end] + 0.3}]
            gate_contact $sbar $top [expr {$top + 0.85}]
            stub $sbus [expr {[lindex $rows 7] + 0.8}] $strack
        }
    }
    return [expr {$oy + $top}]
}

# a cell's cascode at (x, y): 16 fingers with s at both ends, so that d has
# the eight inner regions; d leaves on m1 straight down, over the lower tap
# row on m2 to its pin at the bottom edge, and s on an m2 stub to the cell's
# track. Returns the top.
proc cascode {x y cell strack} {
    global ox oy xc cbus dbus sbar
    set ox $x
    set oy $y
    lassign $xc c1 c2
    set rows [strip pfetlvt $c1 $c2 0 16 1.0 0.5 [lindex $sbar 0] [expr {$c2 + 0.2}]]
    set top [expr {[lindex $rows end] + 0.5}]
    column poly $sbar 0 $top
    set k 0
    foreach r $rows {
        set y1 [expr {$r - 0.15}]
        set y2 [expr {$r + 0.15}]
        rect pdc [expr {$c1 + 0.06}] [expr {$r - 0.085}] [expr {$c2 - 0.06}] [expr {$r + 0.085}]
        if {[incr k] % 2 == 1} {
            rect locali [lindex $cbus 0] $y1 [expr {$c2 + 0.08}] $y2
            cut mcon [expr {([lindex $cbus 0] + [lindex $cbus 1]) / 2.0}] $r
        } else {
            rect locali [expr {$c1 - 0.08}] $y1 [lindex $dbus 1] $y2
            cut mcon [expr {([lindex $dbus 0] + [lindex $dbus 1]) / 2.0}] $r
        }
    }
    column metal1 $cbus [expr {[lindex $rows 0] - 0.3}] [expr {[lindex $rows end] + 0.3}]
    column metal1 $dbus -0.7 [expr {[lindex $rows end-1] + 0.3}]
    set xm [expr {([lindex $dbus 0] + [lindex $dbus 1]) / 2.0}]
    rect via1 [expr {$xm - 0.13}] -0.63 [expr {$xm + 0.13}] -0.37
    column metal2 $dbus [expr {-$y}] -0.3
    gate_contact $sbar $top [expr {$top + 0.85}]
    stub $cbus [expr {[lindex $rows 8] + 0.75}] $strack
    pin d$cell metal2 [expr {$x + [lindex $dbus 0]}] 0 [expr {$x + [lindex $dbus 1]}] 0.4
    return [expr {$oy + $top}]
}

# placement: cell of the segment in row r (0 at the top) and column c
proc cell_at {r c} {
    global columns
    expr {$r % 2 == 0 ? $c : $columns - 1 - $c}
}

# tracks in the channel right of column c: cell c's own, then that of 14-c
proc track_x {c cell} {
    global trackpitch track0
    expr {$track0 + ($cell != $c) * $trackpitch}
}

# columns: 0 is the left dummy column, 1..15 the cells' columns, 16 the right
proc col_x {col} {
    global colpitch
    expr {2.0 + $col * $colpitch}
}

# one row of tiles with its bottom near y: kind unit (tile row r), quarter or
# dummy in the cells' columns, dummies in the two outer ones; returns the
# top of the cells' tiles, where their gate contacts meet the trunk
proc tile_row {y kind n {r 0}} {
    global columns
    for {set col 0} {$col <= $columns + 1} {incr col} {
        set c [expr {$col - 1}]
        if {$kind eq "dummy" || $c < 0 || $c >= $columns} {
            set top [tile [col_x $col] $y dummy [expr {$kind eq "quarter" ? 3 : $n}]]
        } elseif {$kind eq "quarter"} {
            set top [tile [col_x $col] $y quarter 1 [track_x $c $c]]
        } else {
            set top [tile [col_x $col] $y unit $n [track_x $c [cell_at $r $c]]]
        }
        if {$col == 1} {
            set cells_top $top
        }
    }
    return $cells_top
}

# rows, from the bottom: cascodes with the vbc trunk over them, the s links,
# a dummy row, the quarter row, tile rows 3..0 and a dummy row; each source
# row's vbp trunk runs 0.85 um over its top
set ytap_low 0.9
set ycascode 2.0
for {set c 0} {$c < $columns} {incr c} {
    set ytrunk_c [cascode [col_x [expr {$c + 1}]] $ycascode $c [track_x $c $c]]
}
set ox 0
set oy 0
set nlinks 14
set linkpitch 0.8
set ytap [expr {$ytrunk_c + 1.8}]
set ylinks [expr {$ytrunk_c + 3.0}]
set ydummy [expr {$ylinks + $nlinks * $linkpitch + 1.25}]
set y [expr {[tile_row $ydummy dummy 2] + 1.75}]
set trunks [list [tile_row $y quarter 1]]
for {set r 3} {$r >= 0} {incr r -1} {
    lappend trunks [tile_row [expr {[lindex $trunks end] + 2.5}] unit $NF $r]
}
set ytop [expr {[tile_row [expr {[lindex $trunks end] + 2.5}] dummy 2] + 0.5}]
set ox 0
set oy 0

# extent
set xleft 0.0
set xright [expr {[col_x [expr {$columns + 1}]] + 2.5}]

# one n-well over every device
rect nwell [expr {[col_x 0] - 1.9}] [expr {$ytap_low - 0.6}] [expr {[col_x [expr {$columns + 1}]] + 2.0}] [expr {$ytop + 0.1}]

# n-tap rows under and over the cascodes, within the latch-up distance of
# every cascode finger
set xtap1 [expr {[col_x 0] - 1.6}]
set xtap2 [expr {[col_x [expr {$columns + 1}]] + 1.0}]
foreach yt [list $ytap_low $ytap] {
    rect nsd $xtap1 [expr {$yt - 0.25}] $xtap2 [expr {$yt + 0.25}]
    rect nsc [expr {$xtap1 + 0.12}] [expr {$yt - 0.085}] [expr {$xtap2 - 0.12}] [expr {$yt + 0.085}]
    rect locali $xtap1 [expr {$yt - 0.15}] $xtap2 [expr {$yt + 0.15}]
    rect mcon [expr {$xtap1 + 0.12}] [expr {$yt - 0.085}] [expr {$xtap2 - 0.12}] [expr {$yt + 0.085}]
    rect metal1 $xtap1 [expr {$yt - 0.15}] $xtap2 [expr {$yt + 0.15}]
}

# vdd: each column's m1 line from the upper tap row up (the two dummy
# columns' from the lower one), joined by an m2 rail over the top
set yrail [expr {$ytop + 0.5}]
for {set col 0} {$col <= $columns + 1} {incr col} {
    set x [col_x $col]
    set ybottom [expr {$col == 0 || $col == $columns + 1 ? $ytap_low : $ytap}]
    rect metal1 [expr {$x + [lindex $vddline 0]}] [expr {$ybottom - 0.15}] [expr {$x + [lindex $vddline 1]}] [expr {$yrail + 1.0}]
    rect via1 [expr {$x - 1.145}] [expr {$yrail + 0.37}] [expr {$x - 0.885}] [expr {$yrail + 0.63}]
}
rect metal2 $xleft $yrail $xright [expr {$yrail + 1.0}]

# vbp trunks (m2) over each source row and the vbc trunk over the cascodes,
# each joined to an m3 spine on the left
set xspine_p 0.3
set xspine_c 1.0
foreach t $trunks {
    rect metal2 $xspine_p [expr {$t + 0.85}] $xright [expr {$t + 1.25}]
    rect via2 [expr {$xspine_p + 0.06}] [expr {$t + 0.91}] [expr {$xspine_p + 0.34}] [expr {$t + 1.19}]
}
rect metal3 $xspine_p 0 [expr {$xspine_p + 0.4}] [expr {[lindex $trunks end] + 1.25}]
rect metal2 $xspine_c [expr {$ytrunk_c + 0.85}] $xright [expr {$ytrunk_c + 1.25}]
rect via2 [expr {$xspine_c + 0.06}] [expr {$ytrunk_c + 0.91}] [expr {$xspine_c + 0.34}] [expr {$ytrunk_c + 1.19}]
rect metal3 $xspine_c 0 [expr {$xspine_c + 0.4}] [expr {$ytrunk_c + 1.25}]

# s tracks (m3) down each channel: a cell's own track reaches the bottom edge
# past its cascode's stub, its track in column 14-c stops at the m2 link that
# joins the two
set ytracks [expr {[lindex $trunks end] - 1.5}]
set link 0
for {set c 0} {$c < $columns} {incr c} {
    set x0 [col_x [expr {$c + 1}]]
    foreach cell [lsort -unique [list $c [expr {$columns - 1 - $c}]]] {
        set x [expr {$x0 + [track_x $c $cell]}]
        if {$cell == $c} {
            rect metal3 $x 0 [expr {$x + 0.4}] $ytracks
            pin s$cell metal3 $x 0 [expr {$x + 0.4}] 0.4
        } else {
            set yl [expr {$ylinks + $link * $linkpitch}]
            incr link
            rect metal3 $x $yl [expr {$x + 0.4}] $ytracks
            set xo [expr {[col_x [expr {$cell + 1}]] + [track_x $cell $cell]}]
            rect metal2 [expr {min($x, $xo)}] $yl [expr {max($x, $xo) + 0.4}] [expr {$yl + 0.34}]
            rect via2 [expr {$x + 0.06}] [expr {$yl + 0.03}] [expr {$x + 0.34}] [expr {$yl + 0.31}]
            rect via2 [expr {$xo + 0.06}] [expr {$yl + 0.03}] [expr {$xo + 0.34}] [expr {$yl + 0.31}]
        }
    }
}

# pins: vdd on the top rail, vbp and vbc at the foot of their spines
pin vdd metal2 $xleft $yrail [expr {$xleft + 1.0}] [expr {$yrail + 1.0}]
pin vbp metal3 $xspine_p 0 [expr {$xspine_p + 0.4}] 0.4
pin vbc metal3 $xspine_c 0 [expr {$xspine_c + 0.4}] 0.4

select top cell
puts "area: [format %.1f [expr {($xright - $xleft) * ($yrail + 1.0)}]] um2 ([format %.2f [expr {$xright - $xleft}]] x [format %.2f [expr {$yrail + 1.0}]] um)"
drc on
drc check
drc catchup
set count [drc list count total]
puts "drc errors: $count"
if {$count > 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] at [lrange $boxes 0 2]"
    }
}
save unit_array
gds write unit_array
quit -noprompt
