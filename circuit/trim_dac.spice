* trim_dac: sign-magnitude current steering, zero at code 32
* Codes 33 to 63 source c[4:0] PMOS units into sum during the window, codes 0 to 31 sink
* 32 - c[4:0] NMOS units, and code 32 connects no unit at all, so no matching of units
* against a sink sets the untrimmed point. Every unit runs all the time, cascoded, and is only
* steered between its polarity's node (ep or en) and the dump at vcm, so a code edge moves no
* unit drain and no gate line.
.subckt trim_dac sum vcm win winb c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b boost boostb nb pb pd pdb vdd vss

* unit gate line pna
* 600 nA off nb: its diode's 4u width at a little over three times the L, so the ratio holds
* over temperature; it sets the LSB only, not the zero. The current is for the line's gm: at
* about 9 uS a code edge's kick through the drawn core's coupling is gone within 0.2 us.
XMFP pna nb vss vss sg13_hv_nmos w=4u l=6.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 252 times a unit's W/L for about 2.4 nA a unit, 0.8 mV at the output. Fingers as wide as a
* unit's, since the finger width sets how the ratio drifts with temperature; the short L keeps
* the line's load small.
XMDP pna pna vdd vdd sg13_hv_pmos w=10.5u l=2u ng=21 as=1.87p ad=1.785p ps=25.1u pd=23.8u

* sink gate line nna
* 600 nA off pb: its diode's 8u width at a little over three times the L
XMFN nna pb vdd vdd sg13_hv_pmos w=8u l=6.6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* the PMOS units' current at 200 nA in unit-wide fingers; L=8u follows the units' drift with
* temperature as the PMOS mirror does (11 % from -20 to 85 C), L=2u would drift 54 %
XMDN nna nna vss vss sg13_hv_nmos w=14.4u l=8u ng=36 as=2.584p ad=2.448p ps=38.48u pd=36.72u

* cascode gate lines, 1 uA each
* The drawn core couples every code line to these lines by a few fF. At 1 uA their kicks
* recover within tens of ns, where at 200 nA a c5 edge moved pcas by 21 mV for longer.
* strong inversion: pcas about 1.1 V below vdd leaves the units 0.4 V or more of vsd
XMFPC pcas nb vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDPC pcas pcas vdd vdd sg13_hv_pmos w=2.5u l=8u ng=5 as=0.51p ad=0.425p ps=6.08u pd=5.08u
* strong inversion: ncas near 0.9 V leaves the units 0.3 V and the cascodes 0.3 V below vcm
XMFNC ncas pb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDNC ncas ncas vss vss sg13_hv_nmos w=2.5u l=4u ng=5 as=0.51p ad=0.425p ps=6.08u pd=5.08u

* start-up drive for the first 2 us after en
* The feeds alone would slew the unit lines (about 1.2 and 2 pF) for a few microseconds. Twice
* the feed into a diode of twice the W/L brings the lines near their own level, and what is
* left at release settles in the 2 us before the first window. The boost diodes keep their
* gates on the lines and only their drains switched: with gate and drain on a node of their
* own, that node floated after the boost and drifted for microseconds, and the drawn core's
* coupling carried the drift onto the lines.
XMFPB fpb nb vss vss sg13_hv_nmos w=4u l=3.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFPBS pna boost fpb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDPB dpb pna vdd vdd sg13_hv_pmos w=21u l=2u ng=7 as=4.08p ad=3.57p ps=27.2u pd=23.6u
* small, little injection at release
XMDPBS dpb boostb pna vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as on pna, diode of L=2u, whose drift matters only during the boost
XMFNB fnb pb vdd vdd sg13_hv_pmos w=8u l=3.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMFNBS nna boostb fnb vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDNB dnb nna vss vss sg13_hv_nmos w=9u l=2u ng=4 as=1.83p ad=1.53p ps=13.6u pd=10.6u
* small, little injection at release
XMDNBS dnb boost nna vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down clamps
* minimum, leakage only
XMPDP pna pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDPC pcas pdb vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDN nna pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDNC ncas pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* window sign: ep opens on win with c5, en on win without it
* one gate from the shifters to each switch gate, so make and break come within a gate delay;
* minimum hv gates, each drives one switch gate
XGPA wpb win vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGPB wpb c5 vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGPC wpb win gpm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGPD gpm c5 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGPE gps winb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XGPF wp c5b gps vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XGPG wp winb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGPH wp c5b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGNA wnb win vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGNB wnb c5b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGNC wnb win gnm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGND gnm c5b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGNE gns winb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XGNF wn c5 gns vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XGNG wn winb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGNH wn c5 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* window switches into sum, dump otherwise
* nA currents, smallest charge into sum
XMWP sum wp ep vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTP vcm wpb ep vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMWN sum wn en vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN vcm wnb en vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PMOS units, 0.5u x 24u a finger: 12 um2 for about 1.7 % of a unit's current
* cascodes 0.5u x 0.5u a finger, far in weak inversion; their drains do the moving
XPU0 up0 pna vdd vdd sg13_hv_pmos w=0.5u l=24u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPC0 dp0 pcas up0 vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPS0 dp0 c0 ep vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT0 dp0 c0b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPU1 up1 pna vdd vdd sg13_hv_pmos w=1u l=24u ng=2 as=0.255p ad=0.17p ps=2.52u pd=1.68u
XPC1 dp1 pcas up1 vdd sg13_hv_pmos w=1u l=0.5u ng=2 as=0.255p ad=0.17p ps=2.52u pd=1.68u
XPS1 dp1 c1 ep vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT1 dp1 c1b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPU2 up2 pna vdd vdd sg13_hv_pmos w=2u l=24u ng=4 as=0.425p ad=0.34p ps=4.2u pd=3.36u
XPC2 dp2 pcas up2 vdd sg13_hv_pmos w=2u l=0.5u ng=4 as=0.425p ad=0.34p ps=4.2u pd=3.36u
XPS2 dp2 c2 ep vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT2 dp2 c2b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPU3 up3 pna vdd vdd sg13_hv_pmos w=4u l=24u ng=8 as=0.765p ad=0.68p ps=7.56u pd=6.72u
XPC3 dp3 pcas up3 vdd sg13_hv_pmos w=4u l=0.5u ng=8 as=0.765p ad=0.68p ps=7.56u pd=6.72u
XPS3 dp3 c3 ep vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT3 dp3 c3b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPU4 up4 pna vdd vdd sg13_hv_pmos w=8u l=24u ng=16 as=1.445p ad=1.36p ps=14.28u pd=13.44u
XPC4 dp4 pcas up4 vdd sg13_hv_pmos w=8u l=0.5u ng=16 as=1.445p ad=1.36p ps=14.28u pd=13.44u
XPS4 dp4 c4 ep vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT4 dp4 c4b vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NMOS units, 0.4u x 48u a finger: 19 um2 for about 2.4 % of a unit's current
* each bit sinks while its code bit is low; the extra unit makes the magnitude 32 - c[4:0]
XNU0 un0 nna vss vss sg13_hv_nmos w=0.4u l=48u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNC0 dn0 ncas un0 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNS0 dn0 c0b en vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT0 dn0 c0 vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNU1 un1 nna vss vss sg13_hv_nmos w=0.8u l=48u ng=2 as=0.204p ad=0.136p ps=2.22u pd=1.48u
XNC1 dn1 ncas un1 vss sg13_hv_nmos w=1u l=0.5u ng=2 as=0.255p ad=0.17p ps=2.52u pd=1.68u
XNS1 dn1 c1b en vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT1 dn1 c1 vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNU2 un2 nna vss vss sg13_hv_nmos w=1.6u l=48u ng=4 as=0.34p ad=0.272p ps=3.7u pd=2.96u
XNC2 dn2 ncas un2 vss sg13_hv_nmos w=2u l=0.5u ng=4 as=0.425p ad=0.34p ps=4.2u pd=3.36u
XNS2 dn2 c2b en vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT2 dn2 c2 vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNU3 un3 nna vss vss sg13_hv_nmos w=3.2u l=48u ng=8 as=0.612p ad=0.544p ps=6.66u pd=5.92u
XNC3 dn3 ncas un3 vss sg13_hv_nmos w=4u l=0.5u ng=8 as=0.765p ad=0.68p ps=7.56u pd=6.72u
XNS3 dn3 c3b en vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT3 dn3 c3 vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNU4 un4 nna vss vss sg13_hv_nmos w=6.4u l=48u ng=16 as=1.156p ad=1.088p ps=12.58u pd=11.84u
XNC4 dn4 ncas un4 vss sg13_hv_nmos w=8u l=0.5u ng=16 as=1.445p ad=1.36p ps=14.28u pd=13.44u
XNS4 dn4 c4b en vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT4 dn4 c4 vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNUX unx nna vss vss sg13_hv_nmos w=0.4u l=48u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNCX dnx ncas unx vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNSX dnx c5b en vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNTX dnx c5 vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends trim_dac
