CDS transfer settling into 1 pF

* Two transfers: col_n falls 1 V (vout rises from vref to 2.4 V), then after a new
* sampling phase col_n rises 0.8 V (vout falls to 0.6 V). Each error is taken 1.5 us
* after its step against the value 5 us after it. The gain comes from the two settled
* levels, 1.8 V apart at the input.

.param vcm_level=1.0 vref_level=1.4 tedge=2n

* supplies and references
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VCM vcm_s 0 {vcm_level}
RCM vcm_s vcm 1k
CCM vcm 0 2p
VREF vref_s 0 {vref_level}
RREF vref_s vref 1k
CREF vref 0 2p

* bench bias, 2 uA into an nb diode
IREF vdd nb 2u
XMDIO nb nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* column lines, follower impedance and line capacitance
VCOLN coln_s 0 PWL(0 1.6 2.4u 1.6 2.405u 0.6 9.9u 0.6 9.905u 1.4)
RCOLN coln_s col_n 20k
CCOLN col_n 0 2p
VCOLP colp_s 0 2.0
RCOLP colp_s col_p 20k
CCOLP col_p 0 2p

* switch phases at 3.3 V, 1 kOhm drivers
VAZ az_s 0 PWL(0 {vdd} 2.1u {vdd} {2.1u+tedge} 0 7.6u 0 {7.6u+tedge} {vdd} 9.6u {vdd} {9.6u+tedge} 0)
VAZB azb_s 0 PWL(0 0 2.1u 0 {2.1u+tedge} {vdd} 7.6u {vdd} {7.6u+tedge} 0 9.6u 0 {9.6u+tedge} {vdd})
VREFC ref_s 0 PWL(0 {vdd} 2.1u {vdd} {2.1u+tedge} 0 7.6u 0 {7.6u+tedge} {vdd} 9.6u {vdd} {9.6u+tedge} 0)
VREFCB refb_s 0 PWL(0 0 2.1u 0 {2.1u+tedge} {vdd} 7.6u {vdd} {7.6u+tedge} 0 9.6u 0 {9.6u+tedge} {vdd})
VFB fb_s 0 PWL(0 0 2.2u 0 {2.2u+tedge} {vdd} 7.5u {vdd} {7.5u+tedge} 0 9.7u 0 {9.7u+tedge} {vdd})
VFBB fbb_s 0 PWL(0 {vdd} 2.2u {vdd} {2.2u+tedge} 0 7.5u 0 {7.5u+tedge} {vdd} 9.7u {vdd} {9.7u+tedge} 0)
VCP cp_s 0 PWL(0 {vdd} 2.0u {vdd} {2.0u+tedge} 0 7.6u 0 {7.6u+tedge} {vdd} 9.5u {vdd} {9.5u+tedge} 0)
VCPB cpb_s 0 PWL(0 0 2.0u 0 {2.0u+tedge} {vdd} 7.6u {vdd} {7.6u+tedge} 0 9.5u 0 {9.5u+tedge} {vdd})
VCN cn_s 0 {vdd}
VCNB cnb_s 0 0
RAZ az_s az 1k
RAZB azb_s azb 1k
RREFC ref_s ref 1k
RREFCB refb_s refb 1k
RFB fb_s fb 1k
RFBB fbb_s fbb 1k
RCP cp_s cp 1k
RCPB cpb_s cpb 1k
RCN cn_s cn 1k
RCNB cnb_s cnb 1k

XDUT col_n col_p vcm vref vout vout sum nb pd pdb az azb ref refb fb fbb cn cnb cp cpb vdd 0 cds_amp

* next ADC and wire estimates
XCL vout 0 cap_cmim w=25.82u l=25.82u
CWVO vout 0 20f
CWSUM sum 0 15f
CDAC sum 0 30f

.save v(vout)
.options num_threads=1
.control
tran 1n 15u
meas tran v_early_up find v(vout) at=3.9u
meas tran v_final_up find v(vout) at=7.4u
meas tran v_early_dn find v(vout) at=11.4u
meas tran v_final_dn find v(vout) at=14.9u
let err_up = 1000*abs(v_early_up - v_final_up)
let err_dn = 1000*abs(v_early_dn - v_final_dn)
let err = err_up
if err_dn > err_up
  let err = err_dn
end
let gain = (v_final_up - v_final_dn)/1.8
echo "error_mv = $&err"
echo "error_up_mv = $&err_up"
echo "error_down_mv = $&err_dn"
echo "vout_settled_high_v = $&v_final_up"
echo "vout_settled_low_v = $&v_final_dn"
echo "transfer_gain = $&gain"
.endc
.end
