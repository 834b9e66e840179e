* folded-cascode OTA, PMOS input

.subckt ota_fc inp inn out nb pd pdb vdd vss

* tail bias from nb
XMNB1 pbias nb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 uA, nb density
XMPB1 pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 uA diode, pb density
XMPT tail pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* 8 uA tail, 8x diode

* input pair
XMIL fl inp tail vdd sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
* 4 uA near weak inversion for gm
XMIR fr inn tail vdd sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
* matched to XMIL

* folding sinks
XMSL fl nb vss vss sg13_hv_nmos w=18u l=2u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
* 9 uA, nb density
XMSR fr nb vss vss sg13_hv_nmos w=18u l=2u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
* 9 uA, nb density

* NMOS cascodes
XMCL pm vnc fl vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 5 uA, low vdsat
XMCR out vnc fr vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 5 uA, low vdsat

* PMOS cascode mirror
XMPML ml pm vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 5 uA, long for ro
XMPMR mr pm vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* matched to XMPML
XMPCL pm vpc ml vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 5 uA, low vdsat
XMPCR out vpc mr vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 5 uA, low vdsat

* NMOS cascode bias
XMPB2 vnc pbias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 uA, pb density
XMNVC vnc vnc vss vss sg13_hv_nmos w=1u l=12u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* low W/L diode sets cascode gate

* PMOS cascode bias
XMNB2 vpc nb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 uA, nb density
XMPVC vpc vpc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* low W/L diode sets cascode gate

* power-down clamps, minimum size since they only hold idle lines
XMQN1 nb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQN2 vnc pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQP1 pbias pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQP2 vpc pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQP3 pm pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQN3 out pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ota_fc
