CDS transfer settling of the core into 1 pF

* Two n-well transfers through the core with its level shifters and DAC: col_n falls 1 V
* (vout rises from about vref to 2.4 V), then after a new sampling phase col_n rises 0.8 V
* (vout falls to about 0.6 V). Each error is taken 1.5 us after its column step against the
* ideal settled level
*   vout before the step - g * (step of col_n at the capacitor)
* where g is the transfer's settled gain, 5 us after the step, held to the band of 0.99 to
* 1.01 around Cs/Cf = 1 (Cs and Cf are the same cap_cmim). The level before the step carries
* the charge of the transfer's own switch edges, which the trim removes.
* The settled gain is used rather than Cs/Cf itself because the OTA's finite DC gain alone
* leaves up to about 0.5 % of the step (5 mV of 1 V) at slow_hot, a gain error that no
* settling time removes. A dead, stuck or clipped amplifier has a settled gain far outside
* the band, so its error is nearly the whole step; a slow one is still far from its settled
* level at 1.5 us.

.param tedge=2n
.param tstep_up=2.4u
.param tstep_down=9.9u

* supplies through their source resistance
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 1

* references
vvref vref_src 0 1.4
rvref vref_src vref 100
cvref vref 0 10p
vvcm vcm_src 0 1.0
rvcm vcm_src vcm 100
cvcm vcm 0 10p

* bench bias as the column builds it: 2 uA into an nb diode, pb from a mirror of it
iiref vdd iref_src 2u
riref iref_src nb 1k
xmbias_n nb nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbias_feed pb nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbias_p pb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* power-down lines held active, as logic_power drives them with en high
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k

* column lines: follower output resistance at 3 uA and the line of a tall array
vcoln coln_src 0 pwl(0 1.6 {tstep_up} 1.6 {tstep_up+5n} 0.6 {tstep_down} 0.6 {tstep_down+5n} 1.4)
rcoln coln_src col_n 20k
vcolp colp_src 0 2.0
rcolp colp_src col_p 20k

* switch phases at 1.2 V, 2 ns edges through 100 ohm, break before make as the logic orders them
* cp opens, az opens, fb closes, then the step; back to unity gain and a new sample for the second
vaz az_src 0 pwl(0 {vddl} 2.1u {vddl} {2.1u+tedge} 0 7.6u 0 {7.6u+tedge} {vddl} 9.6u {vddl} {9.6u+tedge} 0)
vfb fb_src 0 pwl(0 0 2.2u 0 {2.2u+tedge} {vddl} 7.5u {vddl} {7.5u+tedge} 0 9.7u 0 {9.7u+tedge} {vddl})
vcp cp_src 0 pwl(0 {vddl} 2.0u {vddl} {2.0u+tedge} 0)
vcn cn_src 0 {vddl}
vboost boost_src 0 pwl(0 {vddl} 1u {vddl} {1u+tedge} 0)
raz az_src az 100
rfb fb_src fb 100
rcp cp_src cp 100
rcn cn_src cn 100
rboost boost_src boost 100

* DAC at mid code with its window shut, so the trim charge stays out of the step
rc5 c5 vddl 100
rc4 c4 0 100
rc3 c3 0 100
rc2 c2 0 100
rc1 c1 0 100
rc0 c0 0 100
rwin win 0 100

* the core, its feedback return joined to the OTA output as in the column
xcore col_n col_p vcm vref vout vout nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl 0 cds_core

* estimated wire loads: column lines and output route
ccoln col_n 0 500f
ccolp col_p 0 500f
cvout_wire vout 0 50f

* next ADC
xcload vout 0 cap_cmim w=25.8u l=25.8u

.control
save v(vout) v(col_n)
tran 2n 15u 0 10n

* levels just before each step, 1.5 us after it and settled 5 us after it
meas tran vout_pre_up find v(vout) at=2.39u
meas tran col_pre_up find v(col_n) at=2.39u
meas tran vout_up find v(vout) at=3.9u
meas tran col_up find v(col_n) at=3.9u
meas tran vout_final_up find v(vout) at=7.4u
meas tran col_final_up find v(col_n) at=7.4u
meas tran vout_pre_down find v(vout) at=9.89u
meas tran col_pre_down find v(col_n) at=9.89u
meas tran vout_down find v(vout) at=11.4u
meas tran col_down find v(col_n) at=11.4u
meas tran vout_final_down find v(vout) at=14.9u
meas tran col_final_down find v(col_n) at=14.9u

* settled gains, then the gain of the ideal level held to its band
let gain_final_up = -(vout_final_up - vout_pre_up) / (col_final_up - col_pre_up)
let gain_final_down = -(vout_final_down - vout_pre_down) / (col_final_down - col_pre_down)
let gain_ideal_up = min(max(gain_final_up, 0.99), 1.01)
let gain_ideal_down = min(max(gain_final_down, 0.99), 1.01)

* errors 1.5 us after each step
let step_up = col_up - col_pre_up
let step_down = col_down - col_pre_down
let ideal_up = vout_pre_up - gain_ideal_up * step_up
let ideal_down = vout_pre_down - gain_ideal_down * step_down
let error_up_mv = 1000 * abs(vout_up - ideal_up)
let error_down_mv = 1000 * abs(vout_down - ideal_down)
let error_mv = max(error_up_mv, error_down_mv)
let gain_up = -(vout_up - vout_pre_up) / step_up
let gain_down = -(vout_down - vout_pre_down) / step_down
let static_error_pct = 100 * max(abs(gain_final_up - 1), abs(gain_final_down - 1))

echo "error_mv = $&error_mv"
echo "error_up_mv = $&error_up_mv"
echo "error_down_mv = $&error_down_mv"
echo "transfer_gain_up = $&gain_up"
echo "transfer_gain_down = $&gain_down"
echo "settled_gain_up = $&gain_final_up"
echo "settled_gain_down = $&gain_final_down"
echo "static_gain_error_pct = $&static_error_pct"
echo "vout_high_v = $&vout_up"
echo "vout_low_v = $&vout_down"
.endc
.end
