# Figures of the linearity bench, from the waveforms that bench/linearity.spice writes.
source [file join [file dirname [info script]] lib.tcl]

set names {vout nw pp fb az cn cp vref}

# levels that a stimulus holds for at least min_length seconds within [t0, t1]:
# a list of {end level}, each end being the last sample of its level
proc plateaus {times values t0 t1 tolerance min_length} {
    set result {}
    set start ""
    set previous_t ""
    foreach t $times y $values {
        if {$t < $t0 || $t > $t1} continue
        if {$start eq ""} {
            set start $t
            set level $y
        } elseif {abs($y - $level) > $tolerance} {
            if {$previous_t - $start >= $min_length} { lappend result [list $previous_t $level] }
            set start $t
            set level $y
        }
        set previous_t $t
    }
    if {$start ne "" && $previous_t - $start >= $min_length} { lappend result [list $previous_t $level] }
    return $result
}

# output against the node over one transfer; prints the INL and the gain
proc transfer_figures {t node vout vref t0 t1 label} {
    set levels {}
    set outputs {}
    set steps [plateaus $t $node $t0 $t1 1e-3 200e-9]
    foreach plateau $steps {
        lassign $plateau end level
        lappend levels $level
        lappend outputs [measure::at $t $vout [expr {$end - 10e-9}]]
    }
    if {[llength $levels] != 11} { error "$label transfer: expected 11 levels, found [llength $levels]" }
    set swing [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
    if {abs($swing - 1.0) > 0.05} { error "$label transfer: levels span $swing V, not 1 V" }
    lassign [measure::line_fit $levels $outputs] slope
    measure::print inl_${label}_pct [measure::inl_pct $levels $outputs]
    measure::print gain_${label} [expr {abs($slope)}]
    # output at the sampled level, against vref: the transfer's own offset
    set first_end [lindex $steps 0 0]
    set offset [expr {[lindex $outputs 0] - [measure::at $t $vref [expr {$first_end - 10e-9}]]}]
    measure::print offset_${label}_mv [expr {$offset * 1e3}]
}

proc linearity_figures {table} {
    set t [measure::column $table time]
    foreach name $::names {
        set $name [measure::column $table $name]
    }
    set half 0.6

    # n-well transfer: feedback on until unity gain again
    set fb_on [lindex [measure::crossings $t $fb $half rise] 0]
    if {$fb_on eq ""} { error "feedback never closed" }
    set az_back ""
    foreach edge [measure::crossings $t $az $half rise] { if {$edge > $fb_on} { set az_back $edge; break } }
    if {$az_back eq ""} { error "no return to unity gain after the n-well transfer" }
    transfer_figures $t $nw $vout $vref $fb_on $az_back n

    # p+ transfer: Cs_p connected again until the end
    set cp_on ""
    foreach edge [measure::crossings $t $cp $half rise] { if {$edge > $az_back} { set cp_on $edge; break } }
    if {$cp_on eq ""} { error "Cs_p never connected for the p+ transfer" }
    transfer_figures $t $pp $vout $vref $cp_on [lindex $t end] p
}

if {[info exists argv0] && [file tail $argv0] eq "linearity.tcl"} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : "linearity.dat"}]
    if {[info exists env(SIGNOFF_DIR)] && ![llength $argv]} { set path [file join $env(SIGNOFF_DIR) linearity.dat] }
    linearity_figures [measure::read_wrdata $path $names]
}
