# Offset parameters of one mismatch seed from bench/offset_seed.spice (core and DAC) and
# bench/offset_comparator.spice (comparator), and the model run on them.
source [file join [file dirname [info script]] lib.tcl]

set core_names {vout vref win c5 c4 c3 c2 c1 c0 sample_n sample_p vddl}
set comparator_names {clatch cmp inp vcmp vddl}
# one record holding both serves as well, as in the tests
set offset_names {vout vref win c5 c4 c3 c2 c1 c0 sample_n sample_p clatch cmp inp vcmp vddl}

# A window's output step, from just before it opens to 7 clocks later. A code-32 window's step
# is then within 0.002 mV of its value at the strobe, 10 clocks after the window, while the
# largest weights still creep by about 0.2 % a clock at slow_hot.
set step_interval 700e-9
set before 5e-9
# the logic takes a decision as the latch resets, two clocks after the strobe, and the clamp
# that closes a clock after the strobe can still settle an undecided latch
set decision_delay 195e-9

# codes of the weight windows: the PMOS units alone, code 31 with the extra NMOS unit, and the
# NMOS units below it
set source_codes {33 34 36 40 48}
set sink_codes {30 29 27 23 15}

# trim code at time t from the six code lines
proc code_at {table t half} {
    set value 0
    foreach bit {c5 c4 c3 c2 c1 c0} {
        set level [measure::at [measure::column $table time] [measure::column $table $bit] $t]
        set value [expr {2 * $value + ($level > $half)}]
    }
    return $value
}

# the one rising edge of a strobe line
proc strobe {times values half name} {
    set edges [measure::crossings $times $values $half rise]
    if {[llength $edges] != 1} { error "expected one $name strobe, found [llength $edges]" }
    return [lindex $edges 0]
}

# Returns a dict with the model's parameters (off_n_mv, off_p_mv, wp0_mv .. wp4_mv,
# wn0_mv .. wn4_mv, wnx_mv, cmp_mv) and the decks' other figures, from the core's record and
# the comparator's (by default the same table).
proc offset_parameters {table {comparator_table ""}} {
    if {$comparator_table eq ""} { set comparator_table $table }
    set t [measure::column $table time]
    foreach name $::core_names {
        set $name [measure::column $table $name]
    }
    set half [expr {[lindex $vddl end] / 2.0}]
    set result [dict create]

    # transfer offsets at each junction's strobe
    set t_n [strobe $t $sample_n $half sample_n]
    set t_p [strobe $t $sample_p $half sample_p]
    if {$t_p <= $t_n} { error "the p+ strobe comes before the n-well strobe" }
    foreach junction {n p} t_strobe [list $t_n $t_p] {
        set t_read [expr {$t_strobe - $::before}]
        dict set result off_${junction}_mv \
            [expr {1e3 * ([measure::at $t $vout $t_read] - [measure::at $t $vref $t_read])}]
    }

    # output step of every window: one code-32 window in each transfer, then the weight
    # windows in order, the first of them repeated at the end
    set zero [dict create]
    set weights {}
    set codes {}
    foreach t_window [measure::crossings $t $win $half rise] {
        set code [code_at $table $t_window $half]
        set t0 [expr {$t_window - $::before}]
        set t1 [expr {$t0 + $::step_interval}]
        set step [expr {1e3 * ([measure::at $t $vout $t1] - [measure::at $t $vout $t0])}]
        set junction [expr {$t_window < $t_n ? "n" : $t_window < $t_p ? "p" : ""}]
        if {$junction ne ""} {
            if {$code != 32} { error "the $junction transfer's window has code $code, not 32" }
            if {[dict exists $zero $junction]} { error "two windows in the $junction transfer" }
            if {$t1 > ($junction eq "n" ? $t_n : $t_p)} { error "the $junction transfer's window ends after its strobe" }
            dict set zero $junction $step
            continue
        }
        lappend codes $code
        lappend weights $step
    }
    foreach junction {n p} {
        if {![dict exists $zero $junction]} { error "no code-32 window in the $junction transfer" }
    }
    if {[llength $codes] < 2 || [lindex $codes 0] != [lindex $codes end]} {
        error "the weight windows do not end with their first code again: $codes"
    }
    set steps [dict create]
    foreach code [lrange $codes 0 end-1] step [lrange $weights 0 end-1] {
        if {[dict exists $steps $code]} { error "two weight windows with code $code" }
        dict set steps $code $step
    }
    foreach code [concat $::source_codes 31 $::sink_codes] {
        if {![dict exists $steps $code]} { error "no weight window with code $code" }
    }
    if {[dict size $steps] != 11} { error "weight windows with other codes: [dict keys $steps]" }

    # weights against the p+ transfer's code-32 window, in whose state they are taken
    set z [dict get $zero p]
    foreach bit {0 1 2 3 4} code $::source_codes {
        dict set result wp${bit}_mv [expr {[dict get $steps $code] - $z}]
    }
    dict set result wnx_mv [expr {[dict get $steps 31] - $z}]
    foreach bit {0 1 2 3 4} code $::sink_codes {
        dict set result wn${bit}_mv [expr {[dict get $steps $code] - [dict get $steps 31]}]
    }

    # Move of the reference window between its two windows: a DAC whose lines a code edge
    # disturbs gives another step the second time. The LSB is the mean size of a unit's step,
    # whatever its sign, so that a DAC with a dead or reversed half still has one.
    set lsb 0.0
    foreach name {wp0 wp1 wp2 wp3 wp4 wn0 wn1 wn2 wn3 wn4 wnx} {
        set lsb [expr {$lsb + abs([dict get $result ${name}_mv]) / 63.0}]
    }
    if {!($lsb > 1e-3)} { error "the DAC gives no step at any code: LSB of $lsb mV" }
    set drift [expr {([lindex $weights end] - [lindex $weights 0]) / $lsb}]

    # comparator threshold: the offset between the highest input that gave 0 and the lowest
    # that gave 1, which must lie above it
    set t [measure::column $comparator_table time]
    foreach name $::comparator_names {
        set $name [measure::column $comparator_table $name]
    }
    set half [expr {[lindex $vddl end] / 2.0}]
    set low ""
    set high ""
    foreach t_latch [measure::crossings $t $clatch $half rise] {
        set t0 [expr {$t_latch - $::before}]
        set input [expr {[measure::at $t $inp $t0] - [measure::at $t $vcmp $t0]}]
        set decision [expr {[measure::at $t $cmp [expr {$t_latch + $::decision_delay}]] > $half}]
        if {$decision && ($high eq "" || $input < $high)} { set high $input }
        if {!$decision && ($low eq "" || $input > $low)} { set low $input }
    }
    if {$low eq "" || $high eq ""} { error "the comparator gave one decision throughout, so its threshold lies outside the search" }
    if {$low >= $high} { error "comparator decisions out of order: 0 at [expr {$low * 1e3}] mV, 1 at [expr {$high * 1e3}] mV" }
    dict set result cmp_mv [expr {1e3 * ($low + $high) / 2.0}]

    # the column without its DAC, and the DAC's own zero
    dict set result own_offset_n_mv [expr {[dict get $result off_n_mv] - [dict get $zero n]}]
    dict set result own_offset_p_mv [expr {[dict get $result off_p_mv] - [dict get $zero p]}]
    dict set result dac_zero_mv [dict get $zero n]
    dict set result dac_zero_p_mv [dict get $zero p]
    dict set result lsb_mv $lsb
    dict set result dac_zero_lsb [expr {[dict get $zero n] / $lsb}]
    dict set result reference_drift_lsb $drift
    dict set result reference_move_lsb [expr {abs($drift)}]
    return $result
}

# the names that the model reads
set model_names {off_n_mv off_p_mv wp0_mv wp1_mv wp2_mv wp3_mv wp4_mv wn0_mv wn1_mv wn2_mv
    wn3_mv wn4_mv wnx_mv cmp_mv}

proc write_parameters {path parameters} {
    set handle [open $path w]
    puts $handle "# offset parameters of one seed from bench/offset_seed.spice, written by measure/offset_model.tcl"
    foreach name $::model_names {
        puts $handle [format "%s = %.6f" $name [dict get $parameters $name]]
    }
    close $handle
}

# name = value lines of the model's output
proc model_figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![measure::finite $value]} { error "model printed $name = $value" }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "the model printed no $name" }
    }
    return $figures
}

# One seed: deck, ngspice, parameters, model. Runs in SIGNOFF_DIR from the project's root.
proc offset_run {root model} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_SEED} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set dir $::env(SIGNOFF_DIR)

    measure::spice_init $dir
    set cpu 0.0
    foreach name {offset_seed offset_comparator} {
        measure::spice_deck [file join $root bench $name.spice] $dir $name \
            [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
        set cpu [expr {$cpu + [dict get [measure::spice_run $dir $name] cpu]}]
    }
    set parameters [offset_parameters \
        [measure::read_wrdata [file join $dir offset.dat] $::core_names] \
        [measure::read_wrdata [file join $dir comparator.dat] $::comparator_names]]
    set params_path [file join $dir offset.params]
    write_parameters $params_path $parameters

    if {![file exists $model]} { error "no model at $model" }
    set text [exec vvp -n $model +params=$params_path +mode=offset +seed=$::env(SIGNOFF_SEED)]
    set figures [model_figures $text {residual_n_mv residual_p_mv untrimmed_n_mv untrimmed_p_mv code}]

    foreach name {residual_n_mv residual_p_mv untrimmed_n_mv untrimmed_p_mv code} {
        measure::print $name [dict get $figures $name]
    }
    foreach name {own_offset_n_mv own_offset_p_mv dac_zero_mv dac_zero_p_mv dac_zero_lsb cmp_mv
                  lsb_mv reference_drift_lsb reference_move_lsb} {
        measure::print $name [dict get $parameters $name]
    }
    foreach name [lrange $::model_names 2 end-1] { measure::print $name [dict get $parameters $name] }
    measure::print spice_cpu_s $cpu
}

if {[info exists argv0] && [file tail $argv0] eq "offset_model.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] != 1} { error "usage: offset_model.tcl MODEL.vvp" }
    set model [file normalize [lindex $argv 0]]
    cd $::env(SIGNOFF_DIR)
    offset_run $root $model
}
