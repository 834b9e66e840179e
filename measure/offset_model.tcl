# Offset parameters of one mismatch seed from bench/offset_seed.spice, and the model run on them.
source [file join [file dirname [info script]] lib.tcl]

set offset_names {vout vref win c5 c4 c3 c2 c1 c0 sample_n sample_p clatch cmp inp vcmp vddl}

# a window's output step is read 10 clocks after it opens, where the latch strobes
set step_interval 1e-6
set before 5e-9
# the logic takes a decision as the latch resets, two clocks after the strobe, and the clamp
# that closes a clock after the strobe can still settle an undecided latch
set decision_delay 195e-9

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

# Returns a dict of off_n_mv, off_p_mv, w0_mv .. w5_mv and cmp_mv.
proc offset_parameters {table} {
    set t [measure::column $table time]
    foreach name $::offset_names {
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

    # output step of every window, by its code: the n-well transfer's own window (code 32,
    # before the n-well strobe) and the weight windows after that strobe; the p+ transfer's
    # window (code 32 again) is not used
    set steps [dict create]
    foreach t_window [measure::crossings $t $win $half rise] {
        if {$t_window > $t_p} { error "a window after the p+ strobe" }
        set code [code_at $table $t_window $half]
        if {$t_window < $t_n} {
            if {$code != 32} { error "the n-well transfer's window has code $code, not 32" }
            set code n32
        } elseif {$code == 32} {
            continue
        }
        if {[dict exists $steps $code]} { error "two windows with code $code" }
        set t0 [expr {$t_window - $::before}]
        dict set steps $code [expr {[measure::at $t $vout [expr {$t0 + $::step_interval}]] - [measure::at $t $vout $t0]}]
    }
    foreach code {0 1 2 4 8 16 n32} {
        if {![dict exists $steps $code]} { error "no window with code $code" }
    }
    set zero [dict get $steps 0]
    foreach bit {0 1 2 3 4} {
        dict set result w${bit}_mv [expr {1e3 * ([dict get $steps [expr {1 << $bit}]] - $zero)}]
    }
    dict set result w5_mv [expr {1e3 * ([dict get $steps n32] - $zero)}]

    # comparator threshold: the offset between the highest input that gave 0 and the lowest
    # that gave 1, which must lie above it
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
    return $result
}

proc write_parameters {path parameters} {
    set handle [open $path w]
    puts $handle "# offset parameters of one seed from bench/offset_seed.spice, written by measure/offset_model.tcl"
    dict for {name value} $parameters {
        puts $handle [format "%s = %.6f" $name $value]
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

    # the template with the corner's header and cells after its title line
    set handle [open [file join $root bench offset_seed.spice]]
    set lines [split [read $handle] \n]
    close $handle
    set deck [open [file join $dir offset_seed.spice] w]
    puts $deck [lindex $lines 0]
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    puts $deck [join [lrange $lines 1 end] \n]
    close $deck
    model_init $dir

    # a failed run, or one that wrote no record, stops here
    set start [clock milliseconds]
    set status [catch {exec /usr/bin/time -f "cpu %U %S" -o [file join $dir cpu.txt] \
        ngspice -b offset_seed.spice > [file join $dir ngspice.log] 2>@1} message]
    if {$status} { error "ngspice failed: $message (see [file join $dir ngspice.log])" }
    set handle [open [file join $dir ngspice.log]]
    set log [read $handle]
    close $handle
    if {[regexp -nocase -line {^.*(error|timestep too small|aborted).*$} $log line]} {
        error "ngspice: $line"
    }
    set handle [open [file join $dir cpu.txt]]
    set cpu [lrange [lindex [split [string trim [read $handle]] \n] end] 1 2]
    close $handle

    set parameters [offset_parameters [measure::read_wrdata [file join $dir offset.dat] $::offset_names]]
    set params_path [file join $dir offset.params]
    write_parameters $params_path $parameters

    if {![file exists $model]} { error "no model at $model" }
    set text [exec vvp -n $model +params=$params_path +mode=offset +seed=$::env(SIGNOFF_SEED)]
    set figures [model_figures $text {residual_n_mv residual_p_mv untrimmed_n_mv untrimmed_p_mv code}]

    foreach name {residual_n_mv residual_p_mv untrimmed_n_mv untrimmed_p_mv code} {
        measure::print $name [dict get $figures $name]
    }
    dict for {name value} $parameters { measure::print $name $value }
    measure::print spice_cpu_s [expr {[lindex $cpu 0] + [lindex $cpu 1]}]
}

# the kit's compiled models, which a command bench loads itself
proc model_init {dir} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set norefvalue"
    puts $handle "set numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi [file join $osdi $model.osdi]"
    }
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "offset_model.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] != 1} { error "usage: offset_model.tcl MODEL.vvp" }
    set model [file normalize [lindex $argv 0]]
    cd $::env(SIGNOFF_DIR)
    offset_run $root $model
}
