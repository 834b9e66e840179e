alncolumntrim comparator: threshold by binary search in the logic's decision sequence, preamp gain, decision time, latch-input peak

.param tc = 100n
.param period = 2.6u
.param t0 = 1.7u

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* bias from the 2 uA reference, as in the column
Iiref vdd iref_src 2u
Riref iref_src iref 1k
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias iref nb pb pd pdb vdd 0 column_bias

* references
Vvcm vcm_src 0 1.0
Rvcm vcm_src vcm 100
Cvcm vcm 0 10p
Vvcmp vcmp_src 0 1.4
Rvcmp vcmp_src vcmp 100
Cvcmp vcmp 0 2p

* input: vcmp plus the search offset, then a read swing while parked, through 1 k into the
* 1 pF output load
Vsearch search vcmp_src dc 0 ac 1
Vswing inp_src search pwl(0 0 {t0+13*period+1.2u} 0 {t0+13*period+1.3u} 1
+ {t0+13*period+1.6u} 1 {t0+13*period+1.8u} -1 {t0+13*period+2.1u} -1 {t0+13*period+2.2u} 0)
Rinp inp_src inp 1k
Cinp inp 0 1p

* one calibration decision every 26 clocks, at vddl through 1 k with 1 ns edges: the plates are
* released at t0, the input is selected a clock later and latched at 8 clocks; the plates are
* clamped again at 9 clocks, and the input parks and the latch resets at 10
Vcaz caz_src 0 pulse({vddl} 0 {t0} 1n 1n {9*tc-1n} {period})
Vcsel csel_src 0 pulse(0 {vddl} {t0+tc} 1n 1n {9*tc-1n} {period})
Vclatch clatch_src 0 pulse(0 {vddl} {t0+8*tc} 1n 1n {2*tc-1n} {period})
Rcaz caz_src caz 1k
Rcsel csel_src csel 1k
Rclatch clatch_src clatch 1k

Xcmp inp vcmp cmp caz csel clatch nb pb vcm vdd vddl 0 comparator
* next stage
Xload cmp_load cmp vddl 0 sg13g2_inv_1

* DC paths for the noise analysis's operating point, where the plates and the second stage's
* inputs float. They pass 10 pA at a 1 V swing, so the transient does not see them.
Rhold_midp xcmp.midp vcm 1e11
Rhold_midm xcmp.midm vcm 1e11
Rhold_lp xcmp.lp xcmp.vlatch 1e11
Rhold_lm xcmp.lm xcmp.vlatch 1e11

.control
save v(cmp) v(inp) v(vcmp) v(clatch) v(vddl) v(xcmp.lp) v(xcmp.lm) v(xcmp.outp) v(xcmp.outm)
let t0 = 1.7u
let period = 2.6u
let tstop = t0 + 14 * period

* decisions: an overdrive of each sign, ten of the search over +-8 mV, which ends within
* 8 uV of the threshold, then half an LSB either side of it for the gain and the decision
* time. Each pause comes 100 ns after the input has parked, and the next input holds from
* there on. measure/comparator.tcl takes the figures from the record.
let offset = 0
let step = 4m
let k = 0
alter vsearch dc = 40m
let pause = t0 + 1.1u
stop when time > $&pause
tran 10n $&tstop 0 20n
while k < 14
  let verdict = v(cmp)[length(v(cmp)) - 1] gt (v(vddl)[length(v(vddl)) - 1] / 2)
  if k >= 2 and k <= 11
    if verdict
      let offset = offset - step
    else
      let offset = offset + step
    end
    let step = step / 2
  end
  let next = offset
  if k = 0
    let next = -40m
  end
  if k = 11
    let next = offset + 0.4m
  end
  if k = 12
    let next = offset - 0.4m
  end
  alter vsearch dc = $&next
  delete all
  let k = k + 1
  if k < 14
    let pause = t0 + k * period + 1.1u
    stop when time > $&pause
  end
  resume
end
wrdata comparator.dat v(cmp) v(inp) v(vcmp) v(clatch) v(vddl) v(xcmp.lp) v(xcmp.lm) v(xcmp.outp) v(xcmp.outm)
let threshold = offset + 0.4m

* Decision noise, an estimate from .noise, since ngspice's devices are silent in transient.
* The operating point holds the input at the threshold with the plates released and the input
* selected, then with the plates clamped. measure/comparator.tcl refers the noise to the input.
let supply_low = v(vddl)[0]
set supply_low = "$&supply_low"
set threshold = "$&threshold"
alter vsearch dc = $threshold
alter vcaz dc = 0
alter vcsel dc = $supply_low
alter vclatch dc = 0
ac lin 1 200k 200k
let gain_plates = mag(v(xcmp.lp) - v(xcmp.lm))
let gain_mid = mag(v(xcmp.midp) - v(xcmp.midm))
set gain_plates = "$&gain_plates"
set gain_mid = "$&gain_mid"
* from 100 kHz, below which the auto-zero before every decision takes the noise out
noise v(xcmp.lp, xcmp.lm) vsearch dec 20 100k 10g
set preamp_noise = "$&onoise_total"
alter vcaz dc = $supply_low
noise v(xcmp.midp, xcmp.midm) vsearch dec 20 100k 10g
set mid_noise = "$&onoise_total"
noise v(xcmp.lp, xcmp.lm) vsearch dec 20 100k 10g
set plate_noise = "$&onoise_total"
echo gain_plates $gain_plates gain_mid $gain_mid preamp_noise $preamp_noise mid_noise $mid_noise plate_noise $plate_noise > noise.txt
.endc
.end
