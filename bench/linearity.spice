alncolumntrim read linearity: pixel, column loads and core against the integrating-node voltage
* Both junctions are sampled at full light (n-well 1.6 V, p+ 1.5 V). In each junction's transfer
* its node then climbs (n-well) or falls (p+) through 11 levels over 1 V, 400 ns a level, and the
* output is read at the end of every level. Figures come from measure/linearity.tcl.

.param tlevel = 400n
.param tn = 2.5u
.param tp = 7.5u
.param tstop = {tp + 11 * tlevel}

* supplies through their source resistance
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 1

* references and bias
vvref vref_src 0 1.4
rvref vref_src vref 100
cvref vref 0 10p
vvcm vcm_src 0 1.0
rvcm vcm_src vcm 100
cvcm vcm 0 10p
iiref vdd iref 2u

* power-down lines held active, as logic_power drives them with en high
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k

* integrating nodes: the light levels, then the staircases of the two transfers
vnw nw 0 pwl(0 1.6 {tn+tlevel} 1.6 {tn+tlevel+2n} 1.7 {tn+2*tlevel} 1.7 {tn+2*tlevel+2n} 1.8
+ {tn+3*tlevel} 1.8 {tn+3*tlevel+2n} 1.9 {tn+4*tlevel} 1.9 {tn+4*tlevel+2n} 2.0
+ {tn+5*tlevel} 2.0 {tn+5*tlevel+2n} 2.1 {tn+6*tlevel} 2.1 {tn+6*tlevel+2n} 2.2
+ {tn+7*tlevel} 2.2 {tn+7*tlevel+2n} 2.3 {tn+8*tlevel} 2.3 {tn+8*tlevel+2n} 2.4
+ {tn+9*tlevel} 2.4 {tn+9*tlevel+2n} 2.5 {tn+10*tlevel} 2.5 {tn+10*tlevel+2n} 2.6)
vpp pp 0 pwl(0 1.5 {tp+tlevel} 1.5 {tp+tlevel+2n} 1.4 {tp+2*tlevel} 1.4 {tp+2*tlevel+2n} 1.3
+ {tp+3*tlevel} 1.3 {tp+3*tlevel+2n} 1.2 {tp+4*tlevel} 1.2 {tp+4*tlevel+2n} 1.1
+ {tp+5*tlevel} 1.1 {tp+5*tlevel+2n} 1.0 {tp+6*tlevel} 1.0 {tp+6*tlevel+2n} 0.9
+ {tp+7*tlevel} 0.9 {tp+7*tlevel+2n} 0.8 {tp+8*tlevel} 0.8 {tp+8*tlevel+2n} 0.7
+ {tp+9*tlevel} 0.7 {tp+9*tlevel+2n} 0.6 {tp+10*tlevel} 0.6 {tp+10*tlevel+2n} 0.5)

* pixel selected, resets off
vrstn vrst_n 0 2.6
vrstp vrst_p 0 0.5
rrstn pix_rstn vdd 1k
rrstp pix_rstp 0 1k
rseln pix_seln vdd 1k
rselp pix_selp 0 1k
xpix nw pp col_n col_p vrst_n vrst_p pix_rstn pix_rstp pix_seln pix_selp vdd 0 pixel_dj

* switch phases at 1.2 V, 2 ns edges through 100 ohm, as the logic times them
* sampling of both, n-well transfer from tn - 0.3 us, unity gain again, p+ transfer from tp - 0.1 us
vaz az_src 0 pwl(0 {vddl} 2.1u {vddl} 2.102u 0 7.0u 0 7.002u {vddl} 7.2u {vddl} 7.202u 0)
vfb fb_src 0 pwl(0 0 2.2u 0 2.202u {vddl} 7.0u {vddl} 7.002u 0 7.3u 0 7.302u {vddl})
vcn cn_src 0 pwl(0 {vddl} 7.1u {vddl} 7.102u 0)
vcp cp_src 0 pwl(0 {vddl} 2.0u {vddl} 2.002u 0 7.4u 0 7.402u {vddl})
vboost boost_src 0 pwl(0 {vddl} 1u {vddl} 1.002u 0)
raz az_src az 100
rfb fb_src fb 100
rcn cn_src cn 100
rcp cp_src cp 100
rboost boost_src boost 100

* DAC at mid code, window closed
rc5 c5 vddl 100
rwin win 0 100
rc4 c4 0 100
rc3 c3 0 100
rc2 c2 0 100
rc1 c1 0 100
rc0 c0 0 100

* blocks
xbias iref nb pb pd pdb vdd 0 column_bias
xload col_n col_p nb pb pd pdb vdd 0 column_load
xcore col_n col_p vcm vref vout vout nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl 0 cds_core

* estimated wire loads and the next ADC
ccoln col_n 0 500f
ccolp col_p 0 500f
cvout_wire vout 0 50f
xcload vout 0 cap_cmim w=25.8u l=25.8u

.tran 2n {tstop} 0 10n
.control
save v(vout) v(nw) v(pp) v(fb) v(az) v(cn) v(cp) v(vref)
run
wrdata linearity.dat v(vout) v(nw) v(pp) v(fb) v(az) v(cn) v(cp) v(vref)
.endc
.end
