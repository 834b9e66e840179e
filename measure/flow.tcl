# Figures of the logic's flow from its reports: worst slacks over the corners, routing violations.
namespace eval flow {}

proc flow::read_text {path} {
    if {![file exists $path]} { error "no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::number {text pattern what path} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} { error "$path: expected one line of $what, found [expr {[llength $found] / 2}]" }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *n* $value] || abs($value) > 1e6} {
        error "$path: $what is not a finite number: $value"
    }
    return $value
}

# one OpenSTA report a corner: worst setup and hold slack, cells without fill, cell area
proc flow::corner {path} {
    set text [read_text $path]
    set setup [number $text {^worst slack max (\S+)$} "setup slack" $path]
    set hold [number $text {^worst slack min (\S+)$} "hold slack" $path]
    set area [number $text {^Design area (\S+) um\^2} "design area" $path]
    set total [number $text {^\s*Total\s+(\d+)\s+\S+$} "cell total" $path]
    set fill 0
    if {[regexp -line {^\s*Fill cell\s+(\d+)\s+\S+$} $text -> fill]} {}
    return [dict create setup $setup hold $hold area $area cells [expr {$total - $fill}]]
}

# worst over the corners' reports
proc flow::timing {paths} {
    if {[llength $paths] < 2} { error "expected the reports of two corners at least" }
    set worst {}
    foreach path $paths {
        set corner [corner $path]
        if {$worst eq ""} {
            set worst $corner
            continue
        }
        foreach key {setup hold} {
            dict set worst $key [expr {min([dict get $worst $key], [dict get $corner $key])}]
        }
    }
    return $worst
}

# violations in the detailed router's report, which must agree with the count in its log
proc flow::route_violations {report log} {
    set text [read_text $report]
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox = )} $line]} {
            error "$report: unexpected line: $line"
        }
    }
    set log_text [read_text $log]
    if {![regexp {Complete detail routing} $log_text]} { error "$log: detailed routing did not complete" }
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.$} $log_text]
    if {![llength $counts]} { error "$log: no violation count" }
    set final [lindex $counts end]
    if {$final != $count} { error "$report holds $count violations, $log ends with $final" }
    return $count
}

proc flow::figures {work} {
    set base {ihp-sg13g2 column_logic base}
    set timing [timing [list [file join $work timing slow.rpt] [file join $work timing fast.rpt]]]
    set violations [route_violations [file join $work reports {*}$base 5_route_drc.rpt] \
        [file join $work logs {*}$base 5_2_route.log]]
    return [dict merge $timing [dict create violations $violations]]
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {[llength $argv] != 1} { error "usage: tclsh measure/flow.tcl WORK" }
    set figures [flow::figures [lindex $argv 0]]
    puts [format "setup_slack_ns = %.4f" [dict get $figures setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures hold]]
    puts [format "route_violations = %d" [dict get $figures violations]]
    puts [format "cells = %d" [dict get $figures cells]]
    puts [format "cell_area_um2 = %.1f" [dict get $figures area]]
}
