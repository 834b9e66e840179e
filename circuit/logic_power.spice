* logic_power: switched logic rail, gated clock, reset synchroniser, en_hv and pd lines

.subckt logic_power en rst_n clk vddl_sw clk_g rstn_g en_hv pd pdb vdd vddl vss

* en to 3.3 V, always on
xshift en en_hv en_hv_b vddl vdd vss level_shifter

* header on the logic rail
* well under 50 mV at 50 uA from 1.9 V of gate drive at slow_cold, wide for clock-edge peaks
XMHDR vddl en_hv vddl_sw vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u

* pd and pdb, combinational from en
* drives the column pd line
XMPDN pd en_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the NMOS width for even edges
XMPDP pd en_hv vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* drives the column pdb line
XMPBN pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the NMOS width for even edges
XMPBP pdb pd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gated clock, plain AND
xclkg clk_g clk en vddl vss sg13g2_and2_1

* reset synchroniser, released on the second clk_g edge
xarst arst_n en rst_n vddl vss sg13g2_and2_1
xsync1 sync1 clk_g vddl arst_n vddl vss sg13g2_dfrbpq_1
xsync2 rstn_g clk_g sync1 arst_n vddl vss sg13g2_dfrbpq_1

.ends logic_power
