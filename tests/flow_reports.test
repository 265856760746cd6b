# Tests of scripts/flow_reports.tcl on hand-written log excerpts

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_reports.tcl]
set cases [file join $here cases]

proc case {name} {
    flow_reports::read_file [file join $::cases $name]
}

set names {setup_slack hold_slack slew_violations capacitance_violations}

# Detailed route

test drc-clean "a clean route counts no violations" -body {
    flow_reports::route_drc [case flow_route_clean.log] [case flow_route_empty.rpt]
} -result 0

test drc-left "the last iteration's count is taken, not the first" -body {
    flow_reports::route_drc [case flow_route_left.log] [case flow_route_two.rpt]
} -result 2

test drc-disagree "a count that the report does not hold is refused" -body {
    flow_reports::route_drc [case flow_route_left.log] [case flow_route_empty.rpt]
} -returnCodes error -result "flow_reports: the router counts 2 violations, its report holds 0"

test drc-unfinished "a route that did not complete is refused" -body {
    flow_reports::route_drc [case flow_route_unfinished.log] [case flow_route_empty.rpt]
} -returnCodes error -result "flow_reports: detailed routing did not complete"

test drc-no-count "a log without a count is refused" -body {
    flow_reports::route_drc "\[INFO DRT-0198\] Complete detail routing." ""
} -returnCodes error -result "flow_reports: no violation count in the detailed-route log"

test drc-missing-file "a missing report is refused" -body {
    case no_such_report.rpt
} -returnCodes error -match glob -result "flow_reports: no file *no_such_report.rpt"

# Antennas

test antenna-clean "a clean check counts no nets" -body {
    flow_reports::antenna_nets [case flow_route_clean.log]
} -result 0

test antenna-last "the last check after repair is taken" -body {
    flow_reports::antenna_nets [case flow_route_left.log]
} -result 1

test antenna-none "a log without an antenna check is refused" -body {
    flow_reports::antenna_nets [case flow_route_unfinished.log]
} -returnCodes error -result "flow_reports: no antenna check in the log"

# Parasitics

test annotation-clean "the tree's dummy loads are no missing parasitics" -body {
    flow_reports::unannotated [case flow_annotation_clean.txt]
} -result {}

test annotation-missing "a driver without parasitics is named" -body {
    flow_reports::unannotated [case flow_annotation_missing.txt]
} -result {_412_/X}

test annotation-short "a list shorter than its count is refused" -body {
    flow_reports::unannotated "Found 2 unannotated drivers.\n clkload0/Y\n"
} -returnCodes error -match glob -result "flow_reports: the report counts 2 *"

test annotation-garbled "a report without a count is refused" -body {
    flow_reports::unannotated [case flow_sta.log]
} -returnCodes error -result "flow_reports: no annotation count in the report"

# Figures and slacks

test figures-read "figures are read among warnings, with their signs" -body {
    set figures [flow_reports::figures [case flow_sta.log] $names]
    list [dict get $figures setup_slack] [dict get $figures hold_slack] [dict get $figures capacitance_violations]
} -result {0.2875 -0.0312 2}

test figures-garbled "a figure that is not a number is refused" -body {
    flow_reports::figures [case flow_sta_garbled.log] $names
} -returnCodes error -result "flow_reports: setup_slack is 'INF', not a number"

test figures-twice "a figure printed twice is refused" -body {
    flow_reports::figures [case flow_sta_twice.log] $names
} -returnCodes error -result "flow_reports: expected one line 'setup_slack = number'"

test figures-missing "a missing figure is refused" -body {
    flow_reports::figures "setup_slack = 0.1" $names
} -returnCodes error -result "flow_reports: expected one line 'hold_slack = number'"

test slack-untimed "a slack beyond the period means nothing was timed" -body {
    flow_reports::slack 1e+30 10.0
} -returnCodes error -match glob -result "flow_reports: slack * is no timed path's"

test slack-negative "a negative slack within the period passes as it is" -body {
    flow_reports::slack -0.25 10.0
} -result -0.25

test least-first "the worst slack is found when it comes first" -body {
    flow_reports::least {-0.12 0.31}
} -result -0.12

test least-second "the worst slack is found when it comes second" -body {
    flow_reports::least {0.31 -0.12}
} -result -0.12

test least-positive "the smaller of two positive slacks is the worst" -body {
    flow_reports::least {0.6 0.2}
} -result 0.2

test least-empty "no slack to pick from is refused" -body {
    flow_reports::least {}
} -returnCodes error -result "flow_reports: nothing to pick a worst from"

cleanupTests
