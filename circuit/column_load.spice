* column_load: 3 uA sink on col_n, 3 uA source on col_p

.subckt column_load col_n col_p nb pb pd pdb vdd vss

* nb to the sink gate, opened in power-down
* gate line only, minimum size
XMTNN ng pdb nb vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gate line only, minimum size
XMTNP ng pd nb vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds the sink off
XMCN ng pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pb to the source gate, opened in power-down
* gate line only, minimum size
XMTPN pg pdb pb vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gate line only, minimum size
XMTPP pg pd pb vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds the source off
XMCP pg pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* column current sources
* 3 uA at 2u per uA, L=2u for output resistance
XMSINK col_n ng vss vss sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 3 uA at 4u per uA, L=2u for output resistance
XMSRC col_p pg vdd vdd sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

.ends column_load
