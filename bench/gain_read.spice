alncolumntrim CDS gain of the transistors: one read of each junction through pixel, loads and the extracted core
* measure/gain_model.tcl runs this deck at each corner (nominal), with the corner's header and
* the cells placed after this title line, and compares the gains with the model's.
*
* The run starts from the operating point of the sampling phase with the n-well node at 2.2 V
* and the p+ node at 0.9 V. One clock is 100 ns and the phases keep the logic's read timing.
*   n-well transfer   cp opens at clock 1, az at 2, fb closes at 3; the n-well node returns to
*                     its reset level of 2.6 V at 13
*   p+ transfer       unity gain again at 30, cn opens at 32, az at 33, fb closes at 34, cp
*                     closes at 35; the p+ node returns to 0.5 V at 45
* Each junction's gain is the output change from just before its node step to 15 clocks after
* it over the node step. The node steps 10 clocks after the transfer starts, rather than a
* clock after it as the row reset does, so that the output before the step has settled with
* the transfer's own switch charges; the transfer is linear, so its gain is the same. The p+
* node steps once Cs_p is on the summing node rather than while its top plate floats, and the
* charge that reaches Cf is the same. The DAC window stays shut.

.param tc = 100n
.param te = 2n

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
iiref vdd iref_src 2u
riref iref_src iref 1k
xbias iref nb pb pd pdb vdd 0 column_bias

* power-down lines held active
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k

* integrating nodes: signal levels, then each returns to its reset level in its transfer
vnw nw 0 pwl(0 2.2 {13*tc} 2.2 {13*tc+te} 2.6)
vpp pp 0 pwl(0 0.9 {45*tc} 0.9 {45*tc+te} 0.5)

* pixel selected, resets off
vrstn vrst_n 0 2.6
vrstp vrst_p 0 0.5
rrstn pix_rstn vdd 1k
rrstp pix_rstp 0 1k
rseln pix_seln vdd 1k
rselp pix_selp 0 1k
xpix nw pp col_n col_p vrst_n vrst_p pix_rstn pix_rstp pix_seln pix_selp vdd 0 pixel_dj

* switch phases at 1.2 V, 2 ns edges through 100 ohm
vaz az_src 0 pwl(0 {vddl} {2*tc} {vddl} {2*tc+te} 0 {30*tc} 0 {30*tc+te} {vddl} {33*tc} {vddl} {33*tc+te} 0)
vfb fb_src 0 pwl(0 0 {3*tc} 0 {3*tc+te} {vddl} {30*tc} {vddl} {30*tc+te} 0 {34*tc} 0 {34*tc+te} {vddl})
vcn cn_src 0 pwl(0 {vddl} {32*tc} {vddl} {32*tc+te} 0)
vcp cp_src 0 pwl(0 {vddl} {1*tc} {vddl} {1*tc+te} 0 {35*tc} 0 {35*tc+te} {vddl})
raz az_src az 100
rfb fb_src fb 100
rcn cn_src cn 100
rcp cp_src cp 100
rboost boost 0 100

* DAC at mid code, window shut
rc5 c5 vddl 100
rc4 c4 0 100
rc3 c3 0 100
rc2 c2 0 100
rc1 c1 0 100
rc0 c0 0 100
rwin win 0 100

* blocks
xload col_n col_p nb pb pd pdb vdd 0 column_load
xcore col_n col_p vcm vref vout vout nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl 0 cds_core

* estimated wire loads and the next ADC
ccoln col_n 0 500f
ccolp col_p 0 500f
cvout_wire vout 0 50f
xcload vout 0 cap_cmim w=25.8u l=25.8u

.options klu
.control
save v(vout) v(nw) v(pp)
tran 100n 6.01u
let t_n0 = 13 * 100n - 5n
let t_n1 = 28 * 100n - 5n
let t_p0 = 45 * 100n - 5n
let t_p1 = 60 * 100n - 5n
meas tran vout_n0 find v(vout) at=$&t_n0
meas tran vout_n1 find v(vout) at=$&t_n1
meas tran nw_0 find v(nw) at=$&t_n0
meas tran nw_1 find v(nw) at=$&t_n1
meas tran vout_p0 find v(vout) at=$&t_p0
meas tran vout_p1 find v(vout) at=$&t_p1
meas tran pp_0 find v(pp) at=$&t_p0
meas tran pp_1 find v(pp) at=$&t_p1
echo "read vout_n0 = $&vout_n0"
echo "read vout_n1 = $&vout_n1"
echo "read nw_0 = $&nw_0"
echo "read nw_1 = $&nw_1"
echo "read vout_p0 = $&vout_p0"
echo "read vout_p1 = $&vout_p1"
echo "read pp_0 = $&pp_0"
echo "read pp_1 = $&pp_1"
.endc
.end
