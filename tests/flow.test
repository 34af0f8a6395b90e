package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow flow_reports.tcl]
set cases [file join $here cases]

proc case_text {name} {
    global cases
    return [flowreport::read_text [file join $cases $name]]
}

# routing
test route-log {last router iteration and last antenna check} -body {
    flowreport::route_log_violations [case_text flow_route_log.txt]
} -result {2 1}

test route-report {two markers in the DRC report} -body {
    flowreport::drc_report_violations [case_text flow_route_drc.rpt]
} -result 2

test route-report-empty {an empty DRC report has no violations} -body {
    flowreport::drc_report_violations ""
} -result 0

test route-clean {a clean log and an empty report} -body {
    set log [string map {{violations = 2.} {violations = 0.} {Found 1 net} {Found 0 net}} [case_text flow_route_log.txt]]
    flowreport::route_violations $log ""
} -result 0

test route-total {router violations and antenna nets add up} -body {
    flowreport::route_violations [case_text flow_route_log.txt] [case_text flow_route_drc.rpt]
} -result 3

test route-larger-report {the report holds more than the log} -body {
    set log [string map {{violations = 2.} {violations = 1.}} [case_text flow_route_log.txt]]
    flowreport::route_violations $log [case_text flow_route_drc.rpt]
} -result 3

test route-larger-log {the log holds more than the report} -body {
    set report [join [lrange [split [case_text flow_route_drc.rpt] \n] 0 2] \n]
    flowreport::route_violations [case_text flow_route_log.txt] $report
} -result 3

test route-unfinished {a log cut before the end of detailed routing} -body {
    set lines [split [case_text flow_route_log.txt] \n]
    flowreport::route_log_violations [join [lrange $lines 0 [expr {[lsearch -glob $lines {*DRT-0198*}] - 1}]] \n]
} -returnCodes error -match glob -result {*no end of detailed routing*}

test route-no-antenna {a log without the antenna check} -body {
    flowreport::route_log_violations [join [lsearch -all -inline -not -glob [split [case_text flow_route_log.txt] \n] {*ANT-0002*}] \n]
} -returnCodes error -match glob -result {*no antenna count*}

test route-garbled {a count that is not a number} -body {
    flowreport::route_log_violations [string map {{violations = 2.} {violations = two.}} [case_text flow_route_log.txt]]
} -returnCodes error -match glob -result {*no violation count*}

test route-report-garbled {a stray line in the DRC report} -body {
    flowreport::drc_report_violations "[case_text flow_route_drc.rpt]Segmentation fault\n"
} -returnCodes error -match glob -result {*unexpected line*Segmentation fault*}

test route-missing {a missing route log} -body {
    flowreport::read_text [file join $cases flow_no_such_route.txt]
} -returnCodes error -match glob -result {*is missing*}

# timing
test slacks-known {setup and hold at each corner, with a negative hold} -body {
    flowreport::slacks [case_text flow_sta.txt] {slow fast}
} -result {slow {setup 14.1281 hold 3.2943} fast {setup 15.4127 hold -0.0521}}

test slacks-fast-first {the corners in the other order} -body {
    set text [case_text flow_sta.txt]
    set split [string first "OpenSTA" $text 10]
    flowreport::slacks "[string range $text $split end]\n[string range $text 0 $split-1]" {slow fast}
} -result {slow {setup 14.1281 hold 3.2943} fast {setup 15.4127 hold -0.0521}}

test slacks-missing-corner {only one corner timed} -body {
    set text [case_text flow_sta.txt]
    flowreport::slacks [string range $text 0 [string first "OpenSTA" $text 10]-1] {slow fast}
} -returnCodes error -match glob -result {*no setup slack at fast*}

test slacks-missing-hold {no hold slack} -body {
    flowreport::slacks [string map {{worst slack min 3.2943} {}} [case_text flow_sta.txt]] {slow fast}
} -returnCodes error -match glob -result {*no hold slack at slow*}

test slacks-infinite {an unconstrained design reports INF} -body {
    flowreport::slacks [string map {{max 15.4127} {max INF}} [case_text flow_sta.txt]] {slow fast}
} -returnCodes error -match glob -result {*max slack at fast is 'INF'*}

test slacks-garbled {a slack that is not a number} -body {
    flowreport::slacks [string map {{min 3.2943} {min 3.29.43}} [case_text flow_sta.txt]] {slow fast}
} -returnCodes error -match glob -result {*min slack at slow is '3.29.43'*}

test slacks-twice {a corner timed twice} -body {
    set text [case_text flow_sta.txt]
    flowreport::slacks $text$text {slow fast}
} -returnCodes error -match glob -result {*corner slow is timed twice*}

test slacks-no-corner {a slack before any corner line} -body {
    flowreport::slacks "worst slack max 1.0\nworst slack min 1.0\n" {slow fast}
} -returnCodes error -match glob -result {*before any corner*}

test slacks-sta-error {an OpenSTA error stops the reading} -body {
    flowreport::slacks "[case_text flow_sta.txt]Error: nosval_trim_reg.sdc line 6, port 'trim_x' not found.\n" {slow fast}
} -returnCodes error -match glob -result {*OpenSTA reported 'Error:*}

test slacks-empty {empty OpenSTA output} -body {
    flowreport::slacks "" {slow fast}
} -returnCodes error -match glob -result {*no setup slack at slow*}

cleanupTests
