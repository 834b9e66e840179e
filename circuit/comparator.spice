.subckt comparator inp inn cmp caz csel clatch nb pb vcm vdd vddl vss

* control levels to 3.3 V
Xlsaz caz az azb vddl vdd vss level_shifter
Xlssel csel sel selb vddl vdd vss level_shifter

* preamp input selection
* inp reaches the pair only while sel
XMSN inp sel gp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as XMSN, passes the upper half of the range
XMSP inp selb gp vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* parked at inn whenever not selected, power-down included
XMZN inn selb gp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as XMZN
XMZP inn sel gp vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preamp tail
* 4 uA off pb
XMT tail pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* input pair, outm falls when inp rises
* wide for gm in weak inversion
XM1 outm gp tail tail sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* as XM1
XM2 outp inn tail tail sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* loads: bleed sources take most of the current
* 1.4 uA off nb
XMB1 outm nb vss vss sg13_hv_nmos w=2.8u l=2u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
* as XMB1
XMB2 outp nb vss vss sg13_hv_nmos w=2.8u l=2u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
* diode at 0.6 uA, strong inversion keeps gm low for gain near 10
XMD1 outm outm vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as XMD1
XMD2 outp outp vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* offset storage and level shift
* 100 fF, kT/C and injection well below the latch offset
XCP lp outp cap_cmim w=8.2u l=8.2u
* as XCP
XCM lm outm cap_cmim w=8.2u l=8.2u

* latch-side clamps to vcm, held by caz in power-down too
* The plates rest at vcm (1.0 V) rather than vddl: a decision lifts one plate by the
* preamp's swing, and vddl itself is already 1.32 V at the fast corner.
* wide, so the latch's reset kick lifts a clamped plate by well under 0.1 V
XMCP lp az vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as XMCP
XMCM lm az vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* strongarm latch on vddl
* tail switch
XML0 ls clatch vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair, 2 um2 (w is the total width) for about 2.8 mV
XML1 xm lp ls vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* as XML1
XML2 xp lm ls vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* cross-coupled nmos
XML3 qm qp xm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as XML3
XML4 qp qm xp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled pmos
XML5 qm qp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as XML5
XML6 qp qm vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset of outputs and inner nodes
XML7 qm clatch vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as XML7
XML8 qp clatch vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as XML7
XML9 xm clatch vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as XML7
XML10 xp clatch vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* equal loads on both latch outputs
Xbm sm qm vddl vss sg13g2_inv_1
Xbp sp qp vddl vss sg13g2_inv_1

* sr latch, sm sets cmp
Xsr1 cmpb sm cmp vddl vss sg13g2_nor2_1
Xsr2 cmp sp cmpb vddl vss sg13g2_nor2_1

.ends comparator
