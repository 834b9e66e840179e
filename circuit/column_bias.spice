* column_bias: nb and pb gate lines from the 2 uA reference

.subckt column_bias iref nb pb pd pdb vdd vss

* reference input, opened in power-down
* low drop at 2 uA with full gate drive
XMSW iref pdb nb vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nb diode
* 2 uA, L=2u for matching, W/L density shared with the mirrors
XMDN nb nb vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pb leg fed from nb
* copy of the nb diode, 2 uA
XMFN pb nb vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 uA, L=2u for matching, W/L density shared with the mirrors
XMDP pb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* power-down clamps
* only holds a gate line
XMCN nb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* only holds a gate line
XMCP pb pdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends column_bias
