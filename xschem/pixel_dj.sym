v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path pixel_dj.sym]]/../circuit/pixel_dj.spice])"
}
V {}
S {}
E {}
L 4 -140 -20 140 -20 {}
L 4 140 -20 140 200 {}
L 4 140 200 -140 200 {}
L 4 -140 200 -140 -20 {}
L 4 -160 0 -140 0 {}
T {nw} -135 -6 0 0 0.2 0.2 {}
L 4 -160 20 -140 20 {}
T {pp} -135 14 0 0 0.2 0.2 {}
L 4 -160 40 -140 40 {}
T {vrst_n} -135 34 0 0 0.2 0.2 {}
L 4 -160 60 -140 60 {}
T {vrst_p} -135 54 0 0 0.2 0.2 {}
L 4 -160 80 -140 80 {}
T {rstn_g} -135 74 0 0 0.2 0.2 {}
L 4 -160 100 -140 100 {}
T {rstp_g} -135 94 0 0 0.2 0.2 {}
L 4 -160 120 -140 120 {}
T {seln_g} -135 114 0 0 0.2 0.2 {}
L 4 -160 140 -140 140 {}
T {selp_g} -135 134 0 0 0.2 0.2 {}
L 4 -160 160 -140 160 {}
T {vdd} -135 154 0 0 0.2 0.2 {}
L 4 -160 180 -140 180 {}
T {vss} -135 174 0 0 0.2 0.2 {}
L 4 160 0 140 0 {}
T {col_n} 135 -6 0 1 0.2 0.2 {}
L 4 160 20 140 20 {}
T {col_p} 135 14 0 1 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=nw dir=inout}
B 5 -162.5 17.5 -157.5 22.5 {name=pp dir=inout}
B 5 -162.5 37.5 -157.5 42.5 {name=vrst_n dir=inout}
B 5 -162.5 57.5 -157.5 62.5 {name=vrst_p dir=inout}
B 5 -162.5 77.5 -157.5 82.5 {name=rstn_g dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=rstp_g dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=seln_g dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=selp_g dir=in}
B 5 -162.5 157.5 -157.5 162.5 {name=vdd dir=inout}
B 5 -162.5 177.5 -157.5 182.5 {name=vss dir=inout}
B 5 157.5 -2.5 162.5 2.5 {name=col_n dir=out}
B 5 157.5 17.5 162.5 22.5 {name=col_p dir=out}
T {@symname} -130 205 0 0 0.3 0.3 {}
T {@name} -130 -45 0 0 0.3 0.3 {}
T {double-junction pixel, sg13_hv} -130 230 0 0 0.2 0.2 {}
