# Known-answer tests of measure/flow.tcl on typed-in report excerpts
source [file join $root measure flow.tcl]
set cases [file join $root tests cases]
set slow [file join $cases flow_slow.rpt]
set fast [file join $cases flow_fast.rpt]

# setup is worst at slow, hold at fast: each worst is picked in both orders
foreach order [list [list $slow $fast] [list $fast $slow]] {
    set worst [flow::timing $order]
    check_near "worst setup, [file tail [lindex $order 0]] first" [dict get $worst setup] 78.194 1e-9
    check_near "worst hold, [file tail [lindex $order 0]] first" [dict get $worst hold] 0.0998 1e-9
}
set slow_only [flow::corner $slow]
check_near "hold at slow alone" [dict get $slow_only hold] 0.3081 1e-9
check "cells without fill" {[dict get $slow_only cells] == 293}
check_near "cell area" [dict get $slow_only area] 4137 1e-9

check_error "one corner only" { flow::timing [list $slow] }
check_error "infinite slack" { flow::timing [list $slow [file join $cases flow_unconstrained.rpt]] }
check_error "garbled slack" { flow::timing [list $slow [file join $cases flow_garbled.rpt]] }
check_error "no hold slack" { flow::timing [list [file join $cases flow_no_hold.rpt] $slow] }
check_error "missing report" { flow::timing [list $slow [file join $cases none.rpt]] }

# routing: two violations in the report and at the end of the log; none in a clean run
set drc [file join $cases flow_route_drc.rpt]
set log [file join $cases flow_route.log]
set clean_drc [file join $cases flow_route_clean_drc.rpt]
set clean_log [file join $cases flow_route_clean.log]
check "two violations" {[flow::route_violations $drc $log] == 2}
check "clean route" {[flow::route_violations $clean_drc $clean_log] == 0}
check_error "report and log disagree" { flow::route_violations $drc $clean_log }
check_error "empty report with violations in the log" { flow::route_violations $clean_drc $log }
check_error "garbled report" { flow::route_violations [file join $cases flow_route_garbled.rpt] $log }
check_error "routing stopped" { flow::route_violations $clean_drc [file join $cases flow_route_stopped.log] }
check_error "missing report" { flow::route_violations [file join $cases none.rpt] $clean_log }
check_error "missing log" { flow::route_violations $clean_drc [file join $cases none.log] }
