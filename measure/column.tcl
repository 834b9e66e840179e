# Figures of the whole-column bench, from the waveforms that bench/column.spice writes.
source [file join [file dirname [info script]] lib.tcl]

set names {en ready clatch cmp vout vcmp vref az cp sample_n sample_p nw pp vddl code5 code4 code3 code2 code1 code0
    win row_start lp lm unit sink supply_w}

# fingers of the DAC's fixed sink
set sink_fingers 32

proc column_figures {table} {
    set t [measure::column $table time]
    foreach name $::names {
        set $name [measure::column $table $name]
    }
    set half [expr {[lindex $vddl end] / 2.0}]

    # enable to ready
    set t_en [lindex [measure::crossings $t $en $half rise] 0]
    set t_ready [lindex [measure::crossings $t $ready $half rise] 0]
    if {$t_en eq "" || $t_ready eq ""} { error "en or ready never rose" }
    measure::print ready_us [expr {($t_ready - $t_en) * 1e6}]

    # every comparator decision: output and reference just before the strobe,
    # decision 90 ns after it, code at the strobe
    set decisions {}
    foreach td [measure::crossings $t $clatch $half rise] {
        set value 0
        foreach bit {code5 code4 code3 code2 code1 code0} {
            set value [expr {2 * $value + ([measure::at $t [set $bit] [expr {$td - 5e-9}]] > $half)}]
        }
        lappend decisions [dict create time $td code $value \
            vout [measure::at $t $vout [expr {$td - 5e-9}]] \
            vcmp [measure::at $t $vcmp [expr {$td - 5e-9}]] \
            cmp [expr {[measure::at $t $cmp [expr {$td + 90e-9}]] > $half}]]
    }

    # calibration: the seven decisions up to ready; monitor: those after the row read
    set read_end [lindex [measure::crossings $t $sample_p $half fall] 0]
    if {$read_end eq ""} { error "no p+ sample strobe" }
    set calibration {}
    set monitor {}
    foreach decision $decisions {
        set td [dict get $decision time]
        if {$td <= $t_ready + 50e-9} {
            lappend calibration $decision
        } elseif {$td > $read_end} {
            lappend monitor $decision
        }
    }
    if {[llength $calibration] != 7} { error "expected 7 calibration decisions, found [llength $calibration]" }

    # DAC LSB from the output against the code over the calibration cycles
    set codes {}
    set outputs {}
    foreach decision $calibration {
        lappend codes [dict get $decision code]
        lappend outputs [dict get $decision vout]
    }
    lassign [measure::line_fit $codes $outputs] slope
    set lsb [expr {abs($slope)}]
    if {$lsb == 0} { error "the output does not move with the code" }
    measure::print lsb_mv [expr {$lsb * 1e3}]
    measure::print final_code [lindex $codes end]

    # DAC unit (bit 0) and sink (per finger) currents over the first window
    set window_open [lindex [measure::crossings $t $win $half rise] 0]
    set window_close [lindex [measure::crossings $t $win $half fall] 0]
    if {$window_open eq "" || $window_close eq ""} { error "no DAC window" }
    set unit_now [lmap value $unit {expr {abs($value)}}]
    set sink_now [lmap value $sink {expr {abs($value) / $::sink_fingers}}]
    measure::print dac_unit_na [expr {[measure::average $t $unit_now $window_open $window_close] * 1e9}]
    measure::print dac_sink_na [expr {[measure::average $t $sink_now $window_open $window_close] * 1e9}]

    set vref_value [measure::at $t $vref $t_ready]
    set first [lindex $calibration 0]
    set final [lindex $calibration end]
    measure::print untrimmed_mv [expr {abs([dict get $first vout] - $vref_value) * 1e3}]
    measure::print trimmed_mv [expr {abs([dict get $final vout] - $vref_value) * 1e3}]

    # comparator threshold from the vcmp ramp: the output minus reference at which cmp changes
    if {[llength $monitor] < 4} { error "fewer than four monitor decisions" }
    set threshold ""
    set previous ""
    foreach decision $monitor {
        set difference [expr {[dict get $decision vout] - [dict get $decision vcmp]}]
        if {$previous ne "" && [dict get $decision cmp] != [dict get $previous cmp]} {
            set previous_difference [expr {[dict get $previous vout] - [dict get $previous vcmp]}]
            set threshold [expr {($difference + $previous_difference) / 2.0}]
            break
        }
        set previous $decision
    }
    if {$threshold eq ""} { error "cmp never changed over the vcmp ramp" }
    measure::print comparator_offset_mv [expr {$threshold * 1e3}]

    # calibration error: calibrated output against the threshold, in LSB
    set calibrated [expr {[dict get $final vout] - [dict get $final vcmp]}]
    measure::print cal_error_lsb [expr {abs($calibrated - $threshold) / $lsb}]

    # row read: each junction's output at its strobe's falling edge
    set t_sn [lindex [measure::crossings $t $sample_n $half fall] 0]
    set t_sp $read_end
    if {$t_sn eq ""} { error "no n-well sample strobe" }
    set t_az {}
    foreach edge [measure::crossings $t $az $half fall] { if {$edge < $t_sn} { set t_az $edge } }
    set t_cp {}
    foreach edge [measure::crossings $t $cp $half fall] { if {$edge < $t_sn} { set t_cp $edge } }
    if {$t_az eq "" || $t_cp eq ""} { error "no transfer start before the n-well strobe" }

    # latch inputs over the read, from row start to just after the p+ strobe
    set t_row [lindex [measure::crossings $t $row_start $half rise] 0]
    if {$t_row eq ""} { error "no row start" }
    set latch_max [expr {max([measure::maximum $t $lp $t_row [expr {$t_sp + 200e-9}]], \
        [measure::maximum $t $lm $t_row [expr {$t_sp + 200e-9}]])}]
    measure::print latch_input_max_v $latch_max

    # power over the read, from row start to the p+ strobe, without the logic
    measure::print read_uw [expr {[measure::average $t $supply_w $t_row $t_sp] * 1e6}]

    set nw_step [expr {[measure::at $t $nw $t_sn] - [measure::at $t $nw $t_az]}]
    set pp_step [expr {[measure::at $t $pp $t_cp] - [measure::at $t $pp $t_sp]}]
    if {abs($nw_step) < 0.05 || abs($pp_step) < 0.05} { error "integrating-node steps under 50 mV" }

    # the n-well read's dark output is the calibrated output; the p+ read's is taken as vref
    set gain_n [expr {([dict get $final vout] - [measure::at $t $vout [expr {$t_sn - 5e-9}]]) / $nw_step}]
    set gain_p [expr {([measure::at $t $vout [expr {$t_sp - 5e-9}]] - $vref_value) / $pp_step}]
    measure::print nw_step_v $nw_step
    measure::print pp_step_v $pp_step
    measure::print read_gain_n $gain_n
    measure::print read_gain_p $gain_p
    measure::print read_gain_min [expr {min($gain_n, $gain_p)}]
}

if {[info exists argv0] && [file tail $argv0] eq "column.tcl"} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : "column.dat"}]
    if {[info exists env(SIGNOFF_DIR)] && ![llength $argv]} { set path [file join $env(SIGNOFF_DIR) column.dat] }
    column_figures [measure::read_wrdata $path $names]
}
