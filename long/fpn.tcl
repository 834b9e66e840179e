# Vertical fixed-pattern noise of 184 columns from the model, before and after calibration.
# Each column is one fixed mismatch seed of the offset_model bench at tt (one deck of the
# extracted core, its DAC and comparator, then the model's calibration). The runs go through
# signoff sim on two cores; the figures are collected into build/fpn.
#   tclsh long/fpn.tcl [CONFIG]        default CONFIG signoff/alncolumntrim.toml
#   tclsh long/fpn.tcl --collect       only collect and plot an earlier run in build/fpn/sim
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set columns 184
set out build/fpn
set names {untrimmed_n_mv untrimmed_p_mv own_offset_n_mv own_offset_p_mv dac_zero_mv dac_zero_p_mv
    residual_n_mv residual_p_mv code}

proc figures_of {path names} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} { return "" }
    }
    return $figures
}

proc statistics {values} {
    set n [llength $values]
    if {$n < 2} { error "fewer than two columns" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($square / ($n - 1))}]]
}

if {[lindex $argv 0] ne "--collect"} {
    set config [expr {[llength $argv] ? [lindex $argv 0] : "signoff/alncolumntrim.toml"}]
    file mkdir $out
    set started [clock seconds]
    # a failed seed does not stop the others; it is counted below
    catch {exec signoff sim $config offset_model --corner tt --samples $columns -j 2 --out $out/sim >@stdout 2>@stderr}
    set handle [open $out/run.txt w]
    puts $handle "config $config"
    puts $handle "started [clock format $started -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
    puts $handle "wall_s [expr {[clock seconds] - $started}]"
    close $handle
}

# one row a column, seed = column
set rows {}
set failed {}
set cpu {}
for {set seed 1} {$seed <= $columns} {incr seed} {
    set log $out/sim/spec/offset_model/tt_sample_$seed/command.log
    set figures [expr {[file exists $log] ? [figures_of $log [concat $names spice_cpu_s]] : ""}]
    if {$figures eq ""} {
        lappend failed $seed
        continue
    }
    lappend cpu [dict get $figures spice_cpu_s]
    set row [list $seed]
    foreach name $names { lappend row [dict get $figures $name] }
    lappend rows $row
}

set handle [open $out/fpn.csv w]
puts $handle "# model offsets of 184 columns at tt, one mismatch seed a column, written by long/fpn.tcl"
puts $handle [join [concat seed $names] ,]
foreach row $rows { puts $handle [join $row ,] }
close $handle

set handle [open $out/summary.txt w]
puts $handle "columns simulated: [llength $rows] of $columns"
puts $handle "failed seeds: [expr {[llength $failed] ? [join $failed {, }] : {none}}]"
foreach name [lrange $names 0 end-1] {
    set index [expr {[lsearch -exact $names $name] + 1}]
    lassign [statistics [lmap row $rows {lindex $row $index}]] mean sigma
    puts $handle [format "%s: sigma %.3f mV, mean %.3f mV" $name $sigma $mean]
}
if {[llength $cpu]} {
    lassign [statistics $cpu] mean
    puts $handle [format "ngspice CPU per seed: mean %.1f s, max %.1f s" $mean [tcl::mathfunc::max {*}$cpu]]
}
close $handle
puts [exec cat $out/summary.txt]

# picture, with matplotlib in a venv of its own under build/
if {![file exists build/venv/bin/python]} {
    exec python3 -m venv build/venv >@stdout 2>@stderr
    exec build/venv/bin/pip install -q matplotlib >@stdout 2>@stderr
}
exec build/venv/bin/python long/fpn_plot.py $out/fpn.csv $out/fpn.png >@stdout 2>@stderr
puts "wrote $out/fpn.csv, $out/summary.txt and $out/fpn.png"
exit [expr {[llength $failed] > 0}]
