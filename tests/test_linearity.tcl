# Known-answer tests of measure/linearity.tcl on a synthetic record
source [file join $root measure linearity.tcl]

# An n-well staircase 1.6..2.6 V and a p+ staircase 1.5..0.5 V, 11 levels of 400 ns each.
# The output is vref - gain_n (level - 1.6) + bow_n (level - 1.6)(2.6 - level) for the n-well,
# and vref + gain_p (1.5 - level) + bow_p (...) for the p+, plus a constant transfer offset.
proc synthetic_linearity {gain_n bow_n gain_p bow_p offset_n offset_p} {
    set vref 1.4
    set rows {}
    for {set t 0.0} {$t <= 12e-6} {set t [expr {$t + 10e-9}]} {
        set az [expr {$t < 2.1e-6 || ($t >= 7.0e-6 && $t < 7.2e-6) ? 1.2 : 0}]
        set fb [expr {($t >= 2.2e-6 && $t < 7.0e-6) || $t >= 7.3e-6 ? 1.2 : 0}]
        set cn [expr {$t < 7.3e-6 ? 1.2 : 0}]
        set cp [expr {$t < 2.0e-6 || $t >= 7.4e-6 ? 1.2 : 0}]
        if {$t < 2.9e-6} { set k_n 0 } else { set k_n [expr {min(10, int(floor(($t - 2.5e-6) / 400e-9)))}] }
        if {$t < 7.9e-6} { set k_p 0 } else { set k_p [expr {min(10, int(floor(($t - 7.5e-6) / 400e-9)))}] }
        set nw [expr {1.6 + 0.1 * $k_n}]
        set pp [expr {1.5 - 0.1 * $k_p}]
        set vout $vref
        if {$fb > 0 && $t < 7.0e-6} {
            set x [expr {$nw - 1.6}]
            set vout [expr {$vref + $offset_n - $gain_n * $x + $bow_n * $x * (1.0 - $x)}]
        } elseif {$t >= 7.4e-6} {
            set x [expr {1.5 - $pp}]
            set vout [expr {$vref + $offset_p + $gain_p * $x + $bow_p * $x * (1.0 - $x)}]
        }
        lappend rows [list $t $vout $nw $pp $fb $az $cn $cp $vref]
    }
    return [dict create names [linsert $::names 0 time] rows $rows]
}

proc linearity_of {table} {
    set result [dict create]
    foreach line [split [string trim [capture { linearity_figures $table }]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

# a bow h x (1 - x) over a unit swing leaves residuals of h/6 at the ends of the best line, so
# INL = 100 h / (6 gain) %, which 11 levels sample as 0.9 times that
set figures [linearity_of [synthetic_linearity 0.84 0.0504 0.98 0.0 0.004 -0.040]]
check_near "n-well INL of a bow" [dict get $figures inl_n_pct] 0.9 0.01
check_near "p+ INL of a straight line" [dict get $figures inl_p_pct] 0.0 1e-6
check_near "n-well gain" [dict get $figures gain_n] 0.84 0.001
check_near "p+ gain" [dict get $figures gain_p] 0.98 1e-6
check_near "p+ offset" [dict get $figures offset_p_mv] -40.0 0.01

# the other junction bowed
set figures [linearity_of [synthetic_linearity 0.84 0.0 0.98 0.1176 0.0 0.0]]
check_near "p+ INL of a larger bow" [dict get $figures inl_p_pct] 1.8 0.01
check_near "n-well INL of a straight line" [dict get $figures inl_n_pct] 0.0 1e-6

# a record cut before the p+ transfer must fail
set table [synthetic_linearity 0.84 0.0 0.98 0.0 0.0 0.0]
dict set table rows [lrange [dict get $table rows] 0 700]
check_error "record without the p+ transfer" { linearity_of $table }
