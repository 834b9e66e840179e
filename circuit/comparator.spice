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

* first stage tail
* 4 uA off pb
XMT tail pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* first stage pair, outm falls when inp rises
* wide for gm in weak inversion
XM1 outm gp tail tail sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* as XM1
XM2 outp inn tail tail sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* first stage loads: bleed sources take most of the current
* 1.4 uA off nb
XMB1 outm nb vss vss sg13_hv_nmos w=2.8u l=2u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
* as XMB1
XMB2 outp nb vss vss sg13_hv_nmos w=2.8u l=2u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
* diode at 0.7 uA, long for a gain near 13
XMD1 outm outm vss vss sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as XMD1
XMD2 outp outp vss vss sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* first stage offset storage
* 100 fF, its kT/C reaches the input divided by the first stage's gain
XC1P midp outp cap_cmim w=8.2u l=8.2u
* as XC1P
XC1M midm outm cap_cmim w=8.2u l=8.2u

* second stage inputs clamped to vcm
* narrow, because their injection mismatch is divided by the first stage's gain alone
XMC1P midp az vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as XMC1P
XMC1M midm az vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage tail
* 4 uA off pb
XMT2 tail2 pb vdd vdd sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* second stage pair, out2p rises when inp rises
* its offset is stored on XCP and XCM, so it is narrower than the first pair to load midp and midm less
XM3 out2p midm tail2 tail2 sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* as XM3
XM4 out2m midp tail2 tail2 sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* second stage loads, as the first stage's
XMB3 out2p nb vss vss sg13_hv_nmos w=2.8u l=2u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XMB4 out2m nb vss vss sg13_hv_nmos w=2.8u l=2u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XMD3 out2p out2p vss vss sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD4 out2m out2m vss vss sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* limiter
* An overdrive steers the whole tail into one side and the bleed source pulls the other to
* ground. These diodes hold the two outputs within about 0.8 V of each other, so the falling
* plate stays above ground and the outputs recover sooner. They are off near a decision.
XMLP out2p out2p out2m vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as XMLP
XMLM out2m out2m out2p vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage offset storage into the latch
* 100 fF against about 30 fF of latch gate
XCP lp out2p cap_cmim w=8.2u l=8.2u
* as XCP
XCM lm out2m cap_cmim w=8.2u l=8.2u

* latch input level, about 0.56 V at tt
* The plates rest a little above the latch pair's threshold rather than at vcm. An overdrive
* lifts one plate by up to 0.45 V, and from vcm that would exceed what sg13_lv gates stand
* at the fast corner. In power-down pb cuts the current and vlatch falls to ground.
* 1 uA off pb
XMVL vlatch pb vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* lv, so the level follows the latch pair's threshold over the corners
XMVD vlatch vlatch vss vss sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.5 pF takes the clamps' and the latch reset's charge
XCVL vlatch vss cap_cmim w=18u l=18u

* latch-side clamps to vlatch, held by caz in power-down too
* wide, so the latch's reset kick lifts a clamped plate by well under 0.1 V
XMCP lp az vlatch vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as XMCP
XMCM lm az vlatch vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* strongarm latch on vddl
* tail switch
XML0 ls clatch vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair, 2 um2 (w is the total width) for about 2.8 mV
XML1 xm lp ls vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* as XML1
XML2 xp lm ls vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* cross-coupled nmos, twice the minimum length to halve their share of the offset
XML3 qm qp xm vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as XML3
XML4 qp qm xp vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled pmos, as XML3
XML5 qm qp vddl vddl sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as XML5
XML6 qp qm vddl vddl sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
