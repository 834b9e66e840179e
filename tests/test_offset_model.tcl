# Known-answer tests of measure/offset_model.tcl on synthetic records of bench/offset_seed.spice
source [file join $root measure offset_model.tcl]

# level of a line that rises at each `on` clock and falls at each `off` clock, 2 ns edges
proc pulse_level {t edges {high 1.2}} {
    set level 0.0
    foreach {on off} $edges {
        set t_on [expr {$on * 100e-9}]
        set t_off [expr {$off * 100e-9}]
        if {$t >= $t_on && $t < $t_off} {
            set level [expr {$high * min(1.0, ($t - $t_on) / 2e-9)}]
        } elseif {$t >= $t_off && $t < $t_off + 2e-9} {
            set level [expr {$high * (1.0 - ($t - $t_off) / 2e-9)}]
        }
    }
    return $level
}

# A seed with transfer offsets off_n and off_p, weights w (bits 0 to 5, mV), output step step0
# of a code-0 window (mV) and comparator threshold threshold (mV). The comparator's input
# follows the deck's binary search; flip_decision records one decision inverted, while the
# search goes on from the true one. Windows ramp the output over two clocks.
proc synthetic_seed {off_n off_p w step0 threshold {flip_decision -1}} {
    set vref 1.4
    set windows {9 32 35 0 61 1 87 2 113 4 139 8 165 16 188 32}
    set latches {19 45 71 97 123 149 175}

    # the comparator's search as the control block runs it
    set inputs {}
    set decisions {}
    set offset 0.0
    set step 4.0
    foreach latch $latches {
        lappend inputs $offset
        set decision [expr {$offset > $threshold}]
        if {[llength $decisions] == $flip_decision} {
            lappend decisions [expr {!$decision}]
        } else {
            lappend decisions $decision
        }
        set offset [expr {$decision ? $offset - $step : $offset + $step}]
        set step [expr {$step / 2.0}]
    }

    set code_edges {c5 {0 21 170 1000} c0 {47 73} c1 {73 99} c2 {99 125} c3 {125 151} c4 {151 170}}
    set rows {}
    for {set t 0.0} {$t <= 19.85e-6} {set t [expr {$t + 5e-9}]} {
        set clock [expr {$t / 100e-9}]
        set win_edges {}
        foreach {k code} $windows { lappend win_edges $k [expr {$k + 1}] }

        # output: the n-well transfer from clock 1, the p+ transfer from 178
        if {$clock < 178} {
            set vout [expr {$vref + 1e-3 * ($off_n - ($step0 + [lindex $w 5]))}]
            set first 0
            set last 6
        } else {
            set vout [expr {$vref + 1e-3 * ($off_p - ($step0 + [lindex $w 5]))}]
            set first 7
            set last 7
        }
        set position 0
        foreach {k code} $windows {
            if {$position >= $first && $position <= $last && $clock > $k} {
                set step $step0
                for {set bit 0} {$bit < 6} {incr bit} {
                    if {$code & (1 << $bit)} { set step [expr {$step + [lindex $w $bit]}] }
                }
                set vout [expr {$vout + 1e-3 * $step * min(1.0, ($clock - $k) / 2.0)}]
            }
            incr position
        }

        # comparator input and decisions
        set input 0.0
        set cmp 0.0
        foreach latch $latches offset $inputs decision $decisions {
            if {$clock > $latch - 7.5} { set input $offset }
            if {$clock > $latch + 0.02} { set cmp [expr {1.2 * $decision}] }
        }

        set row [list $t $vout $vref [pulse_level $t $win_edges]]
        foreach bit {c5 c4 c3 c2 c1 c0} {
            lappend row [pulse_level $t [dict get $code_edges $bit]]
        }
        lappend row [pulse_level $t {19 20}] [pulse_level $t {198 1000}]
        lappend row [pulse_level $t [concat {*}[lmap latch $latches {list $latch [expr {$latch + 2}]}]]]
        lappend row $cmp [expr {1.4 + 1e-3 * $input}] 1.4 1.2
        lappend rows $row
    }
    return [dict create names [linsert $::offset_names 0 time] rows $rows]
}

set weights {-1.02 -2.05 -3.9 -8.1 -16.3 -31.7}
set parameters [offset_parameters [synthetic_seed 7.3 -3.2 $weights 27.0 0.43]]
check_near "n-well offset" [dict get $parameters off_n_mv] 7.3 0.001
check_near "p+ offset" [dict get $parameters off_p_mv] -3.2 0.001
foreach bit {0 1 2 3 4 5} {
    check_near "weight of bit $bit" [dict get $parameters w${bit}_mv] [lindex $weights $bit] 0.001
}
# seven decisions leave a bracket of 0.125 mV
check_near "comparator threshold" [dict get $parameters cmp_mv] 0.43 0.0625

# other signs: a negative threshold and offsets, bits 3 and 4 swapped in size
set weights {-0.9 -1.8 -4.1 -16.0 -8.0 -33.0}
set parameters [offset_parameters [synthetic_seed -11.5 4.4 $weights 30.0 -1.31]]
check_near "negative n-well offset" [dict get $parameters off_n_mv] -11.5 0.001
check_near "positive p+ offset" [dict get $parameters off_p_mv] 4.4 0.001
check_near "large bit 3" [dict get $parameters w3_mv] -16.0 0.001
check_near "small bit 4" [dict get $parameters w4_mv] -8.0 0.001
check_near "negative threshold" [dict get $parameters cmp_mv] -1.31 0.0625

# what must fail
check_error "threshold beyond the search" { offset_parameters [synthetic_seed 1.0 1.0 $weights 30.0 -9.0] }
check_error "decisions out of order" { offset_parameters [synthetic_seed 1.0 1.0 $weights 30.0 0.3 2] }
set table [synthetic_seed 1.0 1.0 $weights 30.0 0.3]
dict set table rows [lrange [dict get $table rows] 0 3900]
check_error "record cut before the p+ strobe" { offset_parameters $table }
check_error "missing record" { measure::read_wrdata [file join $root tests cases no_such_offset.dat] $offset_names }
check_error "garbled record" { measure::read_wrdata [file join $root tests cases offset_garbled.dat] $offset_names }

# the model's figures
set text "code = 31\nuntrimmed_n_mv = -6.2\nresidual_n_mv = 0.4\n"
check_near "model figure" [dict get [model_figures $text {code residual_n_mv}] residual_n_mv] 0.4 1e-9
check_error "model figure missing" { model_figures $text {residual_p_mv} }
check_error "model figure not a number" { model_figures "residual_n_mv = nan\n" {residual_n_mv} }
