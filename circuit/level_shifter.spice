* level_shifter: 1.2 V logic in, 3.3 V out and outb

.subckt level_shifter in out outb vddl vdd vss

* input inverter on vddl
* long L to cut leakage at ff hot
XMIP inb in vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* narrow; minimum L leaks least on this device
XMIN inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-down pair
* wide, beats the pull-up from a 1.08 V gate
XMN1 set_b in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as XMN1
XMN2 set inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled pull-ups
* weak, long L so the NMOS wins
XMP1 set_b set vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as XMP1
XMP2 set set_b vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output drivers
* 20 fF in about 1 ns
XMO1N out set_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the NMOS width for even edges
XMO1P out set_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as XMO1N
XMO2N outb set vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as XMO1P
XMO2P outb set vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends level_shifter
