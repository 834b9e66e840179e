# Known-answer tests of measure/lib.tcl
source [file join $root measure lib.tcl]

# crossings: a 0 to 1 V ramp over 1 us crosses 0.25 V at 0.25 us, rising only
set times {0 1e-6 2e-6}
set ramp {0 1 0}
check_near "rising crossing" [lindex [measure::crossings $times $ramp 0.25 rise] 0] 0.25e-6 1e-12
check_near "falling crossing" [lindex [measure::crossings $times $ramp 0.25 fall] 0] 1.75e-6 1e-12
check "one edge each way" {[llength [measure::crossings $times $ramp 0.25 rise]] == 1}

# interpolation
check_near "value between samples" [measure::at $times $ramp 0.5e-6] 0.5 1e-12
check_error "time outside the record" { measure::at $times $ramp 3e-6 }

# line fit: y = -2 x + 3, given in both orders
lassign [measure::line_fit {0 1 2 3} {3 1 -1 -3}] slope offset
check_near "slope" $slope -2.0 1e-12
check_near "offset" $offset 3.0 1e-12
lassign [measure::line_fit {3 2 1 0} {-3 -1 1 3}] slope offset
check_near "slope, reversed order" $slope -2.0 1e-12
check_error "line fit of one point" { measure::line_fit {1} {1} }

# INL: {0 1+d 2} has residuals -d/3, 2d/3, -d/3 on a swing of 2, so INL = 100 * d / 3 %
check_near "INL of a bowed line" [measure::inl_pct {0 1 2} {0 1.03 2}] 1.0 1e-9
check_near "INL of a bowed line, reversed" [measure::inl_pct {2 1 0} {2 1.03 0}] 1.0 1e-9
check_near "INL of a straight line" [measure::inl_pct {0 1 2 3} {5 3 1 -1}] 0.0 1e-9
check_error "INL with no swing" { measure::inl_pct {0 1 2} {1 1 1} }

# data files
set directory [file join $root build tests]
file mkdir $directory
set good [file join $directory good.dat]
set handle [open $good w]
puts $handle "0 1 0 2\n1e-9 1.5 1e-9 2.5"
close $handle
set table [measure::read_wrdata $good {a b}]
check "two columns and time" {[dict get $table names] eq {time a b}}
check_near "second value of b" [lindex [measure::column $table b] 1] 2.5 1e-12
set bad [file join $directory bad.dat]
set handle [open $bad w]
puts $handle "0 1 0 2\n1e-9 1.5 1e-9 nan"
close $handle
check_error "garbled value" { measure::read_wrdata $bad {a b} }
set short [file join $directory short.dat]
set handle [open $short w]
puts $handle "0 1 0 2\n1e-9 1.5"
close $handle
check_error "short row" { measure::read_wrdata $short {a b} }
check_error "missing file" { measure::read_wrdata [file join $directory none.dat] {a b} }
check_error "unknown column" { measure::column $table c }

# average: 1 V for the first half of 0..2 us, 3 V after, averaged over 0.5..1.5 us gives 2 V
set times {0 1e-6 1e-6 2e-6}
set step {1 1 3 3}
check_near "average across a step" [measure::average $times $step 0.5e-6 1.5e-6] 2.0 1e-9
check_near "average of one level" [measure::average $times $step 1.2e-6 1.8e-6] 3.0 1e-9
check_error "average over no time" { measure::average $times $step 1e-6 1e-6 }

# maximum: a 2 V peak inside the window, a 5 V one outside it
set times {0 1e-6 2e-6 3e-6 4e-6}
set peaks {0 2 0 5 0}
check_near "maximum inside the window" [measure::maximum $times $peaks 0.5e-6 2.2e-6] 2.0 1e-12
check_near "maximum at the window edge" [measure::maximum $times $peaks 2.5e-6 3e-6] 5.0 1e-12

# ngspice runs: CPU time files of /usr/bin/time, logs, decks
set cases [file join $root tests cases]
check_near "CPU seconds, user and system" [measure::cpu_seconds [file join $cases offset_seed.cpu]] 30.30 1e-9
check_near "CPU seconds after a status line" [measure::cpu_seconds [file join $cases offset_seed_failed.cpu]] 13.25 1e-9
check_error "CPU file without system time" { measure::cpu_seconds [file join $cases offset_seed_garbled.cpu] }
check_error "missing CPU file" { measure::cpu_seconds [file join $cases no_such.cpu] }
check "log of a finished run" {[string match "*No. of Data Rows : 4137*" [measure::spice_log [file join $cases offset_seed.log]]]}
check_error "log of a stopped run" { measure::spice_log [file join $cases offset_seed_stopped.log] }
check_error "missing log" { measure::spice_log [file join $cases no_such.log] }

set directory [file join $root build tests spice]
file delete -force $directory
file mkdir $directory
set template [file join $directory divider_template.spice]
set handle [open $template w]
puts $handle "divider\nr2 out 0 3k\n.control\nop\nprint v(out)\n.endc\n.end"
close $handle
measure::spice_deck $template $directory divider [list "v1 in 0 4" "r1 in out 1k"]
set handle [open [file join $directory divider.spice]]
set lines [split [read $handle] \n]
close $handle
check "title line first, then the given lines" {[lindex $lines 0] eq "divider" && [lindex $lines 1] eq "v1 in 0 4" && [lindex $lines 3] eq "r2 out 0 3k"}
set run [measure::spice_run $directory divider]
check "CPU time of a short run" {[dict get $run cpu] >= 0 && [dict get $run cpu] < 10}
check "the run's log holds its result" {[regexp {v\(out\) = 3\.0*e\+00} [dict get $run log]]}
check "the log is kept beside the deck" {[regexp {v\(out\) = 3\.0*e\+00} [measure::spice_log [file join $directory divider.log]]]}
measure::spice_deck $template $directory no_header [list ".include [file join $directory no_such_header.spice]" "v1 in 0 4" "r1 in out 1k"]
check_error "a run whose log names an error" { measure::spice_run $directory no_header }
check_error "missing deck" { measure::spice_run $directory no_such_deck }
check_error "missing template" { measure::spice_deck [file join $directory no_such.spice] $directory other {} }
