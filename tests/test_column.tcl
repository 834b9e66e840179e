# Known-answer tests of measure/column.tcl on a synthetic column record
source [file join $root measure column.tcl]

# A column with output offset `offset`, DAC step `lsb` and comparator threshold `threshold`
# (cmp = 1 when vout - vcmp > threshold). The SAR runs as the logic does. Over the read the
# latch inputs peak at `lp_peak` and `lm_peak`; during calibration they reach 1.3 V.
proc synthetic_column {offset lsb threshold gain_n gain_p {lp_peak 1.05} {lm_peak 1.1}} {
    set vddl 1.2
    set vref 1.4
    set t_en 0.5e-6
    set unit_a 3.1e-9
    set sink_a [expr {32 * 2.9e-9}]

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
    set t_ready [lindex $strobes end 0]
    set vout_final [lindex $strobes end 2]
    set final_code [lindex $strobes end 1]
    set t_window [expr {5e-6 - 1.1e-6}]

    # row read after ready
    set t_read [expr {$t_ready + 3.6e-6}]
    set t_cp $t_read
    set t_az [expr {$t_read + 100e-9}]
    set t_reset [expr {$t_read + 300e-9}]
    set t_sn [expr {$t_read + 1.8e-6}]
    set t_sp [expr {$t_read + 4.1e-6}]
    set vout_n [expr {$vout_final - $gain_n * 0.6}]
    set vout_p [expr {$vref + $gain_p * 0.5}]

    # monitor after the read: vcmp ramps from vref - 4 mV in 0.25 mV steps
    set t_monitor [expr {$t_sp + 3e-6}]
    for {set step 0} {$step < 32} {incr step} {
        set vcmp [expr {$vref - 4e-3 + $step * 0.25e-3}]
        lappend strobes [list [expr {$t_monitor + $step * 0.5e-6}] $final_code $vout_final $vcmp \
            [expr {$vout_final - $vcmp > $threshold}]]
    }
    set t_end [expr {$t_monitor + 32 * 0.5e-6}]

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
        set az [expr {$t < $t_az ? $vddl : 0}]
        set cp [expr {$t < $t_cp ? $vddl : 0}]
        set nw [expr {$t < $t_reset ? 2.0 : 2.6}]
        set pp [expr {$t < $t_reset ? 1.0 : 0.5}]
        if {$t >= $t_read && $t < $t_sp + 500e-9} {
            set vout [expr {$t < $t_reset + 50e-9 ? $vout_final : ($t < $t_sn + 200e-9 ? $vout_n : $vout_p)}]
        }
        set sample_n [expr {$t >= $t_sn - 100e-9 && $t < $t_sn ? $vddl : 0}]
        set sample_p [expr {$t >= $t_sp - 100e-9 && $t < $t_sp ? $vddl : 0}]
        set row_start [expr {$t >= $t_read - 100e-9 && $t < $t_read ? $vddl : 0}]
        set win 0
        foreach strobe [lrange $strobes 0 6] {
            set open [expr {[lindex $strobe 0] - 1.1e-6}]
            if {$t >= $open && $t < $open + 100e-9} { set win $vddl }
        }
        set in_first [expr {$t >= $t_window - 50e-9 && $t < $t_window + 150e-9}]
        set unit [expr {$in_first ? -$unit_a : -0.2e-9}]
        set sink [expr {$in_first ? $sink_a : 2 * $sink_a}]
        set lp 0.6
        set lm 0.6
        if {$t > 2e-6 && $t < 3e-6} { set lp 1.3; set lm 1.3 }
        if {abs($t - ($t_read + 1e-6)) < 5e-9} { set lp $lp_peak }
        if {abs($t - ($t_read + 3e-6)) < 5e-9} { set lm $lm_peak }
        set row [list $t $en $ready $clatch $cmp $vout $vcmp $vref $az $cp $sample_n $sample_p $nw $pp $vddl]
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend row [expr {($code_now >> $bit) & 1 ? $vddl : 0}]
        }
        # 150 uW while reading, 400 uW before
        set supply [expr {$t >= $t_read - 100e-9 && $t < $t_sp ? 150e-6 : 400e-6}]
        lappend row $win $row_start $lp $lm $unit $sink $supply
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

# offset +7.3 mV, LSB 1.1 mV, threshold +0.4 mV, gains 0.95 and 0.9
lassign [synthetic_column 7.3e-3 1.1e-3 0.4e-3 0.95 0.90] table expected code
set figures [figures_of $table]
check_near "ready time" [dict get $figures ready_us] 20.1 0.02
check_near "LSB" [dict get $figures lsb_mv] 1.1 0.01
check "final code" {[dict get $figures final_code] == $code}
check_near "comparator threshold" [dict get $figures comparator_offset_mv] 0.4 0.13
check_near "calibration error" [dict get $figures cal_error_lsb] $expected 0.12
check_near "n-well gain" [dict get $figures read_gain_n] 0.95 0.002
check_near "p+ gain" [dict get $figures read_gain_p] 0.90 0.002
check_near "smaller gain, p+ smaller" [dict get $figures read_gain_min] 0.90 0.002
check_near "DAC unit current" [dict get $figures dac_unit_na] 3.1 0.05
check_near "DAC sink current per finger" [dict get $figures dac_sink_na] 2.9 0.05
check_near "latch input, lm higher" [dict get $figures latch_input_max_v] 1.1 0.001
check_near "power over the read" [dict get $figures read_uw] 150.0 1.0

# the other order of gains, a negative threshold and offset
lassign [synthetic_column -12.0e-3 0.9e-3 -1.6e-3 0.80 0.97 1.15 1.0] table expected code
set figures [figures_of $table]
check_near "smaller gain, n-well smaller" [dict get $figures read_gain_min] 0.80 0.002
check_near "negative threshold" [dict get $figures comparator_offset_mv] -1.6 0.13
check_near "calibration error, second case" [dict get $figures cal_error_lsb] $expected 0.15
check_near "untrimmed offset" [dict get $figures untrimmed_mv] 12.0 0.01
check_near "latch input, lp higher" [dict get $figures latch_input_max_v] 1.15 0.001

# a record whose comparator never changes over the ramp must fail
# an offset beyond the DAC range leaves the comparator at 1 over the whole ramp
lassign [synthetic_column 40e-3 0.5e-3 0 0.95 0.90] table expected code
check_error "threshold outside the ramp" { figures_of $table }
