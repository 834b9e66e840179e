CDS output noise estimate

* ngspice has no periodic noise analysis, and its devices are silent in a transient, so
* this is an estimate from .noise plus sampling kT/C, its terms added in power:
*   transfer   .noise at vout in the transfer phase (copy t), pixel followers and column
*              loads included, which reach vout through Cs/Cf
*   reset      .noise at sum in the sampling phase (copy s), frozen on the summing island
*              when az opens and read out with the noise gain (Cs+Cf+Cp)/Cf
*   kT/C on Cs from an RC at the run's temperature, times Cs/Cf = 1
*   kT/C on Cf .noise at Cf's output plate in the sampling phase, which the switch to vref
*              holds and leaves with az, read out at a gain of 1
*   column     .noise at col_n in the sampling phase: the follower and load noise that Cs
*              holds when az opens, read out at Cs/Cf = 1
* The photodiode reset noise is the one term that the specification leaves out, so both
* integrating nodes are held by noiseless sources. The bands run from 10 kHz, since the
* double sampling removes the low-frequency noise below roughly 1/(2 pi 2 us).

.param vcm_level=1.0 vref_level=1.4 vnw_level=2.1 vpp_level=1.0

VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

* sampling copy: az=1 ref=1 fb=0 cn=1, cp already open as in the read
VCMS vcms_s 0 {vcm_level} ac 1
RCMS vcms_s vcms 1k noisy=0
CCMS vcms 0 2p
VREFS vrefs_s 0 {vref_level}
RREFS vrefs_s vrefs 1k noisy=0
CREFS vrefs 0 2p
IREFS vdd irefs 2u
XBIASS irefs nbs pbs pd pdb vdd 0 column_bias
XLOADS colns colps nbs pbs pd pdb vdd 0 column_load
VNWS nws 0 {vnw_level}
VPPS pps 0 {vpp_level}
XPIXS nws pps colns colps nws pps hi lo hi lo vdd 0 pixel_dj
CCNS colns 0 500f
CCPS colps 0 500f
XS colns colps vcms vrefs vouts vouts sums nbs pd pdb hi lo hi lo lo hi hi lo lo hi vdd 0 cds_amp
XCLS vouts 0 cap_cmim w=25.8u l=25.8u
CWVOS vouts 0 50f
CWSUMS sums 0 10f

* transfer copy: az=0 ref=0 fb=1 cn=1 cp=0
VCMT vcmt_s 0 {vcm_level} ac 1
RCMT vcmt_s vcmt 1k noisy=0
CCMT vcmt 0 2p
VREFT vreft_s 0 {vref_level}
RREFT vreft_s vreft 1k noisy=0
CREFT vreft 0 2p
IREFT vdd ireft 2u
XBIAST ireft nbt pbt pd pdb vdd 0 column_bias
XLOADT colnt colpt nbt pbt pd pdb vdd 0 column_load
VNWT nwt 0 {vnw_level}
VPPT ppt 0 {vpp_level}
XPIXT nwt ppt colnt colpt nwt ppt hi lo hi lo vdd 0 pixel_dj
CCNT colnt 0 500f
CCPT colpt 0 500f
XT colnt colpt vcmt vreft voutt voutt sumt nbt pd pdb lo hi lo hi hi lo hi lo lo hi vdd 0 cds_amp
XCLT voutt 0 cap_cmim w=25.8u l=25.8u
CWVOT voutt 0 50f
CWSUMT sumt 0 10f
* DC path for the floating island, noiseless; vout sits at vcm - VSH
RDCT shift sumt 1e9 noisy=0
VSH shift voutt DC -0.4

* kT/C reference at the run's temperature
RKT kt 0 100k
XCKT kt 0 cap_cmim w=14.14u l=14.14u

* Cs_p's top plate floats in both copies and otherwise gives a false operating point
.options num_threads=1 rshunt=1e13
.control
op
print v(vouts) v(sums) v(colns) v(voutt) v(sumt) v(colnt)

* noise gain of the transfer loop, (Cs+Cf+Cp)/Cf
ac lin 1 20k 20k
let ngain_ac = mag(v(voutt))
set ngain = $&ngain_ac

noise v(voutt) vcmt dec 20 10k 1g
set v_transfer = $&onoise_total

noise v(sums) vcms dec 20 10k 1g
set v_sum_reset = $&onoise_total

noise v(xs.cfo) vcms dec 20 10k 1g
set v_cf = $&onoise_total

noise v(colns) vcms dec 20 10k 1g
set v_column = $&onoise_total

noise v(kt) vcmt dec 20 1 1g
set v_ktc = $&onoise_total

let ngain = $ngain
let v_transfer = $v_transfer
let v_ktc = $v_ktc
let v_cf = $v_cf
let v_column = $v_column
let v_reset = $v_sum_reset*ngain
let v_out = sqrt(v_transfer^2 + v_reset^2 + v_ktc^2 + v_cf^2 + v_column^2)
let out_uv = 1e6*v_out
let transfer_uv = 1e6*v_transfer
let reset_uv = 1e6*v_reset
let ktc_uv = 1e6*v_ktc
let cf_uv = 1e6*v_cf
let column_uv = 1e6*v_column
echo "noise_gain = $&ngain"
echo "transfer_uv = $&transfer_uv"
echo "reset_uv = $&reset_uv"
echo "ktc_cs_uv = $&ktc_uv"
echo "ktc_cf_uv = $&cf_uv"
echo "column_sample_uv = $&column_uv"
echo "output_uv = $&out_uv"
.endc
.end
