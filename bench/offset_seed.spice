alncolumntrim offset parameters of one mismatch seed: extracted core, its DAC and the comparator
* measure/offset_model.tcl runs this deck once per seed, with the corner's header and the cells
* placed after this title line, and takes the model's offset parameters from offset.dat.
*
* The run starts from the operating point of the sampling phase (amplifier in unity gain,
* both sampling capacitors on their column lines, comparator auto-zeroed, code 32), so no
* supply ramp is simulated. One clock is 100 ns, every edge falls on a clock, and each phase
* keeps the logic's timing of a calibration cycle or a row read.
*   n-well transfer   cp opens at clock 1, az at 2, fb closes at 3; the code-32 window at 9
*                     and the ADC strobe sample_n with the comparator's latch at 19
*   bit weights       Cf stays closed through six more cycles of 26 clocks, one-clock windows
*                     at 35, 61, ... 165 with code 0 and then each of bits 0 to 4 alone. Each
*                     code is set 14 clocks ahead of its window, as the logic sets it, because
*                     a code edge kicks the DAC's gate lines and they recover over about a
*                     microsecond.
*   p+ transfer       code 32 again at 170; unity gain at 178 with Cf's plate at vref, cn
*                     opens at 180, az at 181, fb closes at 182, cp closes at 183; the code-32
*                     window at 188 and the strobe sample_p at 198, as in a row read
*   comparator        seven decisions in the logic's sequence, released 2 clocks after each
*                     window of the n-well transfer, input selected a clock later, latched at
*                     19, 45, ... 175, clamped again a clock after the latch and parked a
*                     clock after that. Its input sits at vcmp plus an offset that a binary
*                     search in the control block moves while the input is parked.
* The column lines are static, as with every pixel held in reset. The comparator's input is
* a source of its own through 1 k and 1 pF, so that its decisions can run beside the
* transfers with the output far from vcmp.

.param tc = 100n
.param te = 2n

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
vvcmp vcmp_src 0 1.4
rvcmp vcmp_src vcmp 100
cvcmp vcmp 0 2p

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

* switch phases at 1.2 V, 2 ns edges through 100 ohm
vaz az_src 0 pwl(0 {vddl} {2*tc} {vddl} {2*tc+te} 0 {178*tc} 0 {178*tc+te} {vddl}
+ {181*tc} {vddl} {181*tc+te} 0)
vfb fb_src 0 pwl(0 0 {3*tc} 0 {3*tc+te} {vddl} {178*tc} {vddl} {178*tc+te} 0
+ {182*tc} 0 {182*tc+te} {vddl})
vcn cn_src 0 pwl(0 {vddl} {180*tc} {vddl} {180*tc+te} 0)
vcp cp_src 0 pwl(0 {vddl} {1*tc} {vddl} {1*tc+te} 0 {183*tc} 0 {183*tc+te} {vddl})
vwin win_src 0 pwl(0 0 {9*tc} 0 {9*tc+te} {vddl} {10*tc} {vddl} {10*tc+te} 0
+ {35*tc} 0 {35*tc+te} {vddl} {36*tc} {vddl} {36*tc+te} 0 {61*tc} 0 {61*tc+te} {vddl}
+ {62*tc} {vddl} {62*tc+te} 0 {87*tc} 0 {87*tc+te} {vddl} {88*tc} {vddl} {88*tc+te} 0
+ {113*tc} 0 {113*tc+te} {vddl} {114*tc} {vddl} {114*tc+te} 0 {139*tc} 0 {139*tc+te} {vddl}
+ {140*tc} {vddl} {140*tc+te} 0 {165*tc} 0 {165*tc+te} {vddl} {166*tc} {vddl} {166*tc+te} 0
+ {188*tc} 0 {188*tc+te} {vddl} {189*tc} {vddl} {189*tc+te} 0)
rboost boost 0 100
raz az_src az 100
rfb fb_src fb 100
rcn cn_src cn 100
rcp cp_src cp 100
rwin win_src win 100

* trim code: 32, then 0 and each of bits 0 to 4 alone for the weight windows, then 32 again
vc5 c5_src 0 pwl(0 {vddl} {21*tc} {vddl} {21*tc+te} 0 {170*tc} 0 {170*tc+te} {vddl})
vc0 c0_src 0 pwl(0 0 {47*tc} 0 {47*tc+te} {vddl} {73*tc} {vddl} {73*tc+te} 0)
vc1 c1_src 0 pwl(0 0 {73*tc} 0 {73*tc+te} {vddl} {99*tc} {vddl} {99*tc+te} 0)
vc2 c2_src 0 pwl(0 0 {99*tc} 0 {99*tc+te} {vddl} {125*tc} {vddl} {125*tc+te} 0)
vc3 c3_src 0 pwl(0 0 {125*tc} 0 {125*tc+te} {vddl} {151*tc} {vddl} {151*tc+te} 0)
vc4 c4_src 0 pwl(0 0 {151*tc} 0 {151*tc+te} {vddl} {170*tc} {vddl} {170*tc+te} 0)
rc5 c5_src c5 100
rc4 c4_src c4 100
rc3 c3_src c3 100
rc2 c2_src c2 100
rc1 c1_src c1 100
rc0 c0_src c0 100

* ADC strobes, markers for the measurement that drive only a logic-input load
vsample_n sample_n_src 0 pwl(0 0 {19*tc} 0 {19*tc+te} {vddl} {20*tc} {vddl} {20*tc+te} 0)
vsample_p sample_p_src 0 pwl(0 0 {198*tc} 0 {198*tc+te} {vddl})
rsample_n sample_n_src sample_n 100
rsample_p sample_p_src sample_p 100
csample_n sample_n 0 5f
csample_p sample_p 0 5f

* comparator sequence: released at 11, 37, 63, 89, 115, 141 and 167
vcaz caz_src 0 pwl(0 {vddl} {11*tc} {vddl} {11*tc+te} 0 {20*tc} 0 {20*tc+te} {vddl}
+ {37*tc} {vddl} {37*tc+te} 0 {46*tc} 0 {46*tc+te} {vddl} {63*tc} {vddl} {63*tc+te} 0
+ {72*tc} 0 {72*tc+te} {vddl} {89*tc} {vddl} {89*tc+te} 0 {98*tc} 0 {98*tc+te} {vddl}
+ {115*tc} {vddl} {115*tc+te} 0 {124*tc} 0 {124*tc+te} {vddl} {141*tc} {vddl} {141*tc+te} 0
+ {150*tc} 0 {150*tc+te} {vddl} {167*tc} {vddl} {167*tc+te} 0 {176*tc} 0 {176*tc+te} {vddl})
vcsel csel_src 0 pwl(0 0 {12*tc} 0 {12*tc+te} {vddl} {21*tc} {vddl} {21*tc+te} 0
+ {38*tc} 0 {38*tc+te} {vddl} {47*tc} {vddl} {47*tc+te} 0 {64*tc} 0 {64*tc+te} {vddl}
+ {73*tc} {vddl} {73*tc+te} 0 {90*tc} 0 {90*tc+te} {vddl} {99*tc} {vddl} {99*tc+te} 0
+ {116*tc} 0 {116*tc+te} {vddl} {125*tc} {vddl} {125*tc+te} 0 {142*tc} 0 {142*tc+te} {vddl}
+ {151*tc} {vddl} {151*tc+te} 0 {168*tc} 0 {168*tc+te} {vddl} {177*tc} {vddl} {177*tc+te} 0)
vclatch clatch_src 0 pwl(0 0 {19*tc} 0 {19*tc+te} {vddl} {21*tc} {vddl} {21*tc+te} 0
+ {45*tc} 0 {45*tc+te} {vddl} {47*tc} {vddl} {47*tc+te} 0 {71*tc} 0 {71*tc+te} {vddl}
+ {73*tc} {vddl} {73*tc+te} 0 {97*tc} 0 {97*tc+te} {vddl} {99*tc} {vddl} {99*tc+te} 0
+ {123*tc} 0 {123*tc+te} {vddl} {125*tc} {vddl} {125*tc+te} 0 {149*tc} 0 {149*tc+te} {vddl}
+ {151*tc} {vddl} {151*tc+te} 0 {175*tc} 0 {175*tc+te} {vddl} {177*tc} {vddl} {177*tc+te} 0)
rcaz caz_src caz 100
rcsel csel_src csel 100
rclatch clatch_src clatch 100

* comparator input: vcmp plus the search offset, through 1 k into 1 pF
vsearch inp_src vcmp_src dc 0
rinp inp_src inp 1k
cinp inp 0 1p

* the core, its feedback return joined to the OTA output as in the column
xcore col_n col_p vcm vref vout vout nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl 0 cds_core

* the comparator against vcmp, and the logic input it drives
xcmp inp vcmp cmp caz csel clatch nb pb vcm vdd vddl 0 comparator
xcmp_load cmp_load cmp vddl 0 sg13g2_inv_1

* estimated wire loads: column lines and output route
ccoln col_n 0 500f
ccolp col_p 0 500f
cvout_wire vout 0 50f

* next ADC
xcload vout 0 cap_cmim w=25.8u l=25.8u

* The project's relative tolerance of 1e-4 stays: at 1e-3 the comparator's decisions moved
* its threshold by more than 0.5 mV, and a run at 1e-5 gave the same decisions as at 1e-4.
.options klu
.control
save v(vout) v(vref) v(win) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(sample_n) v(sample_p)
+ v(clatch) v(cmp) v(inp) v(vcmp) v(vddl)

* binary search of the comparator threshold over seven decisions, +-7.9 mV in steps of
* 0.125 mV: each pause comes half a clock after a decision, with the input parked, and the
* next offset holds from there on
let offset = 0
let step = 4m
let decision = 1
compose pauses values 2.15u 4.75u 7.35u 9.95u 12.55u 15.15u
let pause = pauses[0]
stop when time > $&pause
tran 100n 19.85u
while decision < 7
  let verdict = v(cmp)[length(v(cmp)) - 1]
  if verdict > v(vddl)[length(v(vddl)) - 1] / 2
    let offset = offset - step
  else
    let offset = offset + step
  end
  let step = step / 2
  alter vsearch dc = $&offset
  delete all
  if decision < 6
    let pause = pauses[decision]
    stop when time > $&pause
  end
  let decision = decision + 1
  resume
end

wrdata offset.dat v(vout) v(vref) v(win) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(sample_n) v(sample_p)
+ v(clatch) v(cmp) v(inp) v(vcmp) v(vddl)
.endc
.end
