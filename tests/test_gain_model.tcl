# Known-answer tests of measure/gain_model.tcl
source [file join $root measure gain_model.tcl]

# the core's capacitors from a small netlist in the extraction's form: 3 Cs_n units, 2 Cs_p,
# 3 Cf, dummies and an unrelated subcircuit left out, wiring in parallel counted
set handle [open [file join $root tests cases gain_core.spice]]
set netlist [read $handle]
close $handle
set capacitors [core_capacitors [subcircuit $netlist cds_core]]
check "Cs_n units" {[dict get $capacitors cs_n_units] == 3}
check "Cs_p units" {[dict get $capacitors cs_p_units] == 2}
check "Cf units" {[dict get $capacitors cf_units] == 3}
check_near "unit width" [dict get $capacitors unit_w] 7.07e-6 1e-12
check_near "Cs_n wiring" [dict get $capacitors cs_n_wire_ff] 5.0 1e-9
check_near "Cs_p wiring" [dict get $capacitors cs_p_wire_ff] 2.0 1e-9
check_near "Cf wiring" [dict get $capacitors cf_wire_ff] 4.25 1e-9
check "probe core brings sum out" {[string match "*.subckt cds_core_probe col_n * vss sum*" [probe_core [subcircuit $netlist cds_core]]]}
check_error "no such subcircuit" { subcircuit $netlist cds_amp }
check_error "core without sum" { probe_core [subcircuit $netlist amplifier] }
check_error "no Cs_n" { core_capacitors [list ".subckt cds_core a b" "X1 sum f cap_cmim w=1u l=1u" ".ends"] }
check_error "units of two sizes" { core_capacitors [list ".subckt cds_core a b" "X1 t col_n cap_cmim w=1u l=1u" \
    "X2 t col_n cap_cmim w=2u l=1u" ".ends"] }
check_error "garbled capacitor" { core_capacitors [list ".subckt cds_core a b" "Cw1 a b" ".ends"] }
check_near "scale suffix" [spice_number 2.5meg] 2.5e6 1e-3
check_error "not a number" { spice_number 7.07x }

# ngspice figures
set text "a0 = 5521.2\n  read vout_n0 = 1.36\nread nw_0 = 2.2\nunit_ff = 76.1\n"
check_near "figure" [dict get [spice_figures $text {a0 unit_ff}] a0] 5521.2 1e-9
check_near "prefixed figure" [dict get [spice_figures $text {vout_n0} read] vout_n0] 1.36 1e-9
check_error "missing figure" { spice_figures $text {a_sf_n} }
check_error "figure not a number" { spice_figures "a0 = nan\n" {a0} }
check_error "figure given twice" { spice_figures "a0 = 1\na0 = 2\n" {a0} }
check_error "unexpanded figure" { spice_figures "a0 = \$&a0\n" {a0} }

# read gains: the n-well output falls as its node rises, the p+ output rises as its node falls
set levels [dict create vout_n0 1.40 vout_n1 1.064 nw_0 2.2 nw_1 2.6 vout_p0 1.39 vout_p1 1.778 pp_0 0.9 pp_1 0.5]
set gains [read_gains $levels]
check_near "n-well read gain" [dict get $gains n] 0.84 1e-9
check_near "p+ read gain" [dict get $gains p] 0.97 1e-9
dict set levels nw_1 2.25
check_error "node step too small" { read_gains $levels }

# the larger error of the two junctions, in either order
check_near "p+ worst" [gain_error_pct {n 0.845 p 0.9797} {n 0.843 p 0.970}] 1.0 1e-6
check_near "n-well worst" [gain_error_pct {n 0.8686 p 0.97485} {n 0.86 p 0.9700}] 1.0 1e-6
check_near "model below" [gain_error_pct {n 0.8 p 0.97} {n 0.8 p 0.98}] [expr {100 * 0.01 / 0.98}] 1e-9
check_error "transistor gain zero" { gain_error_pct {n 0.8 p 0.97} {n 0 p 0.98} }
