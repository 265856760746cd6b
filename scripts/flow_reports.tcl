# Figures of the logic's OpenROAD flow from its logs and OpenSTA's output

namespace eval flow_reports {
    namespace export *
}

proc flow_reports::read_file {path} {
    if {![file exists $path]} {
        error "flow_reports: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Detailed-route DRC violations left. The router's last count must agree
# with the markers in its DRC report, which is empty when none are left.
proc flow_reports::route_drc {log_text report_text} {
    if {![regexp {\[INFO DRT-0198\] Complete detail routing} $log_text]} {
        error "flow_reports: detailed routing did not complete"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $log_text]
    if {[llength $counts] == 0} {
        error "flow_reports: no violation count in the detailed-route log"
    }
    set last [lindex $counts end]
    set markers [llength [regexp -all -inline -line {^\s*violation type:} $report_text]]
    if {$markers != $last} {
        error "flow_reports: the router counts $last violations, its report holds $markers"
    }
    return $last
}

# Nets that break the antenna rule after the last check_antennas
proc flow_reports::antenna_nets {log_text} {
    set counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $log_text]
    if {[llength $counts] == 0} {
        error "flow_reports: no antenna check in the log"
    }
    return [lindex $counts end]
}

# Drivers without parasitics in report_parasitic_annotation's list. The tree
# builder's dummy loads (clkload*) drive no net and are left out.
proc flow_reports::unannotated {report_text} {
    if {![regexp -line {^Found (\d+) unannotated drivers\.$} $report_text -> count]} {
        error "flow_reports: no annotation count in the report"
    }
    set pins [regexp -all -inline -line {^ (\S+)$} $report_text]
    set listed {}
    foreach {line pin} $pins {
        lappend listed $pin
    }
    if {[llength $listed] != $count} {
        error "flow_reports: the report counts $count unannotated drivers and lists [llength $listed]"
    }
    return [lsearch -all -inline -not -glob $listed clkload*]
}

# Lines "name = number" into a dict; each expected name exactly once
proc flow_reports::figures {text names} {
    set found {}
    foreach name $names {
        set matches [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $matches] != 2} {
            error "flow_reports: expected one line '$name = number'"
        }
        set value [lindex $matches 1]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "flow_reports: $name is '$value', not a number"
        }
        dict set found $name $value
    }
    return $found
}

# A worst slack that is not finite or exceeds the period means that no path
# was timed.
proc flow_reports::slack {value period} {
    if {![string is double -strict $value] || abs($value) >= $period} {
        error "flow_reports: slack '$value' ns is no timed path's"
    }
    return $value
}

# The least of a list, for the worst slack over corners
proc flow_reports::least {numbers} {
    if {[llength $numbers] == 0} {
        error "flow_reports: nothing to pick a worst from"
    }
    return [tcl::mathfunc::min {*}$numbers]
}
