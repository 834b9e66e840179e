trim_dac bench: all 64 codes through the core's window into the summing node, DNL, zero step and history
* The core (level shifters, trim DAC, CDS amplifier with its 1 pF load) takes the codes 0 to 63
* in order, one block of 32 clocks each. A block sets its code one clock before window A and
* repeats the same code's window B 14 clocks after A, as the logic leads a code in calibration.
* Cf integrates over 8 blocks at a time (at most about 0.3 V of output), and the amplifier
* returns to unity gain at the start of each group, a microsecond ahead of its first window.
* The run starts powered down: pd falls at 0.2 us with the reference current and the start-up
* boost drives the gate lines for 2 us. The first block starts 20 us after pd falls. On the
* drawn core the cascode sources carry 13 to 110 fF of wiring, which bit 0's 1.4 nA settles
* with a time constant near 3 us after power-up, and the codes here start from bit 0, where
* calibration reaches bit 0 last, 14 us after its first window. The column lines are static.
*   clock  0    az rises, fb falls (first block of a group only)
*          2    az falls
*          3    fb rises
*         12    code edge
*         13    window A, read 5 clocks later
*         27    window B, read 5 clocks later

.param tc = 100n
.param te = 2n
.param tb = {32*tc}
.param t0 = 20.2u

* supplies through their source resistance, decoupled, up from 0 V in 20 ns
vvdd vdd_src 0 pwl(0 0 20n {vdd})
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvddl vddl_src 0 pwl(0 0 20n {vddl})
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
iiref vdd iref_src pwl(0 0 0.2u 0 0.22u 2u)
riref iref_src iref 1k
xbias iref nb pb pd pdb vdd 0 column_bias

* power-down lines, released at 0.2 us
vpd pd_src 0 pwl(0 0 20n {vdd} 0.2u {vdd} {0.2u+te} 0)
rpd pd_src pd 1k
vpdb pdb_src 0 pwl(0 0 0.2u 0 {0.2u+te} {vdd})
rpdb pdb_src pdb 1k

* column lines at the pixels' reset levels through a follower's output resistance
vcoln coln_src 0 1.6
rcoln coln_src col_n 20k
vcolp colp_src 0 1.5
rcolp colp_src col_p 20k
ccoln col_n 0 500f
ccolp col_p 0 500f

* switch phases at 1.2 V, 2 ns edges through 100 ohm; Cs_n stays on, Cs_p off
vcn cn_src 0 {vddl}
vcp cp_src 0 0
vboost boost_src 0 pwl(0 0 0.2u 0 {0.2u+te} {vddl} 2.2u {vddl} {2.2u+te} 0)
vaz az_src 0 pulse({vddl} 0 {t0+2*tc} {te} {te} {8*tb-2*tc-te} {8*tb})
vfb fb_src 0 pulse(0 {vddl} {t0+3*tc} {te} {te} {8*tb-3*tc-te} {8*tb})
* windows A and B in series, so the line carries either pulse
vwina win_a 0 pulse(0 {vddl} {t0+13*tc} {te} {te} {tc-te} {tb})
vwinb win_src win_a pulse(0 {vddl} {t0+27*tc} {te} {te} {tc-te} {tb})
raz az_src az 100
rfb fb_src fb 100
rcn cn_src cn 100
rcp cp_src cp 100
rboost boost_src boost 100
rwin win_src win 100

* code counter: bit k is a square wave of period 2^(k+1) blocks, edges at clock 12
vc0 c0_src 0 pulse(0 {vddl} {t0+12*tc+tb} {te} {te} {tb-te} {2*tb})
vc1 c1_src 0 pulse(0 {vddl} {t0+12*tc+2*tb} {te} {te} {2*tb-te} {4*tb})
vc2 c2_src 0 pulse(0 {vddl} {t0+12*tc+4*tb} {te} {te} {4*tb-te} {8*tb})
vc3 c3_src 0 pulse(0 {vddl} {t0+12*tc+8*tb} {te} {te} {8*tb-te} {16*tb})
vc4 c4_src 0 pulse(0 {vddl} {t0+12*tc+16*tb} {te} {te} {16*tb-te} {32*tb})
vc5 c5_src 0 pulse(0 {vddl} {t0+12*tc+32*tb} {te} {te} {32*tb-te} {64*tb})
rc0 c0_src c0 100
rc1 c1_src c1 100
rc2 c2_src c2 100
rc3 c3_src c3 100
rc4 c4_src c4 100
rc5 c5_src c5 100

* breakpoints over every edge
* PSP103 has no Newton limiting, so a long step across an edge can let Newton diverge and the
* run stop with timestep too small, as it did here at window edges at tt and slow_cold. Each
* starts 0.25 ns ahead of its edge; started exactly at the edges they did not help. Isolated
* sources, they drive nothing.
vbreak_code break_code 0 pulse(0 1 {t0+12*tc-0.25n} 0.5n 0.5n 0.5n {tb})
vbreak_a1 break_a1 0 pulse(0 1 {t0+13*tc-0.25n} 0.5n 0.5n 0.5n {tb})
vbreak_a2 break_a2 0 pulse(0 1 {t0+14*tc-0.25n} 0.5n 0.5n 0.5n {tb})
vbreak_b1 break_b1 0 pulse(0 1 {t0+27*tc-0.25n} 0.5n 0.5n 0.5n {tb})
vbreak_b2 break_b2 0 pulse(0 1 {t0+28*tc-0.25n} 0.5n 0.5n 0.5n {tb})
vbreak_az break_az 0 pulse(0 1 {t0+2*tc-0.25n} 0.5n 0.5n 0.5n {8*tb})
vbreak_fb break_fb 0 pulse(0 1 {t0+3*tc-0.25n} 0.5n 0.5n 0.5n {8*tb})
vbreak_ar break_ar 0 pulse(0 1 {t0+8*tb-0.25n} 0.5n 0.5n 0.5n {8*tb})
rbreak_code break_code 0 1meg
rbreak_a1 break_a1 0 1meg
rbreak_a2 break_a2 0 1meg
rbreak_b1 break_b1 0 1meg
rbreak_b2 break_b2 0 1meg
rbreak_az break_az 0 1meg
rbreak_fb break_fb 0 1meg
rbreak_ar break_ar 0 1meg

* the core, its feedback return joined to the OTA output as in the column
xcore col_n col_p vcm vref vout vout nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl 0 cds_core

* output route and the next ADC
cvout_wire vout 0 50f
xcload vout 0 cap_cmim w=25.8u l=25.8u

.options klu
.control
save v(vout)
tran 100n 225u
let tc = 100n
let t0 = 20.2u
let tb = 32*tc

* steps of each code's two windows, each read from 5 ns before its window to 5 clocks on
let step_a = vector(64)
let step_b = vector(64)
let k = 0
while k < 64
  let ta = t0 + k*tb + 13*tc - 5n
  let tb_ = t0 + k*tb + 27*tc - 5n
  let ta_end = ta + 5*tc
  let tb_end = tb_ + 5*tc
  meas tran va0 find v(vout) at=$&ta
  meas tran va1 find v(vout) at=$&ta_end
  meas tran vb0 find v(vout) at=$&tb_
  meas tran vb1 find v(vout) at=$&tb_end
  let step_a[k] = va1 - va0
  let step_b[k] = vb1 - vb0
  let a_mv = step_a[k] * 1e3
  let b_mv = step_b[k] * 1e3
  echo code $&k step_a_mv $&a_mv step_b_mv $&b_mv
  let k = k + 1
end

* transfer curve from the settled windows; the output falls as the code rises
let lsb = (step_b[0] - step_b[63]) / 63
let dnl = vector(63)
let k = 0
while k < 63
  let dnl[k] = (step_b[k] - step_b[k+1]) / lsb - 1
  let k = k + 1
end
let history = abs(step_a - step_b) / lsb
let lsb_mv = lsb * 1e3
let dnl_lsb = vecmax(abs(dnl))
let dnl_min_lsb = vecmin(dnl)
let zero_lsb = step_b[32] / lsb
let zero_mv = step_b[32] * 1e3
let history_lsb = vecmax(history)
let full_scale_mv = (step_b[0] - step_b[63]) * 1e3
echo lsb_mv = $&lsb_mv
echo full_scale_mv = $&full_scale_mv
echo dnl_lsb = $&dnl_lsb
echo dnl_min_lsb = $&dnl_min_lsb
echo zero_lsb = $&zero_lsb
echo zero_mv = $&zero_mv
echo history_lsb = $&history_lsb
.endc
.end
