v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path column.sym]]/../circuit/column.spice])"
}
V {}
S {}
E {}
L 4 -140 -20 140 -20 {}
L 4 140 -20 140 640 {}
L 4 140 640 -140 640 {}
L 4 -140 640 -140 -20 {}
L 4 -160 0 -140 0 {}
T {vdd} -135 -6 0 0 0.2 0.2 {}
L 4 -160 20 -140 20 {}
T {vddl} -135 14 0 0 0.2 0.2 {}
L 4 -160 40 -140 40 {}
T {vss} -135 34 0 0 0.2 0.2 {}
L 4 -160 60 -140 60 {}
T {col_n} -135 54 0 0 0.2 0.2 {}
L 4 -160 80 -140 80 {}
T {col_p} -135 74 0 0 0.2 0.2 {}
L 4 -160 100 -140 100 {}
T {iref} -135 94 0 0 0.2 0.2 {}
L 4 -160 120 -140 120 {}
T {vref} -135 114 0 0 0.2 0.2 {}
L 4 -160 140 -140 140 {}
T {vcm} -135 134 0 0 0.2 0.2 {}
L 4 -160 160 -140 160 {}
T {vcmp} -135 154 0 0 0.2 0.2 {}
L 4 -160 180 -140 180 {}
T {clk} -135 174 0 0 0.2 0.2 {}
L 4 -160 200 -140 200 {}
T {rst_n} -135 194 0 0 0.2 0.2 {}
L 4 -160 220 -140 220 {}
T {en} -135 214 0 0 0.2 0.2 {}
L 4 -160 240 -140 240 {}
T {l_ready} -135 234 0 0 0.2 0.2 {}
L 4 -160 260 -140 260 {}
T {l_c5} -135 254 0 0 0.2 0.2 {}
L 4 -160 280 -140 280 {}
T {l_c4} -135 274 0 0 0.2 0.2 {}
L 4 -160 300 -140 300 {}
T {l_c3} -135 294 0 0 0.2 0.2 {}
L 4 -160 320 -140 320 {}
T {l_c2} -135 314 0 0 0.2 0.2 {}
L 4 -160 340 -140 340 {}
T {l_c1} -135 334 0 0 0.2 0.2 {}
L 4 -160 360 -140 360 {}
T {l_c0} -135 354 0 0 0.2 0.2 {}
L 4 -160 380 -140 380 {}
T {l_rst_req} -135 374 0 0 0.2 0.2 {}
L 4 -160 400 -140 400 {}
T {l_cal} -135 394 0 0 0.2 0.2 {}
L 4 -160 420 -140 420 {}
T {l_az} -135 414 0 0 0.2 0.2 {}
L 4 -160 440 -140 440 {}
T {l_fb} -135 434 0 0 0.2 0.2 {}
L 4 -160 460 -140 460 {}
T {l_cn} -135 454 0 0 0.2 0.2 {}
L 4 -160 480 -140 480 {}
T {l_cp} -135 474 0 0 0.2 0.2 {}
L 4 -160 500 -140 500 {}
T {l_win} -135 494 0 0 0.2 0.2 {}
L 4 -160 520 -140 520 {}
T {l_boost} -135 514 0 0 0.2 0.2 {}
L 4 -160 540 -140 540 {}
T {l_caz} -135 534 0 0 0.2 0.2 {}
L 4 -160 560 -140 560 {}
T {l_csel} -135 554 0 0 0.2 0.2 {}
L 4 -160 580 -140 580 {}
T {l_clatch} -135 574 0 0 0.2 0.2 {}
L 4 -160 600 -140 600 {}
T {l_sample_n} -135 594 0 0 0.2 0.2 {}
L 4 -160 620 -140 620 {}
T {l_sample_p} -135 614 0 0 0.2 0.2 {}
L 4 160 0 140 0 {}
T {vout} 135 -6 0 1 0.2 0.2 {}
L 4 160 20 140 20 {}
T {ready} 135 14 0 1 0.2 0.2 {}
L 4 160 40 140 40 {}
T {cmp} 135 34 0 1 0.2 0.2 {}
L 4 160 60 140 60 {}
T {code5} 135 54 0 1 0.2 0.2 {}
L 4 160 80 140 80 {}
T {code4} 135 74 0 1 0.2 0.2 {}
L 4 160 100 140 100 {}
T {code3} 135 94 0 1 0.2 0.2 {}
L 4 160 120 140 120 {}
T {code2} 135 114 0 1 0.2 0.2 {}
L 4 160 140 140 140 {}
T {code1} 135 134 0 1 0.2 0.2 {}
L 4 160 160 140 160 {}
T {code0} 135 154 0 1 0.2 0.2 {}
L 4 160 180 140 180 {}
T {rst_req} 135 174 0 1 0.2 0.2 {}
L 4 160 200 140 200 {}
T {cal} 135 194 0 1 0.2 0.2 {}
L 4 160 220 140 220 {}
T {sample_n} 135 214 0 1 0.2 0.2 {}
L 4 160 240 140 240 {}
T {sample_p} 135 234 0 1 0.2 0.2 {}
L 4 160 260 140 260 {}
T {clk_g} 135 254 0 1 0.2 0.2 {}
L 4 160 280 140 280 {}
T {rstn_g} 135 274 0 1 0.2 0.2 {}
L 4 160 300 140 300 {}
T {vddl_sw} 135 294 0 1 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=vdd dir=inout}
B 5 -162.5 17.5 -157.5 22.5 {name=vddl dir=inout}
B 5 -162.5 37.5 -157.5 42.5 {name=vss dir=inout}
B 5 -162.5 57.5 -157.5 62.5 {name=col_n dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=col_p dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=iref dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=vref dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=vcm dir=in}
B 5 -162.5 157.5 -157.5 162.5 {name=vcmp dir=in}
B 5 -162.5 177.5 -157.5 182.5 {name=clk dir=in}
B 5 -162.5 197.5 -157.5 202.5 {name=rst_n dir=in}
B 5 -162.5 217.5 -157.5 222.5 {name=en dir=in}
B 5 -162.5 237.5 -157.5 242.5 {name=l_ready dir=in}
B 5 -162.5 257.5 -157.5 262.5 {name=l_c5 dir=in}
B 5 -162.5 277.5 -157.5 282.5 {name=l_c4 dir=in}
B 5 -162.5 297.5 -157.5 302.5 {name=l_c3 dir=in}
B 5 -162.5 317.5 -157.5 322.5 {name=l_c2 dir=in}
B 5 -162.5 337.5 -157.5 342.5 {name=l_c1 dir=in}
B 5 -162.5 357.5 -157.5 362.5 {name=l_c0 dir=in}
B 5 -162.5 377.5 -157.5 382.5 {name=l_rst_req dir=in}
B 5 -162.5 397.5 -157.5 402.5 {name=l_cal dir=in}
B 5 -162.5 417.5 -157.5 422.5 {name=l_az dir=in}
B 5 -162.5 437.5 -157.5 442.5 {name=l_fb dir=in}
B 5 -162.5 457.5 -157.5 462.5 {name=l_cn dir=in}
B 5 -162.5 477.5 -157.5 482.5 {name=l_cp dir=in}
B 5 -162.5 497.5 -157.5 502.5 {name=l_win dir=in}
B 5 -162.5 517.5 -157.5 522.5 {name=l_boost dir=in}
B 5 -162.5 537.5 -157.5 542.5 {name=l_caz dir=in}
B 5 -162.5 557.5 -157.5 562.5 {name=l_csel dir=in}
B 5 -162.5 577.5 -157.5 582.5 {name=l_clatch dir=in}
B 5 -162.5 597.5 -157.5 602.5 {name=l_sample_n dir=in}
B 5 -162.5 617.5 -157.5 622.5 {name=l_sample_p dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=vout dir=out}
B 5 157.5 17.5 162.5 22.5 {name=ready dir=out}
B 5 157.5 37.5 162.5 42.5 {name=cmp dir=out}
B 5 157.5 57.5 162.5 62.5 {name=code5 dir=out}
B 5 157.5 77.5 162.5 82.5 {name=code4 dir=out}
B 5 157.5 97.5 162.5 102.5 {name=code3 dir=out}
B 5 157.5 117.5 162.5 122.5 {name=code2 dir=out}
B 5 157.5 137.5 162.5 142.5 {name=code1 dir=out}
B 5 157.5 157.5 162.5 162.5 {name=code0 dir=out}
B 5 157.5 177.5 162.5 182.5 {name=rst_req dir=out}
B 5 157.5 197.5 162.5 202.5 {name=cal dir=out}
B 5 157.5 217.5 162.5 222.5 {name=sample_n dir=out}
B 5 157.5 237.5 162.5 242.5 {name=sample_p dir=out}
B 5 157.5 257.5 162.5 262.5 {name=clk_g dir=out}
B 5 157.5 277.5 162.5 282.5 {name=rstn_g dir=out}
B 5 157.5 297.5 162.5 302.5 {name=vddl_sw dir=inout}
T {@symname} -130 645 0 0 0.3 0.3 {}
T {@name} -130 -45 0 0 0.3 0.3 {}
T {alncolumntrim column, logic outside on vddl_sw} -130 670 0 0 0.2 0.2 {}
