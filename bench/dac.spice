trim_dac bench: all 64 codes through the core's window into the summing node, DNL, zero step and history
* The core (level shifters, trim DAC, CDS amplifier with its 1 pF load) takes the codes 0 to 63
* in order, one slot of 24 clocks each. A slot sets its code one clock before window A and
* repeats the same code's window B 14 clocks after A, as the logic leads a code in calibration.
* Each window's step is read 9 clocks after the window opens, and the next code edge follows B's
* read. Five clocks after a window vout still carried up to 0.1 mV of the OTA's settling tail;
* after nine it moves by a few uV until the next window (settle_uv). Cf integrates over 8 codes
* (at most about 0.3 V of output), and each group of 8 starts with a reset slot that returns the
* amplifier to unity gain, 2.2 us ahead of the group's first window.
* The run starts powered down: pd falls at 0.2 us with the reference current and the start-up
* boost drives the gate lines for 2 us. The first window opens 21.3 us after pd falls. On the
* drawn core the cascode sources carry 13 to 110 fF of wiring, which bit 0's 1.4 nA settles
* with a time constant near 3 us after power-up, and the codes here start from bit 0, where
* calibration reaches bit 0 last, 14 us after its first window. The column lines are static.
*   clock  0    code edge (reset slot: az rises, fb falls)
*          1    window A, read 9 clocks later
*          2    (reset slot: az falls)
*          3    (reset slot: fb rises)
*         15    window B, read 9 clocks later, just before the next slot's code edge

.param tc = 100n
.param te = 2n
.param ts = {24*tc}
.param tg = {9*ts}
.param t0 = 19u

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
vaz az_src 0 pulse({vddl} 0 {t0+2*tc} {te} {te} {tg-2*tc-te} {tg})
vfb fb_src 0 pulse(0 {vddl} {t0+3*tc} {te} {te} {tg-3*tc-te} {tg})
raz az_src az 100
rfb fb_src fb 100
rcn cn_src cn 100
rcp cp_src cp 100
rboost boost_src boost 100

* Windows A and B of every slot, less those of the reset slot, in series on one line. The
* pairs cancel exactly, since their edges coincide.
vwina win_a 0 pulse(0 {vddl} {t0+1*tc} {te} {te} {tc-te} {ts})
vwinb win_b win_a pulse(0 {vddl} {t0+15*tc} {te} {te} {tc-te} {ts})
vwinra win_ra win_b pulse(0 {-vddl} {t0+1*tc} {te} {te} {tc-te} {tg})
vwinrb win_src win_ra pulse(0 {-vddl} {t0+15*tc} {te} {te} {tc-te} {tg})
rwin win_src win 100

* Code counter, stepping at each code slot's start and holding through the reset slot. Bits 0
* and 1 repeat once a group from the middle of its first code slot, bits 2 to 5 are square waves.
vc0 c0_src 0 pwl(0 0 {12*tc} 0 {12*tc+te} {vddl} {36*tc} {vddl} {36*tc+te} 0
+ {60*tc} 0 {60*tc+te} {vddl} {84*tc} {vddl} {84*tc+te} 0
+ {108*tc} 0 {108*tc+te} {vddl} {132*tc} {vddl} {132*tc+te} 0
+ {156*tc} 0 {156*tc+te} {vddl} {204*tc} {vddl} {204*tc+te} 0 {216*tc} 0) r=0 td={t0+ts+12*tc}
vc1 c1_src 0 pwl(0 0 {36*tc} 0 {36*tc+te} {vddl} {84*tc} {vddl} {84*tc+te} 0
+ {132*tc} 0 {132*tc+te} {vddl} {204*tc} {vddl} {204*tc+te} 0 {216*tc} 0) r=0 td={t0+ts+12*tc}
vc2 c2_src 0 pulse(0 {vddl} {t0+5*ts} {te} {te} {5*ts-te} {tg})
vc3 c3_src 0 pulse(0 {vddl} {t0+tg+ts} {te} {te} {tg-te} {2*tg})
vc4 c4_src 0 pulse(0 {vddl} {t0+2*tg+ts} {te} {te} {2*tg-te} {4*tg})
vc5 c5_src 0 pulse(0 {vddl} {t0+4*tg+ts} {te} {te} {4*tg-te} {8*tg})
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
* sources, they drive nothing. The slot and window sources also cover az and fb in the reset
* slot, but for fb's rise.
vbreak_slot break_slot 0 pulse(0 1 {t0-0.25n} 0.5n 0.5n 0.5n {ts})
vbreak_a1 break_a1 0 pulse(0 1 {t0+1*tc-0.25n} 0.5n 0.5n 0.5n {ts})
vbreak_a2 break_a2 0 pulse(0 1 {t0+2*tc-0.25n} 0.5n 0.5n 0.5n {ts})
vbreak_b1 break_b1 0 pulse(0 1 {t0+15*tc-0.25n} 0.5n 0.5n 0.5n {ts})
vbreak_b2 break_b2 0 pulse(0 1 {t0+16*tc-0.25n} 0.5n 0.5n 0.5n {ts})
vbreak_fb break_fb 0 pulse(0 1 {t0+3*tc-0.25n} 0.5n 0.5n 0.5n {tg})
rbreak_slot break_slot 0 1meg
rbreak_a1 break_a1 0 1meg
rbreak_a2 break_a2 0 1meg
rbreak_b1 break_b1 0 1meg
rbreak_b2 break_b2 0 1meg
rbreak_fb break_fb 0 1meg

* the core, its feedback return joined to the OTA output as in the column
xcore col_n col_p vcm vref vout vout nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl 0 cds_core

* output route and the next ADC
cvout_wire vout 0 50f
xcload vout 0 cap_cmim w=25.8u l=25.8u

* Trapezoidal integration at reltol 2e-4 takes half of gear's Newton iterations at 1e-4. Against
* gear at reltol 1e-5 and trtol 2, no code's history or DNL term moved by more than 0.01 LSB at
* tt or slow_hot. At 3e-4 the code-32 step moved by 0.045 mV at tt, at 1e-3 every step by 0.07 mV.
.options klu method=trap reltol=2e-4
.control
save v(vout)
tran 100n 191.8u
let tc = 100n
let ts = 24*tc
let tg = 9*ts
let t0 = 19u

* steps of each code's two windows, each read from 5 ns before its window to 9 clocks on
let step_a = vector(64)
let step_b = vector(64)
let settle = vector(64)
let k = 0
while k < 64
  let slot = t0 + floor(k/8)*tg + (k - 8*floor(k/8) + 1)*ts
  let ta = slot + 1*tc - 5n
  let ta_end = ta + 9*tc
  let tb_ = slot + 15*tc - 5n
  let tb_end = tb_ + 9*tc
  meas tran va0 find v(vout) at=$&ta
  meas tran va1 find v(vout) at=$&ta_end
  meas tran vb0 find v(vout) at=$&tb_
  meas tran vb1 find v(vout) at=$&tb_end
  let step_a[k] = va1 - va0
  let step_b[k] = vb1 - vb0
  let settle[k] = vb0 - va1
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
* vout's largest move between window A's read and window B, 5 clocks on
let settle_uv = vecmax(abs(settle)) * 1e6
echo lsb_mv = $&lsb_mv
echo full_scale_mv = $&full_scale_mv
echo dnl_lsb = $&dnl_lsb
echo dnl_min_lsb = $&dnl_min_lsb
echo zero_lsb = $&zero_lsb
echo zero_mv = $&zero_mv
echo history_lsb = $&history_lsb
echo settle_uv = $&settle_uv
.endc
.end
