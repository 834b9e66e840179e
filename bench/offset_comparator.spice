alncolumntrim comparator threshold of one mismatch seed, for the offset model
* measure/offset_model.tcl places the corner's header and the cells after this title line and
* runs it beside bench/offset_seed.spice. The comparator's devices share nothing with the
* core's, so its draw of the seed comes from a deck of its own, which costs a fifth of the
* core's decisions would in one deck.

.param tc = 100n
.param te = 2n

* Ideal supplies and vcm: behind 1 ohm and 100 pF, this deck stopped with timestep too small
* at node vdd at a strobe (slow_hot, seed 8), as the comparator bench did, and behind 100 ohm
* and 10 pF at node vcm (tt, seed 153).
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* references
vvcm vcm 0 1.0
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

* 8 decisions in a calibration cycle's timing, every 26 clocks from 2: release, select a
* clock later, latch 7 clocks after that, clamp, park
vcaz caz_src 0 pwl(0 {vddl} {2*tc} {vddl} {2*tc+te} 0 {11*tc} 0 {11*tc+te} {vddl} {28*tc} {vddl}
+ {28*tc+te} 0 {37*tc} 0 {37*tc+te} {vddl} {54*tc} {vddl} {54*tc+te} 0 {63*tc} 0
+ {63*tc+te} {vddl} {80*tc} {vddl} {80*tc+te} 0 {89*tc} 0 {89*tc+te} {vddl} {106*tc} {vddl}
+ {106*tc+te} 0 {115*tc} 0 {115*tc+te} {vddl} {132*tc} {vddl} {132*tc+te} 0 {141*tc} 0
+ {141*tc+te} {vddl} {158*tc} {vddl} {158*tc+te} 0 {167*tc} 0 {167*tc+te} {vddl} {184*tc} {vddl}
+ {184*tc+te} 0 {193*tc} 0 {193*tc+te} {vddl})
vcsel csel_src 0 pwl(0 0 {3*tc} 0 {3*tc+te} {vddl} {12*tc} {vddl} {12*tc+te} 0 {29*tc} 0
+ {29*tc+te} {vddl} {38*tc} {vddl} {38*tc+te} 0 {55*tc} 0 {55*tc+te} {vddl} {64*tc} {vddl}
+ {64*tc+te} 0 {81*tc} 0 {81*tc+te} {vddl} {90*tc} {vddl} {90*tc+te} 0 {107*tc} 0
+ {107*tc+te} {vddl} {116*tc} {vddl} {116*tc+te} 0 {133*tc} 0 {133*tc+te} {vddl} {142*tc} {vddl}
+ {142*tc+te} 0 {159*tc} 0 {159*tc+te} {vddl} {168*tc} {vddl} {168*tc+te} 0 {185*tc} 0
+ {185*tc+te} {vddl} {194*tc} {vddl} {194*tc+te} 0)
vclatch clatch_src 0 pwl(0 0 {10*tc} 0 {10*tc+te} {vddl} {12*tc} {vddl} {12*tc+te} 0 {36*tc} 0
+ {36*tc+te} {vddl} {38*tc} {vddl} {38*tc+te} 0 {62*tc} 0 {62*tc+te} {vddl} {64*tc} {vddl}
+ {64*tc+te} 0 {88*tc} 0 {88*tc+te} {vddl} {90*tc} {vddl} {90*tc+te} 0 {114*tc} 0
+ {114*tc+te} {vddl} {116*tc} {vddl} {116*tc+te} 0 {140*tc} 0 {140*tc+te} {vddl} {142*tc} {vddl}
+ {142*tc+te} 0 {166*tc} 0 {166*tc+te} {vddl} {168*tc} {vddl} {168*tc+te} 0 {192*tc} 0
+ {192*tc+te} {vddl} {194*tc} {vddl} {194*tc+te} 0)
rcaz caz_src caz 100
rcsel csel_src csel 100
rclatch clatch_src clatch 100

* input: vcmp plus the search offset, through 1 k into the 1 pF output load
vsearch inp_src vcmp_src dc 0
rinp inp_src inp 1k
cinp inp 0 1p

* the comparator against vcmp, and the logic input it drives
xcmp inp vcmp cmp caz csel clatch nb pb vcm vdd vddl 0 comparator
xcmp_load cmp_load cmp vddl 0 sg13g2_inv_1

.options klu
.control
save v(clatch) v(cmp) v(inp) v(vcmp) v(vddl)

* binary search of the threshold over 8 decisions, +-2 mV down to 16 uV: each pause comes
* half a clock after a decision's park, and the next offset holds from there on
let offset = 0
let step = 1m
let decision = 1
compose pauses values 1.25u 3.85u 6.45u 9.05u 11.65u 14.25u 16.85u
let pause = pauses[0]
stop when time > $&pause
tran 100n 21.0u
let decisions = length(pauses) + 1
while decision < decisions
  let verdict = v(cmp)[length(v(cmp)) - 1]
  if verdict > v(vddl)[length(v(vddl)) - 1] / 2
    let offset = offset - step
  else
    let offset = offset + step
  end
  let step = step / 2
  alter vsearch dc = $&offset
  delete all
  if decision < decisions - 1
    let pause = pauses[decision]
    stop when time > $&pause
  end
  let decision = decision + 1
  resume
end

wrdata comparator.dat v(clatch) v(cmp) v(inp) v(vcmp) v(vddl)
.endc
.end
