# CDS gain of the model, from block figures and the extracted netlist, against a transient read.
source [file join [file dirname [info script]] lib.tcl]

# the figures that ngspice prints as `name = value` (prefix, if given, begins each line)
proc spice_figures {text names {prefix ""}} {
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$prefix ne ""} {
            if {![string match "$prefix *" $line]} continue
            set line [string trim [string range $line [string length $prefix] end]]
        }
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            if {[lsearch -exact $names $name] < 0} continue
            if {![measure::finite $value]} { error "$name = $value is not a number" }
            if {[dict exists $figures $name]} { error "$name given twice" }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "no figure $name" }
    }
    return $figures
}

# lines of one subcircuit, its .subckt line first
proc subcircuit {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[lindex $words 0] eq ".ends"} { return $lines }
        }
    }
    error "no subcircuit $name"
}

# spice number with a scale suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumk])?$} $text -> number scale]} { error "not a number: $text" }
    if {![string is double -strict $number]} { error "not a number: $text" }
    set factor [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $scale]]
    return [expr {$number * $factor}]
}

# Sampling and feedback capacitors of the core: unit cap_cmim counts, the unit's size, and the
# extracted wiring capacitance in parallel with each (fF). Cs_n is every cap_cmim from col_n to
# one top-plate net, Cs_p likewise from col_p, Cf every cap_cmim from sum to one output-plate
# net. The wiring in parallel: col_n to Cs_n's top plate or sum, col_p to Cs_p's top plate or
# sum, and sum to Cf's output plate, vout or vfb (which the column joins to vout).
proc core_capacitors {lines} {
    set caps {}
    set wires {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] in {* +}} continue
        set first [string tolower [string index [lindex $words 0] 0]]
        if {$first eq "x" && [string tolower [lindex $words 3]] eq "cap_cmim"} {
            set size [dict create]
            foreach word [lrange $words 4 end] {
                if {[regexp -nocase {^(w|l)=(\S+)$} $word -> key value]} { dict set size [string tolower $key] [spice_number $value] }
            }
            if {![dict exists $size w] || ![dict exists $size l]} { error "cap_cmim without w and l: $line" }
            lappend caps [list [string tolower [lindex $words 1]] [string tolower [lindex $words 2]] [dict get $size w] [dict get $size l]]
        } elseif {$first eq "c"} {
            if {[llength $words] < 4} { error "capacitor line cannot be parsed: $line" }
            lappend wires [list [string tolower [lindex $words 1]] [string tolower [lindex $words 2]] [spice_number [lindex $words 3]]]
        }
    }

    set result [dict create]
    set unit ""
    foreach {name fixed} {cs_n col_n cs_p col_p cf sum} {
        set plate ""
        set count 0
        foreach cap $caps {
            lassign $cap a b w l
            if {$a eq $fixed} { set other $b } elseif {$b eq $fixed} { set other $a } else continue
            if {$plate ne "" && $other ne $plate} { error "$name: cap_cmim units on $plate and $other" }
            if {$unit ne "" && [list $w $l] ne $unit} { error "$name: units of more than one size" }
            set plate $other
            set unit [list $w $l]
            incr count
        }
        if {$count == 0} { error "no cap_cmim on $fixed" }
        dict set result ${name}_units $count
        dict set result ${name}_plate $plate
    }
    dict set result unit_w [lindex $unit 0]
    dict set result unit_l [lindex $unit 1]

    set parallel [dict create \
        cs_n [list col_n [list [dict get $result cs_n_plate] sum]] \
        cs_p [list col_p [list [dict get $result cs_p_plate] sum]] \
        cf [list sum [list [dict get $result cf_plate] vout vfb]]]
    dict for {name ends} $parallel {
        lassign $ends fixed others
        set total 0.0
        foreach wire $wires {
            lassign $wire a b value
            if {($a eq $fixed && $b in $others) || ($b eq $fixed && $a in $others)} {
                set total [expr {$total + $value}]
            }
        }
        dict set result ${name}_wire_ff [expr {$total * 1e15}]
    }
    return $result
}

# copy of the core with its summing node as the last port, for the block deck
proc probe_core {lines} {
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[lsearch -exact [string tolower [regexp -all -inline {\S+} $line]] sum] >= 0} { set found 1; break }
    }
    if {!$found} { error "the core has no net sum" }
    set probe [list ".subckt cds_core_probe [join [lrange $header 2 end]] sum"]
    return [join [concat $probe [lrange $lines 1 end]] \n]
}

# the transistors' gains from the read deck's levels
proc read_gains {levels} {
    set result [dict create]
    foreach {junction node} {n nw p pp} {
        set step [expr {[dict get $levels ${node}_1] - [dict get $levels ${node}_0]}]
        if {abs($step) < 0.1} { error "$junction node step of $step V, under 0.1 V" }
        dict set result $junction [expr {abs(([dict get $levels vout_${junction}1] - [dict get $levels vout_${junction}0]) / $step)}]
    }
    return $result
}

# largest distance of the model's gain from the transistors', percent
proc gain_error_pct {model transistors} {
    set worst 0.0
    foreach junction {n p} {
        set reference [dict get $transistors $junction]
        if {$reference <= 0} { error "transistor gain $reference of junction $junction" }
        set worst [expr {max($worst, abs([dict get $model $junction] / $reference - 1.0))}]
    }
    return [expr {100.0 * $worst}]
}

proc gain_run {root model} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set dir $::env(SIGNOFF_DIR)
    set handle [open $::env(SIGNOFF_NETLIST)]
    set netlist [read $handle]
    close $handle
    set core [subcircuit $netlist cds_core]
    set capacitors [core_capacitors $core]

    set handle [open [file join $dir core_probe.spice] w]
    puts $handle [probe_core $core]
    close $handle
    measure::spice_init $dir

    # block figures, with the unit capacitor at the netlist's size
    set header [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $dir core_probe.spice]" \
        ".param unit_w = [dict get $capacitors unit_w] unit_l = [dict get $capacitors unit_l]"]
    measure::spice_deck [file join $root bench gain_blocks.spice] $dir gain_blocks $header
    set run [measure::spice_run $dir gain_blocks]
    set cpu [dict get $run cpu]
    set blocks [spice_figures [dict get $run log] {a_sf_n a_sf_p sum_total_ff unit_ff a0}]

    set unit [dict get $blocks unit_ff]
    set parameters [dict create a_sf_n [dict get $blocks a_sf_n] a_sf_p [dict get $blocks a_sf_p] a0 [dict get $blocks a0]]
    foreach name {cs_n cs_p cf} {
        dict set parameters ${name}_ff [expr {[dict get $capacitors ${name}_units] * $unit + [dict get $capacitors ${name}_wire_ff]}]
    }
    set csum [expr {[dict get $blocks sum_total_ff] - [dict get $parameters cs_n_ff] - [dict get $parameters cf_ff]}]
    if {$csum <= 0} { error "summing node capacitance of $csum fF" }
    dict set parameters csum_ff $csum

    set params_path [file join $dir gain.params]
    set handle [open $params_path w]
    puts $handle "# gain parameters of the model at $::env(SIGNOFF_CORNER), written by measure/gain_model.tcl"
    dict for {name value} $parameters { puts $handle [format "%s = %.6g" $name $value] }
    close $handle
    set figures [spice_figures [exec vvp -n $model +params=$params_path +mode=gain] {gain_n gain_p}]
    set model_gains [dict create n [dict get $figures gain_n] p [dict get $figures gain_p]]

    # the transistors' read
    measure::spice_deck [file join $root bench gain_read.spice] $dir gain_read \
        [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    set run [measure::spice_run $dir gain_read]
    set cpu [expr {$cpu + [dict get $run cpu]}]
    set levels [spice_figures [dict get $run log] {vout_n0 vout_n1 nw_0 nw_1 vout_p0 vout_p1 pp_0 pp_1} read]
    set transistor_gains [read_gains $levels]

    measure::print error_pct [gain_error_pct $model_gains $transistor_gains]
    measure::print model_gain_n [dict get $model_gains n]
    measure::print model_gain_p [dict get $model_gains p]
    measure::print read_gain_n [dict get $transistor_gains n]
    measure::print read_gain_p [dict get $transistor_gains p]
    dict for {name value} $parameters { measure::print $name $value }
    measure::print spice_cpu_s $cpu
}

if {[info exists argv0] && [file tail $argv0] eq "gain_model.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] != 1} { error "usage: gain_model.tcl MODEL.vvp" }
    set model [file normalize [lindex $argv 0]]
    cd $::env(SIGNOFF_DIR)
    gain_run $root $model
}
