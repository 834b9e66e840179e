# Figures of the comparator bench, from the record and the noise totals that bench/comparator.spice writes.
source [file join [file dirname [info script]] lib.tcl]

set comparator_names {cmp inp vcmp clatch vddl lp lm outp outm}

# overdrives, search and gain decisions, as the deck runs them
set decision_count 14
# the search must leave the threshold within this, in volts
set bracket_limit 20e-6
# the latch's own input-referred noise, which .noise cannot see: a hand estimate for its input
# pair integrating onto its inner nodes, in volts rms
set latch_noise 2e-3

proc comparator_figures {table noise_path} {
    set t [measure::column $table time]
    foreach name $::comparator_names {
        set $name [measure::column $table $name]
    }
    set half [expr {[lindex $vddl end] / 2.0}]

    # every decision: input just before the strobe, verdict 90 ns after it
    set decisions {}
    foreach strobe [measure::crossings $t $clatch $half rise] {
        set before [expr {$strobe - 5e-9}]
        set after [expr {$strobe + 90e-9}]
        if {$after > [lindex $t end]} { error "record ends before the decision at $strobe" }
        lappend decisions [dict create time $strobe \
            input [expr {[measure::at $t $inp $before] - [measure::at $t $vcmp $before]}] \
            plates [expr {[measure::at $t $lp $before] - [measure::at $t $lm $before]}] \
            first [expr {[measure::at $t $outp $before] - [measure::at $t $outm $before]}] \
            verdict [expr {[measure::at $t $cmp $after] > $half}]]
    }
    if {[llength $decisions] != $::decision_count} {
        error "expected $::decision_count decisions, found [llength $decisions]"
    }

    # the overdrives and the two decisions either side of the threshold have known verdicts
    lassign [lrange $decisions 0 1] positive negative
    lassign [lrange $decisions end-1 end] above_decision below_decision
    if {![dict get $positive verdict] || [dict get $negative verdict]} { error "an overdrive was decided wrongly" }
    if {![dict get $above_decision verdict] || [dict get $below_decision verdict]} {
        error "a decision beside the threshold was wrong"
    }

    # threshold: between the highest input that gave 0 and the lowest that gave 1. Decisions
    # a few uV apart can contradict each other by a tolerance-sized amount, so an overlap is
    # taken like a gap.
    set below ""
    set above ""
    foreach decision $decisions {
        set input [dict get $decision input]
        if {[dict get $decision verdict]} {
            if {$above eq "" || $input < $above} { set above $input }
        } else {
            if {$below eq "" || $input > $below} { set below $input }
        }
    }
    if {abs($above - $below) > $::bracket_limit} {
        error "search leaves the threshold between [expr {$below * 1e3}] and [expr {$above * 1e3}] mV"
    }
    measure::print cmp_offset_mv [expr {($below + $above) / 2.0 * 1e3}]

    # gains to the latch inputs and of the first stage, between the two decisions beside the threshold
    set step [expr {[dict get $above_decision input] - [dict get $below_decision input]}]
    if {$step <= 0} { error "the decisions beside the threshold are not ordered" }
    measure::print preamp_gain [expr {([dict get $above_decision plates] - [dict get $below_decision plates]) / $step}]
    measure::print first_stage_gain [expr {([dict get $above_decision first] - [dict get $below_decision first]) / $step}]

    # decision time below the threshold: strobe to cmp falling
    set strobe [dict get $below_decision time]
    set falls {}
    foreach edge [measure::crossings $t $cmp $half fall] {
        if {$edge > $strobe} { lappend falls $edge }
    }
    if {![llength $falls]} { error "cmp never fell after the last strobe" }
    measure::print decision_ns [expr {([lindex $falls 0] - $strobe) * 1e9}]

    # latch inputs over the whole run, overdrives and the parked read swing included
    set start [lindex $t 0]
    set end [lindex $t end]
    measure::print latch_input_max_v [expr {max([measure::maximum $t $lp $start $end], [measure::maximum $t $lm $start $end])}]

    # Decision noise, an estimate: the preamp's noise at the latch inputs counts twice (stored at
    # release and present at the strobe), the clamps' noise on the second stage's inputs and on
    # the plates once each (sampled at release), then the latch's own.
    set noise [read_noise $noise_path]
    set gain_plates [dict get $noise gain_plates]
    set gain_mid [dict get $noise gain_mid]
    set variance [expr {2 * ([dict get $noise preamp_noise] / $gain_plates) ** 2 \
        + ([dict get $noise mid_noise] / $gain_mid) ** 2 \
        + ([dict get $noise plate_noise] / $gain_plates) ** 2 \
        + ($::latch_noise / $gain_plates) ** 2}]
    measure::print decision_noise_mv [expr {sqrt($variance) * 1e3}]
}

# noise totals: one line of names and values, every one positive and finite
proc read_noise {path} {
    if {![file exists $path]} { error "no noise file $path" }
    set handle [open $path]
    set words [string trim [read $handle]]
    close $handle
    if {[llength $words] % 2} { error "$path: names and values do not pair up" }
    set noise [dict create {*}$words]
    foreach name {gain_plates gain_mid preamp_noise mid_noise plate_noise} {
        if {![dict exists $noise $name]} { error "$path: no $name" }
        set value [dict get $noise $name]
        if {![measure::finite $value] || $value <= 0} { error "$path: $name is $value" }
    }
    return $noise
}

if {[info exists argv0] && [file tail $argv0] eq "comparator.tcl"} {
    set dir [expr {[llength $argv] ? [lindex $argv 0] : "."}]
    if {[info exists env(SIGNOFF_DIR)] && ![llength $argv]} { set dir $env(SIGNOFF_DIR) }
    comparator_figures [measure::read_wrdata [file join $dir comparator.dat] $comparator_names] [file join $dir noise.txt]
}
