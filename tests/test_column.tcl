# Known-answer tests of measure/column.tcl on a synthetic column record
source [file join $root measure column.tcl]

# A column with output offset `offset`, DAC step `lsb` and comparator threshold `threshold`
# (cmp = 1 when vout - vcmp > threshold). The SAR runs as the logic does. A dark read, whose p+
# node has integrated `dark_p` volts, and a lit read follow ready; the p+ read carries its own
# offset `offset_p`. Before enable the latch inputs sit at 1.5 V (outside the figure's span);
# after it they peak at `lp_peak` during calibration and at `lm_peak` during the lit read.
# The monitor's search takes `decisions` decisions, and the record shows the one numbered `wrong`
# inverted while the search goes on as if it were right.
proc synthetic_column {offset lsb threshold gain_n gain_p offset_p {dark_p 0.002} {lp_peak 1.05} {lm_peak 1.1} {decisions 8} {wrong -1}} {
    set vddl 1.2
    set vref 1.4
    set t_en 0.5e-6

    # calibration cycles, 2.6 us apart, strobe at the end of each
    set code 32
    set strobes {}
    for {set cycle 0} {$cycle < 7} {incr cycle} {
        set vout [expr {$vref + $offset - ($code - 32) * $lsb}]
        set decision [expr {$vout - $vref > $threshold}]
        lappend strobes [list [expr {5e-6 + $cycle * 2.6e-6}] $code $vout $vref $decision]
        if {$cycle < 6} {
            set bit [expr {5 - $cycle}]
            if {!$decision} { set code [expr {$code & ~(1 << $bit)}] }
            if {$bit > 0} { set code [expr {$code | (1 << ($bit - 1))}] }
        }
    }
    set t_ready [expr {[lindex $strobes end 0] + 100e-9}]
    set vout_final [lindex $strobes end 2]
    set final_code [lindex $strobes end 1]

    # dark read, then lit read, 5 us apart: node levels at sampling and after the reset
    set reads {}
    foreach index {0 1} nw_signal [list 2.6 2.0] pp_signal [list [expr {0.5 + $dark_p}] 1.0] {
        set t_read [expr {$t_ready + 1e-6 + $index * 5e-6}]
        lappend reads [dict create t_read $t_read t_az [expr {$t_read + 100e-9}] \
            t_reset [expr {$t_read + 300e-9}] t_sn [expr {$t_read + 1.8e-6}] t_sp [expr {$t_read + 4.1e-6}] \
            nw_signal $nw_signal pp_signal $pp_signal \
            vout_n [expr {$vout_final - $gain_n * (2.6 - $nw_signal)}] \
            vout_p [expr {$vref + $offset_p + $gain_p * ($pp_signal - 0.5)}]]
    }
    set t_lit_end [dict get [lindex $reads 1] t_sp]

    # monitor after the reads: a binary search of vcmp as the bench runs it, from vref in
    # steps of 2 mV halving each time
    set t_monitor [expr {$t_lit_end + 3e-6}]
    set vcmp $vref
    set step 2e-3
    for {set index 0} {$index < $decisions} {incr index} {
        set decision [expr {$vout_final - $vcmp > $threshold}]
        lappend strobes [list [expr {$t_monitor + $index * 0.5e-6}] $final_code $vout_final $vcmp \
            [expr {$decision != ($index == $wrong)}]]
        set vcmp [expr {$decision ? $vcmp + $step : $vcmp - $step}]
        set step [expr {$step / 2}]
    }
    set t_end [expr {$t_monitor + $decisions * 0.5e-6}]

    set rows {}
    for {set t 0.0} {$t <= $t_end} {set t [expr {$t + 10e-9}]} {
        set en [expr {$t >= $t_en ? $vddl : 0}]
        set ready [expr {$t >= $t_ready ? $vddl : 0}]
        set clatch 0
        set cmp 0
        set vout $vref
        set vcmp $vref
        set code_now 32
        foreach strobe $strobes {
            lassign $strobe ts c v r d
            if {$t >= $ts - 2.5e-6 * ($ts <= $t_ready) - 0.45e-6 * ($ts > $t_ready)} {
                set vout $v
                set vcmp $r
                set code_now $c
            }
            if {$t >= $ts && $t < $ts + 100e-9} { set clatch $vddl }
            if {$t >= $ts + 20e-9} { set cmp [expr {$d ? $vddl : 0}] }
        }
        if {$t > $t_ready && $t < $t_monitor - 0.45e-6} {
            set vout $vout_final
            set vcmp $vref
        }

        # switches, nodes and output of the read under way, if any
        set az [expr {$t < $t_ready ? $vddl : 0}]
        set cp $az
        set nw 2.6
        set pp 0.5
        set sample_n 0
        set sample_p 0
        set row_start 0
        foreach read $reads {
            dict with read {
                if {$t >= $t_read - 200e-9 && $t < $t_read} { set row_start $vddl; set az $vddl; set cp $vddl }
                if {$t >= $t_read - 500e-9 && $t < $t_reset} { set nw $nw_signal; set pp $pp_signal }
                if {$t >= $t_read && $t < $t_sp + 500e-9} {
                    set vout [expr {$t < $t_reset + 50e-9 ? $vout_final : ($t < $t_sn + 200e-9 ? $vout_n : $vout_p)}]
                }
                if {$t >= $t_sn - 100e-9 && $t < $t_sn} { set sample_n $vddl }
                if {$t >= $t_sp - 100e-9 && $t < $t_sp} { set sample_p $vddl }
            }
        }
        set win 0
        foreach strobe [lrange $strobes 0 6] {
            set open [expr {[lindex $strobe 0] - 1.1e-6}]
            if {$t >= $open && $t < $open + 100e-9} { set win $vddl }
        }
        set lp [expr {$t < $t_en - 20e-9 ? 1.5 : 1.0}]
        set lm $lp
        if {abs($t - 8e-6) < 5e-9} { set lp $lp_peak }
        if {abs($t - ([dict get [lindex $reads 1] t_read] + 3e-6)) < 5e-9} { set lm $lm_peak }
        set row [list $t $en $ready $clatch $cmp $vout $vcmp $vref $az $cp $sample_n $sample_p $nw $pp $vddl]
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend row [expr {($code_now >> $bit) & 1 ? $vddl : 0}]
        }
        # 150 uW while reading the lit row, 400 uW elsewhere
        set lit [lindex $reads 1]
        set supply [expr {$t >= [dict get $lit t_read] - 300e-9 && $t < [dict get $lit t_sp] ? 150e-6 : 400e-6}]
        lappend row $win $row_start $lp $lm $supply
        lappend rows $row
    }
    set table [dict create names [linsert $::names 0 time] rows $rows]
    set expected [expr {abs(($vout_final - $vref) - $threshold) / $lsb}]
    return [list $table $expected $final_code]
}

proc figures_of {table} {
    set lines [split [string trim [capture { column_figures $table }]] \n]
    set result [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

proc capture {script} {
    set ::captured ""
    rename ::puts ::original_puts
    proc ::puts {args} { append ::captured [lindex $args end] \n }
    set code [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::original_puts ::puts
    if {$code} { error $message }
    return $::captured
}

# offset +7.3 mV, LSB 1.1 mV, threshold +0.4 mV, gains 0.95 and 0.9, p+ offset -3.2 mV
lassign [synthetic_column 7.3e-3 1.1e-3 0.4e-3 0.95 0.90 -3.2e-3] table expected code
set figures [figures_of $table]
check_near "ready time" [dict get $figures ready_us] 20.2 0.02
check_near "LSB" [dict get $figures lsb_mv] 1.1 0.01
check "final code" {[dict get $figures final_code] == $code}
check_near "comparator threshold" [dict get $figures comparator_offset_mv] 0.4 0.02
check_near "calibration error" [dict get $figures cal_error_lsb] $expected 0.02
check_near "n-well gain" [dict get $figures read_gain_n] 0.95 0.002
check_near "p+ gain" [dict get $figures read_gain_p] 0.90 0.002
check_near "smaller gain, p+ smaller" [dict get $figures read_gain_min] 0.90 0.002
check_near "p+ node step" [dict get $figures pp_step_v] 0.498 0.001
check_near "p+ dark offset, dark step taken out" [dict get $figures dark_offset_p_mv] 3.2 0.05
check_near "latch input, lm higher" [dict get $figures latch_input_max_v] 1.1 0.001
check_near "power over the lit read" [dict get $figures read_uw] 150.0 1.0

# the other order of gains, a negative threshold and offset, a positive p+ offset
lassign [synthetic_column -12.0e-3 0.9e-3 -1.6e-3 0.80 0.97 4.5e-3 0.002 1.15 1.0] table expected code
set figures [figures_of $table]
check_near "smaller gain, n-well smaller" [dict get $figures read_gain_min] 0.80 0.002
check_near "negative threshold" [dict get $figures comparator_offset_mv] -1.6 0.02
check_near "calibration error, second case" [dict get $figures cal_error_lsb] $expected 0.03
check_near "untrimmed offset" [dict get $figures untrimmed_mv] 12.0 0.01
check_near "latch input, lp higher during calibration" [dict get $figures latch_input_max_v] 1.15 0.001
check_near "positive p+ dark offset" [dict get $figures dark_offset_p_mv] 4.5 0.05

# a record whose comparator never changes over the search must fail
# an offset beyond the DAC range leaves the comparator at 1 over the whole search
lassign [synthetic_column 40e-3 0.5e-3 0 0.95 0.90 0] table expected code
check_error "threshold outside the search" { figures_of $table }

# a search cut short after four decisions brackets the threshold to 0.25 mV, over 0.1 LSB
lassign [synthetic_column 7.3e-3 1.1e-3 0.4e-3 0.95 0.90 -3.2e-3 0.002 1.05 1.1 4] table expected code
check_error "search too coarse" { figures_of $table }

# a record in which the third decision contradicts the later ones by 0.25 mV
lassign [synthetic_column 7.3e-3 1.1e-3 0.4e-3 0.95 0.90 -3.2e-3 0.002 1.05 1.1 8 2] table expected code
check_error "contradicting decisions" { figures_of $table }

# Recorded columns in tests/cases, written from synthetic_column with the rows in which nothing
# changes left out: LSB 0.8 mV and the threshold at +0.3 mV (offset +5.37 mV, gains 0.95 and
# 0.90, p+ offset -3.2 mV), and at -0.3 mV (offset -6.53 mV, gains 0.90 and 0.93, p+ offset
# +2.0 mV). The calibrated outputs sit 0.2700 mV and 0.1700 mV from the threshold.
set case_dir [file join $root tests cases]
set figures [figures_of [measure::read_wrdata [file join $case_dir column_threshold_plus.dat] $::names]]
check_near "recorded threshold at +0.3 mV" [dict get $figures comparator_offset_mv] 0.3 0.02
check_near "recorded calibration error, +0.3 mV" [dict get $figures cal_error_lsb] 0.3375 0.03
set figures [figures_of [measure::read_wrdata [file join $case_dir column_threshold_minus.dat] $::names]]
check_near "recorded threshold at -0.3 mV" [dict get $figures comparator_offset_mv] -0.3 0.02
check_near "recorded calibration error, -0.3 mV" [dict get $figures cal_error_lsb] 0.2125 0.03

# the +0.3 mV record with one row short of a number, and a record that is not there
check_error "garbled record" { measure::read_wrdata [file join $case_dir column_garbled.dat] $::names }
check_error "missing record" { measure::read_wrdata [file join $case_dir column_none.dat] $::names }

# a record with one read only must fail
lassign [synthetic_column 7.3e-3 1.1e-3 0.4e-3 0.95 0.90 -3.2e-3] table expected code
set index [lsearch -exact [dict get $table names] sample_p]
set rows {}
set seen 0
foreach row [dict get $table rows] {
    if {[lindex $row 0] > 30e-6} { lset row $index 0 }
    lappend rows $row
}
dict set table rows $rows
check_error "lit read missing" { figures_of $table }
