# Waveform measurements shared by the bench post scripts.
# A table is a dict: names -> list of column names, rows -> list of rows (numbers).

namespace eval measure {}

proc measure::finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} { return 0 }
    return 1
}

# wrdata file: rows of "x1 y1 x2 y2 ...", every y with its own copy of the x column
proc measure::read_wrdata {path names} {
    if {![file exists $path]} { error "no data file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set width [expr {2 * [llength $names]}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $width} { error "$path: expected $width numbers, got: $line" }
        set row [list [lindex $line 0]]
        foreach {x y} $line {
            if {![measure::finite $x] || ![measure::finite $y]} {
                error "$path: not a finite number in: $line"
            }
            lappend row $y
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "$path: fewer than two rows" }
    return [dict create names [linsert $names 0 time] rows $rows]
}

proc measure::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} { error "no column $name" }
    set values {}
    foreach row [dict get $table rows] { lappend values [lindex $row $index] }
    return $values
}

# times where y crosses level in the given direction (rise or fall), linearly interpolated
proc measure::crossings {times values level direction} {
    set result {}
    set previous_t [lindex $times 0]
    set previous_y [lindex $values 0]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        set up [expr {$previous_y < $level && $y >= $level}]
        set down [expr {$previous_y > $level && $y <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$previous_t + ($level - $previous_y) * ($t - $previous_t) / ($y - $previous_y)}]
        }
        set previous_t $t
        set previous_y $y
    }
    return $result
}

# value of y at time t, linearly interpolated
proc measure::at {times values t} {
    set n [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "time $t outside the record" }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    if {$t1 == $t0} { return $y0 }
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

# time average of y from t0 to t1, trapezoidal
proc measure::average {times values t0 t1} {
    if {$t1 <= $t0} { error "average over an empty interval" }
    set points [list [list $t0 [measure::at $times $values $t0]]]
    foreach t $times y $values {
        if {$t > $t0 && $t < $t1} { lappend points [list $t $y] }
    }
    lappend points [list $t1 [measure::at $times $values $t1]]
    set area 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set area [expr {$area + 0.5 * ([lindex $a 1] + [lindex $b 1]) * ([lindex $b 0] - [lindex $a 0])}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# largest y from t0 to t1
proc measure::maximum {times values t0 t1} {
    set worst [measure::at $times $values $t0]
    foreach t $times y $values {
        if {$t > $t0 && $t < $t1 && $y > $worst} { set worst $y }
    }
    return [expr {max($worst, [measure::at $times $values $t1])}]
}

# least-squares line: returns {slope offset}
proc measure::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { error "line fit needs two or more pairs" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} { error "line fit: all x equal" }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# largest distance from the best straight line, in % of the fitted output swing
proc measure::inl_pct {xs ys} {
    lassign [measure::line_fit $xs $ys] slope offset
    set worst 0.0
    foreach x $xs y $ys {
        set error [expr {abs($y - ($slope * $x + $offset))}]
        if {$error > $worst} { set worst $error }
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set swing [expr {abs($slope * ($xmax - $xmin))}]
    if {$swing == 0} { error "no output swing" }
    return [expr {100.0 * $worst / $swing}]
}

proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ngspice runs of the command benches

# .spiceinit in dir: one thread, and the kit's compiled models, which a command bench loads itself
proc measure::spice_init {dir} {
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

# dir/name.spice from a template deck, with these lines after its title line
proc measure::spice_deck {template dir name lines} {
    if {![file exists $template]} { error "no deck $template" }
    set handle [open $template]
    set text [split [read $handle] \n]
    close $handle
    set deck [open [file join $dir $name.spice] w]
    puts $deck [lindex $text 0]
    foreach line $lines { puts $deck $line }
    puts $deck [join [lrange $text 1 end] \n]
    close $deck
}

# a log's text; a line naming an error, a too small timestep or an abort fails
proc measure::spice_log {path} {
    if {![file exists $path]} { error "no ngspice log $path" }
    set handle [open $path]
    set log [read $handle]
    close $handle
    if {[regexp -nocase -line {^.*(error|timestep too small|aborted).*$} $log line]} {
        error "ngspice, [file tail $path]: [string trim $line]"
    }
    return $log
}

# user and system seconds from the last line of a /usr/bin/time -f "cpu %U %S" file
proc measure::cpu_seconds {path} {
    if {![file exists $path]} { error "no CPU time file $path" }
    set handle [open $path]
    set last [lindex [split [string trim [read $handle]] \n] end]
    close $handle
    if {![regexp {^cpu\s+(\S+)\s+(\S+)$} [string trim $last] -> user system]
        || ![measure::finite $user] || ![measure::finite $system] || $user < 0 || $system < 0} {
        error "$path: no CPU time in: $last"
    }
    return [expr {$user + $system}]
}

# ngspice in batch mode on dir/name.spice, in dir, under /usr/bin/time; returns a dict of its
# CPU seconds (cpu) and its log's text (log), kept in dir/name.log. A failed run, or a log
# naming an error, fails.
proc measure::spice_run {dir name} {
    set deck [file join $dir $name.spice]
    if {![file exists $deck]} { error "no deck $deck" }
    set log_path [file join $dir $name.log]
    set cpu_path [file join $dir $name.cpu]
    file delete $cpu_path
    set here [pwd]
    cd $dir
    set status [catch {exec /usr/bin/time -f "cpu %U %S" -o $name.cpu \
        ngspice -b $name.spice > $name.log 2>@1} message]
    cd $here
    if {$status} { error "ngspice failed on $name: $message (see $log_path)" }
    set log [measure::spice_log $log_path]
    return [dict create cpu [measure::cpu_seconds $cpu_path] log $log]
}
