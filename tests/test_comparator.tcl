# Known-answer tests of measure/comparator.tcl on synthetic comparator records
source [file join $root measure comparator.tcl]

# A comparator with threshold `threshold` (cmp = 1 when inp - vcmp > threshold), gains `gain`
# to the latch inputs and `first_gain` of the first stage, and cmp moving `delay` after the
# strobe's rising edge. The inputs follow the deck: overdrives of +40 and -40 mV, the search,
# then 0.4 mV either side. The latch inputs rest at 0.56 V and peak at `lp_peak` and `lm_peak`
# once each. Decision `wrong` is recorded inverted while the search goes on as if it were right.
proc synthetic_comparator {threshold gain first_gain delay {lp_peak 0.95} {lm_peak 0.9} {count 14} {wrong -1}} {
    set vddl 1.2
    set vcmp 1.4
    set t0 1.7e-6
    set period 2.6e-6

    set inputs {}
    set verdicts {}
    set offset 0.0
    set step 4e-3
    for {set k 0} {$k < $count} {incr k} {
        if {$k == 0} {
            set input 40e-3
        } elseif {$k == 1} {
            set input -40e-3
        } elseif {$k <= 11} {
            set input $offset
        } elseif {$k == 12} {
            set input [expr {$offset + 0.4e-3}]
        } else {
            set input [expr {$offset - 0.4e-3}]
        }
        set verdict [expr {$input > $threshold}]
        if {$k >= 2 && $k <= 11} {
            set offset [expr {$verdict ? $offset - $step : $offset + $step}]
            set step [expr {$step / 2}]
        }
        lappend inputs $input
        lappend verdicts [expr {$verdict != ($k == $wrong)}]
    }

    # a 10 ns grid, with points 0.1 ns either side of each strobe and each cmp edge
    set t_end [expr {$t0 + $count * $period}]
    set times {}
    for {set t 0.0} {$t <= $t_end} {set t [expr {$t + 10e-9}]} { lappend times $t }
    for {set j 0} {$j < $count} {incr j} {
        set strobe [expr {$t0 + $j * $period + 0.8e-6}]
        foreach edge [list $strobe [expr {$strobe + $delay}]] {
            lappend times [expr {$edge - 0.1e-9}] [expr {$edge + 0.1e-9}]
        }
    }

    set rows {}
    foreach t [lsort -real -unique $times] {
        set k [expr {int(floor(($t - $t0 + 1.5e-6) / $period))}]
        set input [lindex $inputs [expr {max(0, min($k, $count - 1))}]]
        set release [expr {$t0 + $k * $period}]
        set strobe [expr {$release + 0.8e-6}]
        set clatch [expr {$k >= 0 && $t >= $strobe && $t < $strobe + 200e-9 ? $vddl : 0}]

        # plates and first stage follow the input from release until the clamp
        set plates 0.0
        set first 0.0
        if {$k >= 0 && $t >= $release + 100e-9 && $t < $release + 900e-9} {
            set plates [expr {max(-0.2, min(0.2, $gain * ($input - $threshold)))}]
            set first [expr {max(-0.5, min(0.5, $first_gain * ($input - $threshold)))}]
        }

        # cmp from the latest decision that has had its delay
        set cmp 0
        for {set j 0} {$j < $count} {incr j} {
            if {$t >= $t0 + $j * $period + 0.8e-6 + $delay} { set cmp [expr {[lindex $verdicts $j] ? $vddl : 0}] }
        }
        set lp [expr {0.56 + $plates / 2}]
        set lm [expr {0.56 - $plates / 2}]
        if {abs($t - 3.0e-6) < 5e-9} { set lp $lp_peak }
        if {abs($t - 20.0e-6) < 5e-9} { set lm $lm_peak }
        lappend rows [list $t $cmp [expr {$vcmp + $input}] $vcmp $clatch $vddl $lp $lm \
            [expr {1.1 + $first / 2}] [expr {1.1 - $first / 2}]]
    }
    return [dict create names [linsert $::comparator_names 0 time] rows $rows]
}

proc comparator_of {table noise} {
    set ::comparator_output ""
    rename ::puts ::comparator_puts
    proc ::puts {args} { append ::comparator_output [lindex $args end] \n }
    set code [catch { comparator_figures $table $noise } message]
    rename ::puts {}
    rename ::comparator_puts ::puts
    if {$code} { error $message }
    set lines [split [string trim $::comparator_output] \n]
    set result [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

set case_dir [file join $root tests cases]
set noise [file join $case_dir comparator_noise.txt]

# threshold +0.3 mV, gains 100 and 12, cmp 1.5 ns after the strobe, lp higher
set figures [comparator_of [synthetic_comparator 0.3e-3 100 12 1.5e-9] $noise]
check_near "threshold +0.3 mV" [dict get $figures cmp_offset_mv] 0.3 0.01
check_near "gain to the latch inputs" [dict get $figures preamp_gain] 100 1
check_near "first stage gain" [dict get $figures first_stage_gain] 12 0.2
check_near "decision time" [dict get $figures decision_ns] 1.5 0.1
check_near "latch input, lp higher" [dict get $figures latch_input_max_v] 0.95 0.001

# threshold -0.25 mV, gains 60 and 9, 3 ns, lm higher
set figures [comparator_of [synthetic_comparator -0.25e-3 60 9 3e-9 0.9 1.05] $noise]
check_near "threshold -0.25 mV" [dict get $figures cmp_offset_mv] -0.25 0.01
check_near "gain to the latch inputs, second case" [dict get $figures preamp_gain] 60 1
check_near "decision time, second case" [dict get $figures decision_ns] 3.0 0.1
check_near "latch input, lm higher" [dict get $figures latch_input_max_v] 1.05 0.001

# noise totals of tests/cases/comparator_noise.txt (gains 100 and 10, 10 mV, 0.5 mV and
# 0.5 mV rms) with 2 mV for the latch: sqrt(2e-8 + 2.5e-9 + 2.5e-11 + 4e-10) V
check_near "decision noise" [dict get $figures decision_noise_mv] 0.15141 0.0005

# a threshold outside the search, a record cut short, and a recorded verdict that
# contradicts the search by 0.25 mV must fail
check_error "threshold beyond the search" { comparator_of [synthetic_comparator 9e-3 100 12 1.5e-9] $noise }
check_error "record with twelve decisions" { comparator_of [synthetic_comparator 0.3e-3 100 12 1.5e-9 0.95 0.9 12] $noise }
check_error "contradicting decision" { comparator_of [synthetic_comparator 0.3e-3 100 12 1.5e-9 0.95 0.9 14 5] $noise }

# garbled and missing inputs
check_error "garbled record" { measure::read_wrdata [file join $case_dir comparator_garbled.dat] $::comparator_names }
check_error "missing record" { measure::read_wrdata [file join $case_dir comparator_none.dat] $::comparator_names }
set table [synthetic_comparator 0.3e-3 100 12 1.5e-9]
check_error "noise value missing" { comparator_of $table [file join $case_dir comparator_noise_short.txt] }
check_error "negative noise" { comparator_of $table [file join $case_dir comparator_noise_negative.txt] }
check_error "missing noise file" { comparator_of $table [file join $case_dir comparator_noise_none.txt] }
