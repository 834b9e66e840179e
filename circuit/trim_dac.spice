.subckt trim_dac sum vcm win winb c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b boost boostb nb pb pd pdb vdd vss

* unit gate line pna
* feed about 90 nA, three-high stack off nb
XMFP0A pna nb fp0a vss sg13_hv_nmos w=0.44u l=2u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
XMFP0B fp0a nb fp0b vss sg13_hv_nmos w=0.44u l=2u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
XMFP0C fp0b nb vss vss sg13_hv_nmos w=0.44u l=2u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
XMFP1A pna nb fp1a vss sg13_hv_nmos w=0.44u l=2u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
XMFP1B fp1a nb fp1b vss sg13_hv_nmos w=0.44u l=2u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
XMFP1C fp1b nb vss vss sg13_hv_nmos w=0.44u l=2u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
* diode bank, 64 unit fingers; each finger a separate 0.3u x 20u unit
XMBP pna pna vdd vdd sg13_hv_pmos w=19.2u l=20u ng=64 as=3.762p ad=3.648p ps=44.88u pd=43.52u

* sink gate line nna
* feed equal to the pna feed
XMFN nna pb vdd vdd sg13_hv_pmos w=0.3u l=2.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* diode bank, 32 sink fingers
XMBN nna nna vss vss sg13_hv_nmos w=9.6u l=20u ng=32 as=1.938p ad=1.824p ps=23.12u pd=21.76u

* start-up replicas
* vsg of the pna bank at 2 uA, 0.3u fingers track the units
XMRP rp rp vdd vdd sg13_hv_pmos w=18u l=2u ng=60 as=3.51p ad=3.42p ps=42u pd=40.8u
* 2 uA off nb
XMRPI rp nb rps vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* feed switch
XMRPS rps boost vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* small line switch, little injection
XMRPT pna boostb rp vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* vgs of the nna bank at 2 uA, 0.3u fingers
XMRN rn rn vss vss sg13_hv_nmos w=18u l=2u ng=60 as=3.51p ad=3.42p ps=42u pd=40.8u
* 2 uA off pb
XMRNI rn pb rns vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* feed switch
XMRNS rns boostb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* small line switch, little injection
XMRNT nna boost rn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down clamps
* minimum, leakage only
XMPDP pna pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum, leakage only
XMPDN nna pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* window steering of node e
* nA currents, smallest charge into sum
XMWS sum win e vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dump outside the window
XMWD vcm winb e vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fixed sink, 32 fingers of 3 nA
* 6 um2 a finger, 1 % on the 32-finger sum
XMS e nna vss vss sg13_hv_nmos w=9.6u l=20u ng=32 as=1.938p ad=1.824p ps=23.12u pd=21.76u

* bit 0
* 1 finger of 3 nA, 6 um2 each for 3.5 % matching
XMU0 d0 pna vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* code switch near vcm
XMC0 d0 c0 e vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit off to dump
XMCB0 d0 c0b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 1
* 2 fingers of 3 nA, 6 um2 each for 3.5 % matching
XMU1 d1 pna vdd vdd sg13_hv_pmos w=0.6u l=20u ng=2 as=0.228p ad=0.114p ps=2.72u pd=1.36u
* code switch near vcm
XMC1 d1 c1 e vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit off to dump
XMCB1 d1 c1b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 2
* 4 fingers of 3 nA, 6 um2 each for 3.5 % matching
XMU2 d2 pna vdd vdd sg13_hv_pmos w=1.2u l=20u ng=4 as=0.342p ad=0.228p ps=4.08u pd=2.72u
* code switch near vcm
XMC2 d2 c2 e vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit off to dump
XMCB2 d2 c2b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 3
* 8 fingers of 3 nA, 6 um2 each for 3.5 % matching
XMU3 d3 pna vdd vdd sg13_hv_pmos w=2.4u l=20u ng=8 as=0.57p ad=0.456p ps=6.8u pd=5.44u
* code switch near vcm
XMC3 d3 c3 e vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit off to dump
XMCB3 d3 c3b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 4
* 16 fingers of 3 nA, 6 um2 each for 3.5 % matching
XMU4 d4 pna vdd vdd sg13_hv_pmos w=4.8u l=20u ng=16 as=1.026p ad=0.912p ps=12.24u pd=10.88u
* code switch near vcm
XMC4 d4 c4 e vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit off to dump
XMCB4 d4 c4b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 5
* 32 fingers of 3 nA, 6 um2 each for 3.5 % matching
XMU5 d5 pna vdd vdd sg13_hv_pmos w=9.6u l=20u ng=32 as=1.938p ad=1.824p ps=23.12u pd=21.76u
* code switch near vcm
XMC5 d5 c5 e vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* bit off to dump
XMCB5 d5 c5b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends trim_dac
