alncolumntrim gain parameters of the model: followers, OTA gain, summing-node capacitance
* measure/gain_model.tcl runs this deck at each corner (nominal), with the corner's header,
* the cells and a copy of the extracted core that brings its summing node out as a port
* (cds_core_probe) placed after this title line. Figures are printed for that script.
*   followers    pixel and column loads at the read's levels; the gain from each integrating
*                node to its column line is the slope over +-10 mV around the middle of the
*                transient read's step (n-well 2.4 V, p+ 0.7 V)
*   summing node the extracted core in the transfer phase (Cf closed, Cs_n on the summing
*                node) at 1 MHz, its output held at vref by a source and a 1 A test current
*                into the summing node; the node's capacitance to AC ground is
*                Im(I/V)/(2 pi f), Cs_n and Cf included
*   OTA gain     the same core with its output free, a0 = |v(vout)/v(sum)| at 1 Hz
*   unit cap     one cap_cmim of the size that Cs and Cf are built from, at 1 MHz
* An inductor from vout to the summing node, 0.4 V down, sets the summing node's DC level at
* vcm with vout at vref, and is open in both AC runs (6e12 ohm at 1 Hz). It and the output
* source are measurement fixtures of this deck.

* unit_w and unit_l, the size of the Cs and Cf units, come from the script with the includes
.param node_n = 2.4
.param node_p = 0.7

* supplies and references
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref 0 1.4
vvcm vcm 0 1.0
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias from the 2 uA reference
iiref vdd iref 2u
xbias iref nb pb pd pdb vdd 0 column_bias

* followers with their column loads, pixel selected, resets off
vnw nw 0 {node_n}
vpp pp 0 {node_p}
vrstn vrst_n 0 2.6
vrstp vrst_p 0 0.5
rrstn pix_rstn vdd 1k
rrstp pix_rstp 0 1k
rseln pix_seln vdd 1k
rselp pix_selp 0 1k
xpix nw pp col_n col_p vrst_n vrst_p pix_rstn pix_rstp pix_seln pix_selp vdd 0 pixel_dj
xload col_n col_p nb pb pd pdb vdd 0 column_load

* core in the transfer phase: az open, fb and cn closed, cp open, window shut, code 32
vaz az 0 0
vfb fb vddl 0
vcn cn vddl 0
vcp cp 0 0
vwin win 0 0
vboost boost 0 0
vc5 c5 vddl 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
* column lines of the core held at the pixels' reset levels
vcoln core_col_n 0 1.6
vcolp core_col_p 0 1.5
xcore core_col_n core_col_p vcm vref vout vout nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl 0 sum cds_core_probe
xcload vout 0 cap_cmim w=25.8u l=25.8u

* summing node: its DC level 0.4 V under vout through an inductor, and an AC test current
lfeedback vout vout_shift 1e12
vshift vout_shift sum 0.4
isum 0 sum dc 0 ac 1

* output held for the capacitance, freed (1e15 ohm) for the OTA gain
vout_hold vout_src 0 1.4
rhold vout_src vout 1e-3

* unit capacitor
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w={unit_w} l={unit_l}

.control
* follower slopes
dc vnw 2.39 2.41 0.01
let a_sf_n = (v(col_n)[2] - v(col_n)[0]) / 0.02
echo "a_sf_n = $&a_sf_n"
dc vpp 0.69 0.71 0.01
let a_sf_p = (v(col_p)[2] - v(col_p)[0]) / 0.02
echo "a_sf_p = $&a_sf_p"

* capacitances at 1 MHz
ac lin 1 1meg 1meg
let f = 1e6
let csum_total_ff = 1e15 * imag(1 / v(sum)) / (2 * pi * f)
let unit_ff = 1e15 * imag(-i(vunit)) / (2 * pi * f)
echo "sum_total_ff = $&csum_total_ff"
echo "unit_ff = $&unit_ff"

* OTA gain at 1 Hz, where the inductor leaves the loop open and the output pole is far above
alter rhold = 1e15
ac lin 1 1 1
let a0 = mag(v(vout) / v(sum))
echo "a0 = $&a0"
.endc
.end
