CDS output noise estimate

* ngspice has no periodic noise analysis, and its devices are silent in a transient, so
* this is an estimate from .noise plus sampling kT/C, added in power:
*   transfer   .noise at vout in the transfer phase (copy t)
*   reset      .noise at sum in the sampling phase (copy s), frozen on the summing
*              island when az opens and read out with the noise gain (Cs+Cf+Cpar)/Cf
*   kT/C on Cs from an RC at the run's temperature, times Cs/Cf = 1
* Both bands run from 10 kHz, since the double sampling removes the OTA's low-frequency
* noise below roughly 1/(2 pi 2 us). Column noise belongs to the pixel and is left out.

.param vcm_level=1.0 vref_level=1.4

VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

* sampling copy: az=1 ref=1 fb=0 cn=1 cp=1
VCMS vcms_s 0 {vcm_level} ac 1
RCMS vcms_s vcms 1k noisy=0
CCMS vcms 0 2p
VREFS vrefs_s 0 {vref_level}
RREFS vrefs_s vrefs 1k noisy=0
CREFS vrefs 0 2p
VCNS cns_s 0 1.2
RCNS cns_s colns 20k noisy=0
CCNS colns 0 2p
VCPS cps_s 0 2.0
RCPS cps_s colps 20k noisy=0
CCPS colps 0 2p
IREFS vdd nbs 2u
XMDIOS nbs nbs 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS colns colps vcms vrefs vouts vouts sums nbs pd pdb hi lo hi lo lo hi hi lo hi lo vdd 0 cds_amp
XCLS vouts 0 cap_cmim w=25.82u l=25.82u
CWVOS vouts 0 20f
CWSUMS sums 0 15f
CDACS sums 0 30f

* transfer copy: az=0 ref=0 fb=1 cn=1 cp=0
VCMT vcmt_s 0 {vcm_level} ac 1
RCMT vcmt_s vcmt 1k noisy=0
CCMT vcmt 0 2p
VREFT vreft_s 0 {vref_level}
RREFT vreft_s vreft 1k noisy=0
CREFT vreft 0 2p
VCNT cnt_s 0 1.2
RCNT cnt_s colnt 20k noisy=0
CCNT colnt 0 2p
VCPT cpt_s 0 2.0
RCPT cpt_s colpt 20k noisy=0
CCPT colpt 0 2p
IREFT vdd nbt 2u
XMDIOT nbt nbt 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT colnt colpt vcmt vreft voutt voutt sumt nbt pd pdb lo hi lo hi hi lo hi lo lo hi vdd 0 cds_amp
XCLT voutt 0 cap_cmim w=25.82u l=25.82u
CWVOT voutt 0 20f
CWSUMT sumt 0 15f
CDACT sumt 0 30f
* DC path for the floating island, noiseless; vout sits at vcm - VSH
RDCT shift sumt 1e9 noisy=0
VSH shift voutt DC -0.4

* kT/C reference at the run's temperature
RKT kt 0 100k
XCKT kt 0 cap_cmim w=14.14u l=14.14u

* Cs_p's top plate floats in the transfer copy and otherwise gives a false operating point
.options num_threads=1 rshunt=1e13
.control
op
print v(vouts) v(sums) v(voutt) v(sumt)

* noise gain of the transfer loop, (Cs+Cf+Cpar)/Cf
ac lin 1 20k 20k
let ngain_ac = mag(v(voutt))
set ngain = $&ngain_ac

noise v(voutt) vcmt dec 20 10k 1g
set v_transfer = $&onoise_total

noise v(sums) vcms dec 20 10k 1g
set v_sum_reset = $&onoise_total

noise v(kt) vcmt dec 20 1 1g
set v_ktc = $&onoise_total

let ngain = $ngain
let v_transfer = $v_transfer
let v_ktc = $v_ktc
let v_reset = $v_sum_reset*ngain
let v_out = sqrt(v_transfer^2 + v_reset^2 + v_ktc^2)
let out_uv = 1e6*v_out
let transfer_uv = 1e6*v_transfer
let reset_uv = 1e6*v_reset
let ktc_uv = 1e6*v_ktc
echo "noise_gain = $&ngain"
echo "transfer_uv = $&transfer_uv"
echo "reset_uv = $&reset_uv"
echo "ktc_cs_uv = $&ktc_uv"
echo "output_uv = $&out_uv"
.endc
.end
