# Runs every tests/test_*.tcl and prints the count of passed and failed checks.
set root [file dirname [file dirname [file normalize [info script]]]]
set ::passed 0
set ::failed 0
set ::misses {}

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAILED: $name"
    }
}

proc check_near {name value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAILED: $name: $value, expected $expected +- $tolerance"
    }
}

proc check_error {name script} {
    if {[catch {uplevel 1 $script}]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAILED: $name: no error"
    }
}

foreach test [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "== [file tail $test]"
    if {[catch {source $test} message]} {
        incr ::failed
        puts "FAILED: [file tail $test] stopped: $message"
    }
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
