# Known-answer tests of the column model, run from its build (make model)
set model_vvp [file join $root build model column_model.vvp]
set model_cases [file join $root tests cases]
if {[auto_execok vvp] eq ""} {
    error "vvp is not on the path"
}
if {![file exists $model_vvp]} {
    error "no $model_vvp, which make model builds"
}

# the `name = number` lines of a run; a non-zero exit stops the test
proc model_figures {params mode args} {
    set output [exec vvp -n $::model_vvp +params=[file join $::model_cases $params] +mode=$mode \
                    {*}$args 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# true only when vvp exits with a non-zero status; a crash does not count
proc model_fails {params mode args} {
    set status [catch {exec vvp -n $::model_vvp +params=[file join $::model_cases $params] \
                           +mode=$mode {*}$args 2>@1} output options]
    return [expr {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"}]
}

# Offsets, mV. With sourcing weights wp_i = -8 * 2^i and sinking weights wn_i = 8 * 2^i plus an
# extra unit of 8, code c puts vout - vref at off_n - 8 (c - 32) on either side of code 32, and
# the comparator keeps a bit while that is above cmp_mv: 92.3 - 8 (c - 32) > 8.3, so c < 42.5.
# The SAR tries 32, 48, 40, 44, 42, 43 with margins 84, -44, 20, -12, 4, -4 mV, each at least
# 6.8 sigma of the 0.582 mV decision noise, and ends at code 42, a trim of -80 mV. Weights of
# -1 mV a step leave the last decisions 0.5 mV at best, which the noise decides. A threshold of
# the wrong sign ends at 44, a threshold left out at 43.
foreach seed {1 2 3} {
    set figures [model_figures model_offset.params offset +seed=$seed]
    check "code, seed $seed" {[dict get $figures code] == 42}
    check "untrimmed n-well, seed $seed" {[dict get $figures untrimmed_n_mv] == 92.3}
    check "untrimmed p+, seed $seed" {[dict get $figures untrimmed_p_mv] == -37.45}
    check_near "residual n-well, seed $seed" [dict get $figures residual_n_mv] 12.3 1e-3
    check_near "residual p+, seed $seed" [dict get $figures residual_p_mv] -117.45 1e-3
    check_near "same trim in both transfers, seed $seed" \
        [expr {[dict get $figures residual_p_mv] - [dict get $figures untrimmed_p_mv]}] \
        [expr {[dict get $figures residual_n_mv] - [dict get $figures untrimmed_n_mv]}] 1e-3
}

# A negative offset, trimmed by the sinking half, whose units weigh 16 mV against the sourcing
# half's 8: code c < 32 gives 16 (32 - c), wnx included. With off_n = -191.7 the SAR tries 32,
# 16, 24, 20, 18, 19 with margins -200, 56, -72, -8, 24, 8 mV and ends at 19, a trim of
# +208 mV. The sourcing weights in their place end at 6, and the extra unit left out ends at 18.
foreach seed {1 2} {
    set figures [model_figures model_offset_sink.params offset +seed=$seed]
    check "sinking half: code, seed $seed" {[dict get $figures code] == 19}
    check_near "sinking half: residual n-well, seed $seed" [dict get $figures residual_n_mv] 16.3 1e-3
    check_near "sinking half: residual p+, seed $seed" [dict get $figures residual_p_mv] 245.45 1e-3
}

# weights of the wrong sign: every trial is above the threshold, so the SAR runs to 63
set figures [model_figures model_offset_positive.params offset]
check "weights of the wrong sign change the code" {[dict get $figures code] != 42}
check "weights of the wrong sign end at the top code" {[dict get $figures code] == 63}
check_near "residual with weights of the wrong sign" [dict get $figures residual_n_mv] 340.3 1e-3

# off_n 88.3 puts the trial of code 42 exactly on the threshold, so the noise alone decides
# between 42 and 41; the other margins are at least 8 mV
set codes {}
foreach seed {1 2 3 4 5 6 7 8} {
    lappend codes [dict get [model_figures model_offset_tie.params offset +seed=$seed] code]
}
check "noise decides a tie both ways" {[lsort -unique $codes] eq {41 42}}
check "a seed repeats its decisions" \
    {[dict get [model_figures model_offset_tie.params offset +seed=5] code] == [lindex $codes 4]}

# Gains, V/V: (Cs / Cf) a_sf / (1 + (Cs + Cf + Csum) / (a0 Cf))
# n-well: 1.64 * 0.81 / (1 + 755 / 15000) = 1.264741; p+: 0.68 * 0.93 / (1 + 515 / 15000) = 0.611408.
# Without Csum the n-well gives 1.272414 (0.6 % high), without a0 1.3284.
set figures [model_figures model_gain.params gain]
check_near "gain n-well" [dict get $figures gain_n] 1.264741 [expr {1e-4 * 1.264741}]
check_near "gain p+" [dict get $figures gain_p] 0.611408 [expr {1e-4 * 0.611408}]

# inputs that must stop the model
check "missing file" {[model_fails model_none.params offset]}
check "value with a unit" {[model_fails model_unit.params offset]}
check "value nan" {[model_fails model_nan.params offset]}
check "line without =" {[model_fails model_no_equals.params offset]}
check "unknown name" {[model_fails model_unknown.params offset]}
check "name given twice" {[model_fails model_repeated.params offset]}
check "missing weight" {[model_fails model_missing.params offset]}
check "negative follower gain" {[model_fails model_negative.params gain]}
check "offset run without offsets" {[model_fails model_gain.params offset]}
check "gain run without gains" {[model_fails model_offset.params gain]}
check "unknown mode" {[model_fails model_offset.params noise]}
