# Figures of the whole-column bench, from the waveforms that bench/column.spice writes.
source [file join [file dirname [info script]] lib.tcl]

set names {en ready clatch cmp vout vcmp vref az cp sample_n sample_p nw pp vddl code5 code4 code3 code2 code1 code0
    win row_start lp lm supply_w}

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

    # calibration: the seven decisions up to ready; monitor: those after it, since a read
    # strobes no decision
    set calibration {}
    set monitor {}
    foreach decision $decisions {
        if {[dict get $decision time] <= $t_ready + 50e-9} {
            lappend calibration $decision
        } else {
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

    set vref_value [measure::at $t $vref $t_ready]
    set first [lindex $calibration 0]
    set final [lindex $calibration end]
    measure::print untrimmed_mv [expr {abs([dict get $first vout] - $vref_value) * 1e3}]
    measure::print trimmed_mv [expr {abs([dict get $final vout] - $vref_value) * 1e3}]

    # comparator threshold from the monitor's search of vcmp: it lies between the highest
    # output-minus-reference that gave 0 and the lowest that gave 1
    if {[llength $monitor] < 4} { error "fewer than four monitor decisions" }
    set below ""
    set above ""
    foreach decision $monitor {
        set difference [expr {[dict get $decision vout] - [dict get $decision vcmp]}]
        if {[dict get $decision cmp]} {
            if {$above eq "" || $difference < $above} { set above $difference }
        } else {
            if {$below eq "" || $difference > $below} { set below $difference }
        }
    }
    if {$below eq "" || $above eq ""} { error "cmp never changed over the monitor search" }
    # Decisions within a few uV of the threshold can contradict each other by a tolerance-sized
    # amount, so an overlap is taken like a gap, and either must stay within 0.1 LSB.
    if {abs($above - $below) > 0.1 * $lsb} {
        error "monitor search leaves the threshold between [expr {$below * 1e3}] and [expr {$above * 1e3}] mV, over 0.1 LSB apart"
    }
    set threshold [expr {($below + $above) / 2.0}]
    measure::print comparator_offset_mv [expr {$threshold * 1e3}]
    # negative where the decisions overlap
    measure::print comparator_bracket_mv [expr {($above - $below) * 1e3}]

    # calibration error: calibrated output against the threshold, in LSB
    set calibrated [expr {[dict get $final vout] - [dict get $final vcmp]}]
    measure::print cal_error_lsb [expr {abs($calibrated - $threshold) / $lsb}]

    # latch inputs from enable to the end of the record
    set latch_max [expr {max([measure::maximum $t $lp $t_en [lindex $t end]], \
        [measure::maximum $t $lm $t_en [lindex $t end]])}]
    measure::print latch_input_max_v $latch_max

    # the two row reads, dark then lit: each junction's output at its strobe's falling edge
    set strobes_n [measure::crossings $t $sample_n $half fall]
    set strobes_p [measure::crossings $t $sample_p $half fall]
    if {[llength $strobes_n] != 2 || [llength $strobes_p] != 2} {
        error "expected a dark and a lit read, found [llength $strobes_n] n-well and [llength $strobes_p] p+ strobes"
    }
    set reads {}
    foreach t_sn $strobes_n t_sp $strobes_p {
        lappend reads [read_levels $t $az $cp $nw $pp $vout $half $t_sn $t_sp]
    }
    lassign $reads dark lit

    # power over the lit read, from its row start to its p+ strobe, without the logic
    set t_row ""
    foreach edge [measure::crossings $t $row_start $half rise] {
        if {$edge < [dict get $lit t_sp] && $edge > [dict get $dark t_sp]} { set t_row $edge }
    }
    if {$t_row eq ""} { error "no row start for the lit read" }
    measure::print read_uw [expr {[measure::average $t $supply_w $t_row [dict get $lit t_sp]] * 1e6}]

    # gains from the dark read to the lit one
    set nw_step [expr {[dict get $lit nw_step] - [dict get $dark nw_step]}]
    set pp_step [expr {[dict get $lit pp_step] - [dict get $dark pp_step]}]
    if {abs($nw_step) < 0.05 || abs($pp_step) < 0.05} { error "integrating-node steps under 50 mV" }
    set gain_n [expr {([dict get $dark vout_n] - [dict get $lit vout_n]) / $nw_step}]
    set gain_p [expr {([dict get $lit vout_p] - [dict get $dark vout_p]) / $pp_step}]
    measure::print nw_step_v $nw_step
    measure::print pp_step_v $pp_step
    measure::print read_gain_n $gain_n
    measure::print read_gain_p $gain_p
    measure::print read_gain_min [expr {min($gain_n, $gain_p)}]

    # p+ dark offset: the p+ output at zero node step, against vref, taking out what little
    # the dark read integrated
    set vref_dark [measure::at $t $vref [dict get $dark t_sp]]
    set dark_p [expr {[dict get $dark vout_p] - $gain_p * [dict get $dark pp_step] - $vref_dark}]
    measure::print dark_offset_p_mv [expr {abs($dark_p) * 1e3}]
}

# levels of one row read: node steps from the end of its sampling to its strobes, and the
# output just before each strobe
proc read_levels {t az cp nw pp vout half t_sn t_sp} {
    set t_az ""
    foreach edge [measure::crossings $t $az $half fall] { if {$edge < $t_sn} { set t_az $edge } }
    set t_cp ""
    foreach edge [measure::crossings $t $cp $half fall] { if {$edge < $t_sn} { set t_cp $edge } }
    if {$t_az eq "" || $t_cp eq ""} { error "no transfer start before the n-well strobe at $t_sn" }
    if {$t_sp <= $t_sn} { error "p+ strobe before the n-well strobe at $t_sn" }
    return [dict create t_sn $t_sn t_sp $t_sp \
        nw_step [expr {[measure::at $t $nw $t_sn] - [measure::at $t $nw $t_az]}] \
        pp_step [expr {[measure::at $t $pp $t_cp] - [measure::at $t $pp $t_sp]}] \
        vout_n [measure::at $t $vout [expr {$t_sn - 5e-9}]] \
        vout_p [measure::at $t $vout [expr {$t_sp - 5e-9}]]]
}

if {[info exists argv0] && [file tail $argv0] eq "column.tcl"} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : "column.dat"}]
    if {[info exists env(SIGNOFF_DIR)] && ![llength $argv]} { set path [file join $env(SIGNOFF_DIR) column.dat] }
    column_figures [measure::read_wrdata $path $names]
}
