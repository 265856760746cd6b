#!/usr/bin/env tclsh
# Datasheet plots from the logs and tables of signoff runs, drawn as SVG and
# converted to PNG with ImageMagick:
#   tclsh scripts/plots.tcl dnl PNG RUN...
#   tclsh scripts/plots.tcl settle PNG RUN
#   tclsh scripts/plots.tcl spectrum PNG FILE [LABEL]

set plots_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $plots_root scripts measure.tcl]
source [file join $plots_root benches schedule.tcl]

namespace eval plots {
    variable root $::plots_root
    variable font "DejaVu Sans"
    variable colours {#1f5fa8 #d9661f #2e8b3a #8e44ad #7f7f7f #b8860b}
}

# Reading runs

# Calibration logs of a run folder as {corner sample path}, sorted tt, ss, ff
# and then by name. signoff keeps each run in spec/calibration/CORNER or
# spec/calibration/CORNER_sample_N.
proc plots::calibration_logs {run} {
    set logs {}
    foreach folder [glob -nocomplain -type d -directory [file join $run spec calibration] *] {
        set name [file tail $folder]
        if {![regexp {^(.+?)(?:_sample_([0-9]+))?$} $name -> corner sample]} {
            continue
        }
        set log [file join $folder command.log]
        if {![file readable $log]} {
            error "plots: $folder has no command.log"
        }
        lappend logs [list $corner [expr {$sample eq "" ? 0 : $sample}] $log]
    }
    if {[llength $logs] == 0} {
        error "plots: no calibration runs under $run"
    }
    return [lsort -command plots::by_corner $logs]
}

proc plots::corner_rank {corner} {
    set rank [lsearch -exact {tt ss ff} $corner]
    return [expr {$rank < 0 ? 3 : $rank}]
}

proc plots::by_corner {a b} {
    lassign $a corner_a sample_a
    lassign $b corner_b sample_b
    set order [expr {[plots::corner_rank $corner_a] - [plots::corner_rank $corner_b]}]
    if {$order == 0} {
        set order [string compare $corner_a $corner_b]
    }
    if {$order == 0} {
        set order [expr {$sample_a - $sample_b}]
    }
    return $order
}

# The DNL lines of one calibration log, '# dnl after trim' and '# dnl
# untrimmed', 15 numbers each, as a dict with trimmed and untrimmed
proc plots::read_dnl {path} {
    if {![file readable $path]} {
        error "plots: no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set result {}
    foreach line [split $text "\n"] {
        foreach {prefix key} {"# dnl after trim " trimmed "# dnl untrimmed " untrimmed} {
            if {![string match "$prefix*" $line]} {
                continue
            }
            if {[dict exists $result $key]} {
                error "plots: $path has two '[string trim $prefix]' lines"
            }
            set values [regexp -all -inline {\S+} [string range $line [string length $prefix] end]]
            if {[llength $values] != 15} {
                error "plots: $path: '[string trim $prefix]' has [llength $values] values, not 15"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "plots: $path: '$value' is not a number"
                }
            }
            dict set result $key $values
        }
    }
    foreach {key prefix} {trimmed "# dnl after trim" untrimmed "# dnl untrimmed"} {
        if {![dict exists $result $key]} {
            error "plots: $path has no '$prefix' line"
        }
    }
    return $result
}

# The settle bench's table at ss, 125 C in a run folder
proc plots::settle_table {run} {
    set folders [glob -nocomplain -type d -directory [file join $run spec settle] ss_temp_125*]
    if {[llength $folders] != 1} {
        error "plots: [llength $folders] settle runs at ss, 125 C under $run, expected one"
    }
    return [file join [lindex $folders 0] settle.txt]
}

# Full-scale steps of the settle bench: for each, {from to times values final}
# with times from the falling clock edge that latches the step, and the
# end-point LSB of the run's held levels.
proc plots::fullscale_steps {times values} {
    set hold [expr {$schedule::settle_cycles * $schedule::period}]
    set levels {}
    set steps {}
    set previous ""
    foreach event [schedule::settle_events] {
        lassign $event n code
        set begin [schedule::fall $n]
        set end [expr {$begin + $hold}]
        set final [measure::window_mean $times $values [expr {$end - 4.5e-9}] [expr {$end - 0.5e-9}]]
        dict set levels $code $final
        if {$previous ne "" && abs($code - $previous) == 1023} {
            set relative {}
            set picked {}
            foreach t $times v $values {
                if {$t >= $begin && $t <= $end} {
                    lappend relative [expr {$t - $begin}]
                    lappend picked $v
                }
            }
            lappend steps [list $previous $code $relative $picked $final]
        }
        set previous $code
    }
    if {[llength $steps] == 0} {
        error "plots: the settle sequence holds no full-scale step"
    }
    return [list $steps [expr {abs([measure::endpoint_lsb $levels])}]]
}

# A spectrum as two columns, bin and dBFS; lines starting with # are comments
proc plots::read_spectrum {path} {
    if {![file readable $path]} {
        error "plots: no spectrum $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set bins {}
    set levels {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "plots: $path line $row has [llength $fields] fields, expected bin and dBFS"
        }
        lassign $fields bin level
        if {![string is double -strict $bin] || ![string is double -strict $level]} {
            error "plots: $path line $row is not two numbers"
        }
        if {[llength $bins] > 0 && $bin <= [lindex $bins end]} {
            error "plots: $path line $row: bins must rise"
        }
        lappend bins $bin
        lappend levels $level
    }
    if {[llength $bins] < 2} {
        error "plots: $path holds fewer than two bins"
    }
    return [list $bins $levels]
}

# Drawing

proc plots::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

proc plots::text {x y words {size 12} {anchor start} {weight normal}} {
    variable font
    format {<text x="%.1f" y="%.1f" font-family="%s" font-size="%s" font-weight="%s" text-anchor="%s" fill="#000000">%s</text>} \
        $x $y $font $size $weight $anchor [plots::escape $words]
}

# ImageMagick's own SVG renderer draws a stroke only where the fill is a
# colour, and ignores dash patterns, so every line is drawn as straight
# segments filled with their own colour, and dashes as short segments.
proc plots::segment {x0 y0 x1 y1 colour width} {
    format {<path fill="%s" stroke="%s" stroke-width="%s" d="M%.1f %.1fL%.1f %.1f"/>} \
        $colour $colour $width $x0 $y0 $x1 $y1
}

proc plots::line {x0 y0 x1 y1 colour {width 1} {dash ""}} {
    if {$dash eq ""} {
        return [plots::segment $x0 $y0 $x1 $y1 $colour $width]
    }
    lassign [split $dash ,] on off
    set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
    set pieces {}
    for {set s 0.0} {$s < $length} {set s [expr {$s + $on + $off}]} {
        set e [expr {min($s + $on, $length)}]
        lappend pieces [plots::segment \
            [expr {$x0 + ($x1 - $x0) * $s / $length}] [expr {$y0 + ($y1 - $y0) * $s / $length}] \
            [expr {$x0 + ($x1 - $x0) * $e / $length}] [expr {$y0 + ($y1 - $y0) * $e / $length}] $colour $width]
    }
    return [join $pieces "\n"]
}

# Round tick values about count apart over [low, high]
proc plots::ticks {low high count} {
    set raw [expr {($high - $low) / double($count)}]
    set magnitude [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw} {
            break
        }
    }
    set ticks {}
    set first [expr {ceil($low / $step - 1e-9) * $step}]
    for {set value $first} {$value <= $high + 1e-9 * $step} {set value [expr {$value + $step}]} {
        lappend ticks [expr {abs($value) < 1e-12 * $step ? 0.0 : $value}]
    }
    return $ticks
}

proc plots::label {value} {
    format %.6g $value
}

# One panel: a dict of box {x y width height}, x and y as {low high},
# xlabel, ylabel, heading, series (dicts of points, colour, width, dash,
# markers) and optional xticks. Values outside the ranges are clipped to them.
proc plots::panel {spec} {
    lassign [dict get $spec box] left top width height
    lassign [dict get $spec x] xlow xhigh
    lassign [dict get $spec y] ylow yhigh
    set px [list apply {{left width xlow xhigh x} {
        expr {$left + $width * (min(max($x, $xlow), $xhigh) - $xlow) / ($xhigh - $xlow)}
    }} $left $width $xlow $xhigh]
    set py [list apply {{top height ylow yhigh y} {
        expr {$top + $height - $height * (min(max($y, $ylow), $yhigh) - $ylow) / ($yhigh - $ylow)}
    }} $top $height $ylow $yhigh]

    set out {}
    set bottom [expr {$top + $height}]
    set right [expr {$left + $width}]
    set xticks [expr {[dict exists $spec xticks] ? [dict get $spec xticks] : [plots::ticks $xlow $xhigh 6]}]
    foreach tick $xticks {
        set x [{*}$px $tick]
        lappend out [plots::line $x $top $x $bottom #e4e4e4]
        lappend out [plots::line $x $bottom $x [expr {$bottom + 4}] #000000]
        lappend out [plots::text $x [expr {$bottom + 17}] [plots::label $tick] 11 middle]
    }
    set yticks [expr {[dict exists $spec yticks] ? [dict get $spec yticks] : [plots::ticks $ylow $yhigh 5]}]
    foreach tick $yticks {
        set y [{*}$py $tick]
        lappend out [plots::line $left $y $right $y #e4e4e4]
        lappend out [plots::line [expr {$left - 4}] $y $left $y #000000]
        lappend out [plots::text [expr {$left - 7}] [expr {$y + 4}] [plots::label $tick] 11 end]
    }
    foreach {x0 y0 x1 y1} [list $left $top $right $top $right $top $right $bottom \
            $right $bottom $left $bottom $left $bottom $left $top] {
        lappend out [plots::segment $x0 $y0 $x1 $y1 #000000 1]
    }
    lappend out [plots::text [expr {$left + $width / 2.0}] [expr {$bottom + 36}] [dict get $spec xlabel] 12 middle]
    # the renderer drops rotated text, so the y label sits above the axis
    lappend out [plots::text [expr {$left - 40}] [expr {$top - 8}] [dict get $spec ylabel] 12]
    if {[dict exists $spec heading]} {
        lappend out [plots::text [expr {$left + $width / 2.0}] [expr {$top - 8}] [dict get $spec heading] 12 middle bold]
    }

    foreach series [dict get $spec series] {
        set colour [dict get $series colour]
        set stroke [expr {[dict exists $series width] ? [dict get $series width] : 1.5}]
        set dash [expr {[dict exists $series dash] ? [dict get $series dash] : ""}]
        set points {}
        foreach {x y} [dict get $series points] {
            if {$x < $xlow || $x > $xhigh} {
                continue
            }
            lappend points [format %.1f,%.1f [{*}$px $x] [{*}$py $y]]
        }
        if {$stroke > 0} {
            foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
                lappend out [plots::line {*}[split $from ,] {*}[split $to ,] $colour $stroke $dash]
            }
        }
        if {[dict exists $series markers] && [dict get $series markers]} {
            foreach point $points {
                lassign [split $point ,] x y
                lappend out [format {<circle cx="%s" cy="%s" r="2.5" fill="%s"/>} $x $y $colour]
            }
        }
    }
    return [join $out "\n"]
}

# Legend entries as {colour words dash}, one a row from x, y
proc plots::legend {x y entries} {
    set out {}
    foreach entry $entries {
        lassign $entry colour words dash
        lappend out [plots::line $x [expr {$y - 4}] [expr {$x + 22}] [expr {$y - 4}] $colour 2 $dash]
        lappend out [plots::text [expr {$x + 28}] $y $words 11]
        set y [expr {$y + 16}]
    }
    return [join $out "\n"]
}

# SVG of the given parts under title lines, then a small palette PNG
proc plots::write_png {path width height titles parts} {
    set svg [list [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d">} \
        $width $height $width $height] \
        [format {<rect x="0" y="0" width="%d" height="%d" fill="#ffffff"/>} $width $height]]
    set y 20
    set weight bold
    foreach title $titles {
        lappend svg [plots::text 12 $y $title [expr {$weight eq "bold" ? 14 : 11}] start $weight]
        set weight normal
        incr y 16
    }
    lappend svg {*}$parts "</svg>"

    # the SVG stays in build/plots, so only the PNG lands beside the datasheet
    set folder [file join $plots::root build plots]
    file mkdir $folder
    set svg_path [file join $folder [file rootname [file tail $path]].svg]
    set handle [open $svg_path w]
    puts $handle [join $svg "\n"]
    close $handle
    exec magick -background white $svg_path -flatten -strip -colors 64 PNG8:$path
    if {[file size $path] > 100000} {
        error "plots: $path is [file size $path] bytes, over 100 kB"
    }
    puts "wrote $path ([expr {[file size $path] / 1024}] kB) from $svg_path"
}

proc plots::range {values margin} {
    set sorted [lsort -real $values]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    set span [expr {$high - $low}]
    return [list [expr {$low - $margin * $span}] [expr {$high + $margin * $span}]]
}

# Plots

proc plots::dnl_plot {png runs} {
    variable colours
    set logs {}
    foreach run $runs {
        lappend logs {*}[plots::calibration_logs $run]
    }
    set logs [lsort -command plots::by_corner $logs]

    set corners {}
    set all {}
    foreach log $logs {
        lassign $log corner sample path
        set dnl [plots::read_dnl $path]
        dict lappend corners $corner [list $sample $dnl]
        lappend all {*}[dict get $dnl trimmed] {*}[dict get $dnl untrimmed]
    }
    set limit [expr {max(0.6, ceil(10 * [lindex [lsort -real [lmap value $all {expr {abs($value)}}]] end] + 1) / 10.0)}]

    set count [dict size $corners]
    set width [expr {max(660, 60 + 250 * $count)}]
    set height 330
    set parts {}
    set left [expr {($width - 250 * $count + 50) / 2}]
    set transitions {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend transitions $k
    }
    dict for {corner samples} $corners {
        set series {}
        foreach kind {untrimmed trimmed} colour [list [lindex $colours 1] [lindex $colours 0]] {
            foreach entry $samples {
                lassign $entry sample dnl
                set points {}
                foreach k $transitions value [dict get $dnl $kind] {
                    lappend points $k $value
                }
                lappend series [dict create points $points colour $colour width 1 markers 1]
            }
        }
        foreach bound {0.5 -0.5} {
            lappend series [dict create points [list 1 $bound 15 $bound] colour #c0392b width 1 dash "5,3"]
        }
        set samples_text [expr {[llength $samples] == 1 ? "1 sample" : "[llength $samples] samples"}]
        lappend parts [plots::panel [dict create box [list $left 86 200 180] x {0.5 15.5} \
            y [list -$limit $limit] xticks {1 3 5 7 9 11 13 15} xlabel "MSB transition k" \
            ylabel "DNL (LSB)" heading "$corner, $samples_text" series $series]]
        incr left 250
    }
    lappend parts [plots::legend 20 [expr {$height - 4}] [list \
        [list [lindex $colours 0] "after trim"] [list [lindex $colours 1] "untrimmed (every trim at code 8)"] \
        [list #c0392b "dnl_msb limit, 0.5 LSB" "5,3"]]]
    plots::write_png $png $width [expr {$height + 40}] [list \
        "DNL at the 15 MSB transitions (code 64k-1 to 64k), calibration bench" \
        "from [join $runs {, }]"] $parts
}

proc plots::settle_plot {png run} {
    variable colours
    set path [plots::settle_table $run]
    set table [measure::read_table $path]
    lassign [plots::fullscale_steps [measure::column $table time] [measure::column $table vdiff]] steps lsb

    set full {}
    set error {}
    set legend {}
    set index 0
    foreach step $steps {
        lassign $step from to times values final
        set colour [lindex $colours $index]
        set points {}
        set deviations {}
        foreach t $times v $values {
            lappend points [expr {$t * 1e9}] $v
            lappend deviations [expr {$t * 1e9}] [expr {($v - $final) / $lsb}]
        }
        lappend full [dict create points $points colour $colour]
        lappend error [dict create points $deviations colour $colour]
        lappend legend [list $colour "code $from to $to"]
        incr index
    }
    set limit_line [dict create points {8 -1e9 8 1e9} colour #c0392b width 1 dash "5,3"]
    set band {}
    foreach bound {0.5 -0.5} {
        lappend band [dict create points [list 0 $bound 20 $bound] colour #7f7f7f width 1 dash "2,2"]
    }
    lassign [plots::range [lmap {t v} [join [lmap s $full {dict get $s points}]] {set v}] 0.08] low high
    set parts [list \
        [plots::panel [dict create box {80 86 330 200} x {0 30} y [list $low $high] \
            xlabel "time from the latching clock edge (ns)" ylabel "outp - outn (V)" \
            heading "full-scale steps" series [list {*}$full $limit_line]]] \
        [plots::panel [dict create box {520 86 330 200} x {0 20} y {-3 3} \
            xlabel "time from the latching clock edge (ns)" ylabel "error (LSB)" \
            heading "error from the settled level" series [list {*}$error {*}$band $limit_line]]]]
    lappend legend [list #7f7f7f "0.5 LSB band" "2,2"] [list #c0392b "settle_fullscale limit, 8 ns" "5,3"]
    lappend parts [plots::legend 90 340 [lrange $legend 0 1]] [plots::legend 530 340 [lrange $legend 2 end]]
    plots::write_png $png 880 380 [list \
        "Full-scale settling at ss, 1.7 V, 125 C, settle bench" \
        "from [file dirname $path] (LSB [format %.3f [expr {$lsb * 1e3}]] mV)"] $parts
}

proc plots::spectrum_plot {png path label} {
    lassign [plots::read_spectrum $path] bins levels
    set points {}
    foreach bin $bins level $levels {
        lappend points $bin $level
    }
    set floor [expr {max(-160, min(-100, 20 * int(floor([lindex [lsort -real $levels] 0] / 20.0)) - 20))}]
    set yticks {}
    for {set level $floor} {$level <= 0} {incr level 20} {
        lappend yticks $level
    }
    set parts [list [plots::panel [dict create box {80 76 700 230} \
        x [list [lindex $bins 0] [lindex $bins end]] y [list $floor 0] yticks $yticks \
        xlabel "FFT bin" ylabel "level (dBFS)" \
        series [list [dict create points $points colour [lindex $plots::colours 0] width 1]]]]]
    plots::write_png $png 820 360 [list \
        "Sine spectrum of the model$label" "from $path"] $parts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh scripts/plots.tcl dnl PNG RUN... | settle PNG RUN | spectrum PNG FILE \[LABEL\]"
    lassign $argv kind png
    if {[llength $argv] < 3} {
        puts stderr $usage
        exit 2
    }
    if {[catch {
        switch -- $kind {
            dnl {plots::dnl_plot $png [lrange $argv 2 end]}
            settle {plots::settle_plot $png [lindex $argv 2]}
            spectrum {
                set label [expr {[llength $argv] > 3 ? ", [lindex $argv 3]" : ""}]
                plots::spectrum_plot $png [lindex $argv 2] $label
            }
            default {error $usage}
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
