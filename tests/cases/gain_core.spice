* test input of tests/test_gain_model.tcl: a core's capacitors in the form of its extraction
.subckt amplifier a b
X1 a b cap_cmim l=7.07u w=7.07u
.ends amplifier
.subckt cds_core col_n col_p vcm vref vout vfb sum_port vdd vss
X6 top_n col_n cap_cmim l=7.07u w=7.07u
X7 col_n top_n cap_cmim l=7.07u w=7.07u
X41 vss vss cap_cmim l=7.07u w=7.07u
X116 top_n col_n cap_cmim l=7.07u w=7.07u
X170 top_p col_p cap_cmim l=7.07u w=7.07u
X282 top_p col_p cap_cmim l=7.07u w=7.07u
X195 sum plate_f cap_cmim l=7.07u w=7.07u
X219 plate_f sum cap_cmim l=7.07u w=7.07u
X365 sum plate_f cap_cmim l=7.07u w=7.07u
Cw1 col_n top_n 4.5e-15
Cw2 sum col_n 0.5e-15
Cw3 top_p col_p 2.0e-15
Cw4 sum plate_f 3.0e-15
Cw5 vout sum 1.0e-15
Cw6 sum vfb 0.25e-15
Cw7 sum vss 44e-15
Cw8 col_p plate_f 13e-15
Cw9 top_n top_p 1e-15
.ends cds_core
