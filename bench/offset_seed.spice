alncolumntrim offset parameters of one mismatch seed: extracted core and its DAC
* measure/offset_model.tcl places the corner's header and the cells after this title line

.param tc = 100n
.param te = 2n

* Supplies through their source resistance, with the chip's decoupling. Behind 1 ohm and the
* devices' own capacitance alone, one deck stopped with timestep too small at node vdd.
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 1
cvddl vddl 0 100p

* references
vvref vref_src 0 1.4
rvref vref_src vref 100
cvref vref 0 10p
vvcm vcm_src 0 1.0
rvcm vcm_src vcm 100
cvcm vcm 0 10p

* bias from the 2 uA reference, as in the column
iiref vdd iref_src 2u
riref iref_src iref 1k
xbias iref nb pb pd pdb vdd 0 column_bias

* power-down lines held active, as logic_power drives them with en high
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k

* column lines at the pixels' reset levels: follower output resistance and a tall array's line
vcoln coln_src 0 1.6
rcoln coln_src col_n 20k
vcolp colp_src 0 1.5
rcolp colp_src col_p 20k

* Switch phases of a row read, clock for clock, from the sampling phase's operating point.
* The n-well transfer closes Cf at 3 and strobes at 19; the p+ transfer takes Cs_n off at 23,
* closes Cf at 25, joins Cs_p at 26 and strobes at 41. Cf then stays closed for the weights.
vaz az_src 0 pwl(0 {vddl} {2*tc} {vddl} {2*tc+te} 0 {21*tc} 0 {21*tc+te} {vddl}
+ {24*tc} {vddl} {24*tc+te} 0)
vfb fb_src 0 pwl(0 0 {3*tc} 0 {3*tc+te} {vddl} {21*tc} {vddl} {21*tc+te} 0
+ {25*tc} 0 {25*tc+te} {vddl})
vcn cn_src 0 pwl(0 {vddl} {23*tc} {vddl} {23*tc+te} 0)
vcp cp_src 0 pwl(0 {vddl} {1*tc} {vddl} {1*tc+te} 0 {26*tc} 0 {26*tc+te} {vddl})
vboost boost_src 0 0
raz az_src az 100
rfb fb_src fb 100
rcn cn_src cn 100
rcp cp_src cp 100
rboost boost_src boost 100

* DAC windows: code 32 in each transfer at 9 and 31, then one window every 8 clocks from 43
vwin win_src 0 pwl(0 0 {9*tc} 0 {9*tc+te} {vddl} {10*tc} {vddl} {10*tc+te} 0
+ {31*tc} 0 {31*tc+te} {vddl} {32*tc} {vddl} {32*tc+te} 0 {43*tc} 0 {43*tc+te} {vddl}
+ {44*tc} {vddl} {44*tc+te} 0 {51*tc} 0 {51*tc+te} {vddl} {52*tc} {vddl} {52*tc+te} 0
+ {59*tc} 0 {59*tc+te} {vddl} {60*tc} {vddl} {60*tc+te} 0 {67*tc} 0 {67*tc+te} {vddl}
+ {68*tc} {vddl} {68*tc+te} 0 {75*tc} 0 {75*tc+te} {vddl} {76*tc} {vddl} {76*tc+te} 0
+ {83*tc} 0 {83*tc+te} {vddl} {84*tc} {vddl} {84*tc+te} 0 {91*tc} 0 {91*tc+te} {vddl}
+ {92*tc} {vddl} {92*tc+te} 0 {99*tc} 0 {99*tc+te} {vddl} {100*tc} {vddl} {100*tc+te} 0
+ {107*tc} 0 {107*tc+te} {vddl} {108*tc} {vddl} {108*tc+te} 0 {115*tc} 0 {115*tc+te} {vddl}
+ {116*tc} {vddl} {116*tc+te} 0 {123*tc} 0 {123*tc+te} {vddl} {124*tc} {vddl} {124*tc+te} 0
+ {131*tc} 0 {131*tc+te} {vddl} {132*tc} {vddl} {132*tc+te} 0)
rwin win_src win 100

* Trim code, set a clock before each weight window: 15 (the reference), 33, 31, 34, 30, 36,
* 29, 40, 27, 48, 23 and 15 again
vc5 c5_src 0 pwl(0 {vddl} {42*tc} {vddl} {42*tc+te} 0 {50*tc} 0 {50*tc+te} {vddl}
+ {58*tc} {vddl} {58*tc+te} 0 {66*tc} 0 {66*tc+te} {vddl} {74*tc} {vddl} {74*tc+te} 0
+ {82*tc} 0 {82*tc+te} {vddl} {90*tc} {vddl} {90*tc+te} 0 {98*tc} 0 {98*tc+te} {vddl}
+ {106*tc} {vddl} {106*tc+te} 0 {114*tc} 0 {114*tc+te} {vddl} {122*tc} {vddl} {122*tc+te} 0)
vc4 c4_src 0 pwl(0 0 {58*tc} 0 {58*tc+te} {vddl} {66*tc} {vddl} {66*tc+te} 0
+ {74*tc} 0 {74*tc+te} {vddl} {82*tc} {vddl} {82*tc+te} 0 {90*tc} 0 {90*tc+te} {vddl}
+ {98*tc} {vddl} {98*tc+te} 0 {106*tc} 0 {106*tc+te} {vddl} {130*tc} {vddl} {130*tc+te} 0)
vc3 c3_src 0 pwl(0 0 {42*tc} 0 {42*tc+te} {vddl} {50*tc} {vddl} {50*tc+te} 0
+ {58*tc} 0 {58*tc+te} {vddl} {66*tc} {vddl} {66*tc+te} 0 {74*tc} 0 {74*tc+te} {vddl}
+ {82*tc} {vddl} {82*tc+te} 0 {90*tc} 0 {90*tc+te} {vddl} {114*tc} {vddl} {114*tc+te} 0
+ {130*tc} 0 {130*tc+te} {vddl})
vc2 c2_src 0 pwl(0 0 {42*tc} 0 {42*tc+te} {vddl} {50*tc} {vddl} {50*tc+te} 0
+ {58*tc} 0 {58*tc+te} {vddl} {66*tc} {vddl} {66*tc+te} 0 {74*tc} 0 {74*tc+te} {vddl}
+ {98*tc} {vddl} {98*tc+te} 0 {122*tc} 0 {122*tc+te} {vddl})
vc1 c1_src 0 pwl(0 0 {42*tc} 0 {42*tc+te} {vddl} {50*tc} {vddl} {50*tc+te} 0
+ {58*tc} 0 {58*tc+te} {vddl} {82*tc} {vddl} {82*tc+te} 0 {106*tc} 0 {106*tc+te} {vddl}
+ {114*tc} {vddl} {114*tc+te} 0 {122*tc} 0 {122*tc+te} {vddl})
vc0 c0_src 0 pwl(0 0 {42*tc} 0 {42*tc+te} {vddl} {66*tc} {vddl} {66*tc+te} 0
+ {90*tc} 0 {90*tc+te} {vddl} {98*tc} {vddl} {98*tc+te} 0 {106*tc} 0 {106*tc+te} {vddl}
+ {114*tc} {vddl} {114*tc+te} 0 {122*tc} 0 {122*tc+te} {vddl})
rc5 c5_src c5 100
rc4 c4_src c4 100
rc3 c3_src c3 100
rc2 c2_src c2 100
rc1 c1_src c1 100
rc0 c0_src c0 100

* ADC strobes, markers for the measurement that drive only a logic-input load
vsample_n sample_n_src 0 pwl(0 0 {19*tc} 0 {19*tc+te} {vddl})
vsample_p sample_p_src 0 pwl(0 0 {41*tc} 0 {41*tc+te} {vddl})
rsample_n sample_n_src sample_n 100
rsample_p sample_p_src sample_p 100
csample_n sample_n 0 5f
csample_p sample_p 0 5f

* the core, its feedback return joined to the OTA output as in the column
xcore col_n col_p vcm vref vout vout nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl 0 cds_core

* estimated wire loads: column lines and output route
ccoln col_n 0 500f
ccolp col_p 0 500f
cvout_wire vout 0 50f

* next ADC
xcload vout 0 cap_cmim w=25.8u l=25.8u

* The run's time goes with its switching edges, about 80 time points each, and hardly with
* its length. trtol 30 takes out a quarter of it (13,617 Newton iterations against 20,311 at
* tt, seed 1) and moved no row's figure over 24 seeds (six at each corner) by more than a
* tenth of its limit: residual sigma by at most 0.037 mV, dac_zero_lsb sigma by 0.012 LSB,
* reference_move by 0.007 LSB. A seed's own DAC zero moved by up to 0.055 LSB, about what
* reltol 1e-5 moves it. Trapezoidal integration moved reference_move by 0.018 LSB.
.options klu trtol=30
.control
save v(vout) v(vref) v(win) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(sample_n) v(sample_p) v(vddl)
tran 100n 14u
wrdata offset.dat v(vout) v(vref) v(win) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(sample_n) v(sample_p)
+ v(vddl)
.endc
.end
