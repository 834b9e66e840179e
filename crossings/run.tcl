# Runs each block's shortest bench once at every crossing in crossings/crossings.toml and
# writes what signoff printed, failures too, into doc/crossings.rst.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config crossings/crossings.toml
set out build/crossings
set corners {slow_cold fast_hot_low slow_hot_bcs fast_hot_wcs}

# bench, block, figures for the table
set benches {
    level_shifter level_shifter {delay_ns leak_na}
    threshold comparator {cmp_offset_mv decision_ns latch_input_max_v}
    dac trim_dac {lsb_mv dnl_lsb history_lsb zero_lsb}
    pixel pixel_dj {inl_n_pct inl_p_pct nw_low_v pp_over_nw_v pp_floor_v nw_swing_floor_v}
    settling cds_core {error_mv settled_gain_up settled_gain_down}
    loop cds_core {phase_margin_deg loop_unity_mhz}
    noise cds_amp {output_uv}
    linearity {pixel_dj, column_load, cds_core} {inl_n_pct inl_p_pct offset_p_mv}
}

# figures "name=value" from the line "bench corner: ..."
proc figures_of {bench corner text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![string match "$bench $corner: *" $line]} continue
        set body [string range $line [string length "$bench $corner: "] end]
        foreach pair [split $body ,] {
            set pair [string trim $pair]
            if {[regexp {^([A-Za-z0-9_]+)=(.*)$} $pair -> name value]} { dict set result $name $value }
        }
    }
    return $result
}

# signoff's row lines, "row NAME, met ..." or "row NAME, missed ..."
proc verdict_of {text figures} {
    set missed {}
    set rows 0
    foreach line [split $text \n] {
        if {[regexp {^row ([A-Za-z0-9_]+), (met|missed)} $line -> row status]} {
            incr rows
            if {$status eq "missed"} { lappend missed $row }
        }
    }
    if {[dict size $figures] == 0} { return "did not run" }
    if {$rows == 0} { return "no row judged" }
    if {[llength $missed]} { return "missed: [join $missed {, }]" }
    return "met"
}

file mkdir $out
set commit [string trim [exec git rev-parse --short HEAD]]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set table {}
set total_cpu 0.0
set failures 0

foreach {bench block names} $benches {
    foreach corner $corners {
        set folder $out/$bench/$corner
        file delete -force $folder
        file mkdir $out/$bench
        set timing $folder.cpu
        set status [catch {
            exec /usr/bin/time -f "%U %S" -o $timing \
                signoff sim $config $bench --corner $corner --samples 0 --out $folder 2>@1
        } text]
        set fh [open $folder.log w]
        puts $fh $text
        close $fh
        set cpu 0.0
        if {[file exists $timing]} {
            set fh [open $timing]
            set last [lindex [split [string trim [read $fh]] \n] end]
            close $fh
            if {[llength $last] == 2 && [string is double -strict [lindex $last 0]]} {
                set cpu [expr {[lindex $last 0] + [lindex $last 1]}]
            }
        }
        set total_cpu [expr {$total_cpu + $cpu}]
        set figures [figures_of $bench $corner $text]
        set verdict [verdict_of $text $figures]
        if {$verdict ne "met"} { incr failures }
        set shown {}
        foreach name $names {
            if {[dict exists $figures $name]} { lappend shown "$name = [dict get $figures $name]" }
        }
        if {![llength $shown]} {
            set first [lindex [split [string trim $text] \n] 0]
            set shown [list "(none: $first)"]
        }
        lappend table [list $block $bench $corner [join $shown {, }] $verdict [format %.0f $cpu]]
        puts "$bench $corner: $verdict ([format %.0f $cpu] s)"
    }
}

# the document
set fh [open doc/crossings.rst w]
puts $fh "Crossings"
puts $fh "========="
puts $fh ""
puts $fh "The locked corners pair slow transistors with the lowest supplies and slow passives, and"
puts $fh "fast transistors with the highest supplies and fast passives. The specification's ranges"
puts $fh "(3.0 to 3.6 V and 1.08 to 1.32 V, -20 to 85 C) also allow fast transistors at the lowest"
puts $fh "supplies and either process with the other passives, so each block's shortest bench runs"
puts $fh "once at the crossings below, outside CI, with ``make crossings``. Slow and cold is a locked"
puts $fh "corner too, but the level shifter bench runs in no CI configuration, so it is repeated here"
puts $fh "for every block. The configuration is crossings/crossings.toml. Its"
puts $fh "rows carry the specification's limits where a bench prints a figure that the specification"
puts $fh "bounds, and the plan's figures for the blocks otherwise, which gate nothing in CI."
puts $fh ""
puts $fh ".. list-table::"
puts $fh "   :header-rows: 1"
puts $fh ""
puts $fh "   * - Crossing"
puts $fh "     - Process"
puts $fh "     - Supplies"
puts $fh "     - Temperature"
puts $fh "     - Passives"
foreach {name process supplies temp passives} {
    slow_cold ss "3.0 V, 1.08 V" "-20 C" wcs
    fast_hot_low ff "3.0 V, 1.08 V" "85 C" bcs
    slow_hot_bcs ss "3.0 V, 1.08 V" "85 C" bcs
    fast_hot_wcs ff "3.6 V, 1.32 V" "85 C" wcs
} {
    puts $fh "   * - $name"
    puts $fh "     - $process"
    puts $fh "     - $supplies"
    puts $fh "     - $temp"
    puts $fh "     - $passives"
}
puts $fh ""
puts $fh "Results"
puts $fh "-------"
puts $fh ""
puts $fh "The core (cds_core) is simulated as its merged extraction and every other block as its"
puts $fh "schematic with estimated wire loads. Every figure was made by"
puts $fh "``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0`` at commit"
puts $fh "$commit on $date. The last column is the run's CPU time."
puts $fh ""
puts $fh ".. list-table::"
puts $fh "   :header-rows: 1"
puts $fh "   :widths: 12 10 12 40 14 12"
puts $fh ""
puts $fh "   * - Block"
puts $fh "     - Bench"
puts $fh "     - Crossing"
puts $fh "     - Figures"
puts $fh "     - Verdict"
puts $fh "     - Run"
foreach row $table {
    lassign $row block bench corner shown verdict cpu
    puts $fh "   * - $block"
    puts $fh "     - $bench"
    puts $fh "     - $corner"
    puts $fh "     - $shown"
    puts $fh "     - $verdict"
    puts $fh "     - $bench, $corner, $commit, $cpu s"
}
puts $fh ""
puts $fh "The [llength $table] runs took [format %.1f [expr {$total_cpu / 60.0}]] CPU minutes in all, one core each."
puts $fh "[expr {$failures == 0 ? "Every row was met." : "$failures of them did not meet every row or did not run; they are kept in the table as they came out."}]"
close $fh
puts "doc/crossings.rst: [llength $table] runs, $failures not met, [format %.1f [expr {$total_cpu / 60.0}]] CPU minutes"
