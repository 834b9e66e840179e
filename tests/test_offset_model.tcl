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

# DAC charge against code 32 from lists of weights, as the deck's DAC would deliver it
proc synthetic_dac {code wp wn wnx} {
    if {$code & 32} {
        set total 0.0
        foreach bit {0 1 2 3 4} { if {$code & (1 << $bit)} { set total [expr {$total + [lindex $wp $bit]}] } }
    } else {
        set total $wnx
        foreach bit {0 1 2 3 4} { if {!($code & (1 << $bit))} { set total [expr {$total + [lindex $wn $bit]}] } }
    }
    return $total
}

# A seed in the deck's timing, all in mV: transfer offsets off_n and off_p at their strobes,
# code-32 steps zero_n and zero_p, weights wp, wn and wnx, comparator threshold threshold.
# Options: -drift moves the repeated reference window's step, -codes replaces the weight
# windows' codes, -n_code the n-well window's code, -flip inverts one recorded decision while
# the search goes on from the true one. Windows ramp the output over two clocks.
proc synthetic_seed {off_n off_p zero_n zero_p wp wn wnx threshold args} {
    set options [dict merge {-drift 0.0 -codes {15 33 31 34 30 36 29 40 27 48 23 15} -n_code 32 -flip -1} $args]
    set vref 1.4
    set codes [dict get $options -codes]

    # windows {clock code step}: one in each transfer, then one every 8 clocks from 43
    set windows [list [list 9 [dict get $options -n_code] $zero_n] [list 31 32 $zero_p]]
    set code_edges {}
    set k 0
    foreach code $codes {
        set step [expr {$zero_p + [synthetic_dac $code $wp $wn $wnx]}]
        if {$k == [llength $codes] - 1} { set step [expr {$step + [dict get $options -drift]}] }
        lappend windows [list [expr {43 + 8 * $k}] $code $step]
        lappend code_edges [expr {42 + 8 * $k}] $code
        incr k
    }

    # the comparator's search as the control block runs it, a latch 8 clocks after each release
    set latches {}
    set inputs {}
    set decisions {}
    set offset 0.0
    set step 2.0
    foreach release {139 165 191 217 243 269} {
        lappend latches [expr {$release + 8}]
        lappend inputs $offset
        set decision [expr {$offset > $threshold}]
        lappend decisions [expr {[llength $decisions] == [dict get $options -flip] ? !$decision : $decision}]
        set offset [expr {$decision ? $offset - $step : $offset + $step}]
        set step [expr {$step / 2.0}]
    }

    # line edges, clock pairs {on off}
    set win_edges {}
    foreach window $windows { lappend win_edges [lindex $window 0] [expr {[lindex $window 0] + 1}] }
    foreach bit {5 4 3 2 1 0} {
        set edges {}
        set level [expr {(32 >> $bit) & 1}]
        if {$level} { lappend edges 0 }
        set n_code [dict get $options -n_code]
        if {$n_code != 32 && (($n_code >> $bit) & 1) != $level} { lappend edges 8 10 }
        foreach {clock code} $code_edges {
            set new [expr {($code >> $bit) & 1}]
            if {$new != $level} { lappend edges $clock }
            set level $new
        }
        if {$level} { lappend edges 1000 }
        set bit_edges($bit) $edges
    }
    set latch_edges [concat {*}[lmap latch $latches {list $latch [expr {$latch + 2}]}]]

    set rows {}
    for {set i 0} {$i <= 5580} {incr i} {
        set t [expr {$i * 5e-9}]
        set clock [expr {$i / 20.0}]

        # output: the n-well transfer from clock 1, the p+ transfer from 21, each starting at
        # its offset less its window's step; the weight windows follow the p+ transfer
        if {$clock < 21} {
            set vout [expr {$off_n - $zero_n}]
            set first 0
        } else {
            set vout [expr {$off_p - $zero_p}]
            set first 1
        }
        foreach window [lrange $windows $first end] {
            lassign $window start code step
            if {$clock > $start && ($first || $start < 21)} {
                set vout [expr {$vout + $step * min(1.0, ($clock - $start) / 2.0)}]
            }
        }

        # comparator input and decisions
        set input 0.0
        set cmp 0.0
        foreach latch $latches offset $inputs decision $decisions {
            if {$clock > $latch - 22} { set input $offset }
            if {$clock > $latch + 0.02} { set cmp [expr {1.2 * $decision}] }
        }

        set row [list $t [expr {$vref + 1e-3 * $vout}] $vref [pulse_level $t $win_edges]]
        foreach bit {5 4 3 2 1 0} { lappend row [pulse_level $t $bit_edges($bit)] }
        lappend row [pulse_level $t {19 1000}] [pulse_level $t {41 1000}] [pulse_level $t $latch_edges]
        lappend row $cmp [expr {$vref + 1e-3 * $input}] $vref 1.2
        lappend rows $row
    }
    return [dict create names [linsert $::offset_names 0 time] rows $rows]
}

# a sign-magnitude DAC a little off binary, sourcing half weaker than the sinking one
set wp {-0.81 -1.63 -3.2 -6.5 -13.1}
set wn {0.78 1.59 3.3 6.2 12.7}
set parameters [offset_parameters [synthetic_seed 7.3 -3.2 0.21 0.27 $wp $wn 0.83 0.43]]
check_near "n-well offset" [dict get $parameters off_n_mv] 7.3 0.001
check_near "p+ offset" [dict get $parameters off_p_mv] -3.2 0.001
check_near "n-well offset without the DAC" [dict get $parameters own_offset_n_mv] 7.09 0.001
check_near "p+ offset without the DAC" [dict get $parameters own_offset_p_mv] -3.47 0.001
check_near "DAC zero, n-well transfer" [dict get $parameters dac_zero_mv] 0.21 0.001
check_near "DAC zero, p+ transfer" [dict get $parameters dac_zero_p_mv] 0.27 0.001
foreach bit {0 1 2 3 4} {
    check_near "sourcing weight of bit $bit" [dict get $parameters wp${bit}_mv] [lindex $wp $bit] 0.001
    check_near "sinking weight of bit $bit" [dict get $parameters wn${bit}_mv] [lindex $wn $bit] 0.001
}
check_near "extra sinking unit" [dict get $parameters wnx_mv] 0.83 0.001
# full scale 0.83 + 24.57 + 25.24 = 50.64 mV over 63 steps
check_near "LSB" [dict get $parameters lsb_mv] [expr {50.64 / 63}] 1e-4
check_near "reference window in place" [dict get $parameters reference_drift_lsb] 0.0 0.001
# six decisions leave a bracket of 0.125 mV
check_near "comparator threshold" [dict get $parameters cmp_mv] 0.43 0.0625

# other signs: negative offsets, zero and threshold, sinking bits 3 and 4 swapped in size
set wn_swapped {0.8 1.6 3.2 12.8 6.4}
set parameters [offset_parameters [synthetic_seed -11.5 4.4 -0.35 -0.3 $wp $wn_swapped 0.8 -1.31]]
check_near "negative n-well offset" [dict get $parameters off_n_mv] -11.5 0.001
check_near "positive p+ offset" [dict get $parameters off_p_mv] 4.4 0.001
check_near "negative DAC zero" [dict get $parameters dac_zero_mv] -0.35 0.001
check_near "own offset with a negative zero" [dict get $parameters own_offset_n_mv] -11.15 0.001
check_near "large sinking bit 3" [dict get $parameters wn3_mv] 12.8 0.001
check_near "small sinking bit 4" [dict get $parameters wn4_mv] 6.4 0.001
check_near "negative threshold" [dict get $parameters cmp_mv] -1.31 0.0625

# the reference window's move, signed and as its size, beside the seed's other figures
set lsb [expr {50.64 / 63}]
check_near "reference in place, its move" [dict get $parameters reference_move_lsb] 0.0 0.001
set parameters [offset_parameters [synthetic_seed 7.3 -3.2 0.21 0.27 $wp $wn 0.83 0.43 -drift [expr {0.05 * $lsb}]]]
check_near "reference moved by 0.05 LSB" [dict get $parameters reference_drift_lsb] 0.05 0.001
check_near "move of 0.05 LSB" [dict get $parameters reference_move_lsb] 0.05 0.001
set parameters [offset_parameters [synthetic_seed 7.3 -3.2 0.21 0.27 $wp $wn 0.83 0.43 -drift [expr {0.3 * $lsb}]]]
check_near "reference moved up by 0.3 LSB" [dict get $parameters reference_drift_lsb] 0.3 0.001
check_near "move up of 0.3 LSB" [dict get $parameters reference_move_lsb] 0.3 0.001
check_near "n-well offset beside a moved reference" [dict get $parameters off_n_mv] 7.3 0.001
check_near "sourcing bit 0 beside a moved reference" [dict get $parameters wp0_mv] -0.81 0.001
set parameters [offset_parameters [synthetic_seed 7.3 -3.2 0.21 0.27 $wp $wn 0.83 0.43 -drift [expr {-0.15 * $lsb}]]]
check_near "reference moved down by 0.15 LSB" [dict get $parameters reference_drift_lsb] -0.15 0.001
check_near "move down of 0.15 LSB" [dict get $parameters reference_move_lsb] 0.15 0.001
check_near "threshold beside a moved reference" [dict get $parameters cmp_mv] 0.43 0.0625

# a DAC of the wrong sign, and one with a dead sinking half, are measured as they are
set parameters [offset_parameters [synthetic_seed 1.0 1.0 0.2 0.2 [lmap w $wp {expr {-$w}}] [lmap w $wn {expr {-$w}}] -0.83 0.3]]
check_near "reversed sourcing bit 4" [dict get $parameters wp4_mv] 13.1 0.001
check_near "reversed sinking bit 4" [dict get $parameters wn4_mv] -12.7 0.001
check_near "LSB of a reversed DAC" [dict get $parameters lsb_mv] [expr {50.64 / 63}] 1e-4
set parameters [offset_parameters [synthetic_seed 1.0 1.0 0.2 0.2 $wp {0 0 0 0 0} 0 0.3]]
check_near "dead sinking half" [dict get $parameters wn3_mv] 0.0 0.001
check_near "LSB of a half DAC" [dict get $parameters lsb_mv] [expr {25.24 / 63}] 1e-4

set parameters [offset_parameters [synthetic_seed 7.3 -3.2 0.21 0.27 $wp $wn 0.83 0.43]]

# the parameter file holds the model's names alone, which the model reads
set params_path [file join $root build tests offset_test.params]
file mkdir [file dirname $params_path]
write_parameters $params_path $parameters
set handle [open $params_path]
set written [regexp -all -inline -line {^\w+(?= = )} [read $handle]]
close $handle
check "parameter file names" {[join $written] eq [join $model_names]}
set model_vvp [file join $root build model column_model.vvp]
if {![file exists $model_vvp]} { error "no $model_vvp, which make model builds" }
check "the model reads the parameter file" \
    {![catch {exec vvp -n $model_vvp +params=$params_path +mode=offset} output] && [string match "*residual_p_mv = *" $output]}

# what must fail
check_error "threshold beyond the search" { offset_parameters [synthetic_seed 1.0 1.0 0.2 0.2 $wp $wn 0.8 -4.5] }
check_error "decisions out of order" { offset_parameters [synthetic_seed 1.0 1.0 0.2 0.2 $wp $wn 0.8 0.3 -flip 2] }
check_error "n-well window not at code 32" { offset_parameters [synthetic_seed 1.0 1.0 0.2 0.2 $wp $wn 0.8 0.3 -n_code 33] }
check_error "weight window missing" {
    offset_parameters [synthetic_seed 1.0 1.0 0.2 0.2 $wp $wn 0.8 0.3 -codes {15 33 31 34 30 36 29 27 48 23 15}]
}
check_error "code given twice" {
    offset_parameters [synthetic_seed 1.0 1.0 0.2 0.2 $wp $wn 0.8 0.3 -codes {15 33 31 34 30 36 29 40 27 48 23 33 15}]
}
check_error "reference not repeated" {
    offset_parameters [synthetic_seed 1.0 1.0 0.2 0.2 $wp $wn 0.8 0.3 -codes {15 33 31 34 30 36 29 40 27 48 23}]
}
check_error "DAC without a step" { offset_parameters [synthetic_seed 1.0 1.0 0.2 0.2 {0 0 0 0 0} {0 0 0 0 0} 0 0.3] }
set table [synthetic_seed 1.0 1.0 0.2 0.2 $wp $wn 0.8 0.3]
dict set table rows [lrange [dict get $table rows] 0 800]
check_error "record cut before the p+ strobe" { offset_parameters $table }

# the comparator's record apart from the core's, as the two decks write them
proc columns_of {table names} {
    set indices [lmap name [linsert $names 0 time] { lsearch -exact [dict get $table names] $name }]
    set rows [lmap row [dict get $table rows] { lmap index $indices { lindex $row $index } }]
    return [dict create names [linsert $names 0 time] rows $rows]
}
set table [synthetic_seed 7.3 -3.2 0.21 0.27 $wp $wn 0.83 -0.61]
set parameters [offset_parameters [columns_of $table $core_names] [columns_of $table $comparator_names]]
check_near "comparator threshold from its own record" [dict get $parameters cmp_mv] -0.61 0.07
check_near "n-well offset beside the comparator's record" [dict get $parameters off_n_mv] 7.3 0.001
check_near "DAC zero in LSB" [dict get $parameters dac_zero_lsb] \
    [expr {0.21 / [dict get $parameters lsb_mv]}] 1e-6
check_error "comparator record without decisions" {
    offset_parameters [columns_of $table $core_names] [columns_of $table {vout vref vddl}]
}
check_error "missing record" { measure::read_wrdata [file join $root tests cases no_such_offset.dat] $offset_names }
check_error "garbled record" { measure::read_wrdata [file join $root tests cases offset_garbled.dat] $offset_names }

# the model's figures
set text "code = 31\nuntrimmed_n_mv = -6.2\nresidual_n_mv = 0.4\n"
check_near "model figure" [dict get [model_figures $text {code residual_n_mv}] residual_n_mv] 0.4 1e-9
check_error "model figure missing" { model_figures $text {residual_p_mv} }
check_error "model figure not a number" { model_figures "residual_n_mv = nan\n" {residual_n_mv} }
