loop gain of the OTA in the CDS transfer loop

* The loop is broken at the OTA output with Tian's double injection: a voltage run and a
* current run at the same node give the true loop gain with every load left in place.
* The transfer network repeats the devices of cds_amp in their transfer states
* (az=0 ref=0 fb=1 cn=1 cp=0), because the break point lies inside that cell.

.param vcm_level=1.0 vref_level=1.4

* supplies and references
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VCM vcm_s 0 {vcm_level}
RCM vcm_s vcm 1k
VREF vref_s 0 {vref_level}
RREF vref_s vref 1k
VCOLN coln_s 0 1.2
RCOLN coln_s col_n 20k
VCOLP colp_s 0 2.0
RCOLP colp_s col_p 20k
CCOLN col_n 0 1p
CCOLP col_p 0 1p

* bench bias, 2 uA into an nb diode
IREF vdd nb 2u
XMDIO nb nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OTA and loop break
XOTA vcm sum oa nb pd pdb vdd 0 ota_fc
VX vo oa DC 0 AC 1
IX 0 vo DC 0 AC 0

* output load and wire estimates
XCL vo 0 cap_cmim w=25.82u l=25.82u
CWVO vo 0 20f
CWSUM sum 0 15f
CWCFO cfo 0 20f
CDAC sum 0 30f

* capacitors
XCSN csn col_n cap_cmim w=14.14u l=14.14u
XCSP csp col_p cap_cmim w=14.14u l=14.14u
XCF sum cfo cap_cmim w=14.14u l=14.14u

* switches in transfer states
XMAZN vo 0 sum 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAZP vo vdd sum vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAZND sum vdd sum 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAZPD sum 0 sum vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCNN csn vdd sum 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMCNP csn 0 sum vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMCNND sum 0 sum 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCNPD sum vdd sum vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMCPN csp 0 sum 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMCPP csp vdd sum vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMCPND sum vdd sum 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCPPD sum 0 sum vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMREFN cfo 0 vref 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMREFP cfo vdd vref vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFBN cfo vdd vo 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFBP cfo 0 vo vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DC paths for the floating plates, noiseless and far below the loop band
* VSH sets the output level: sum sits at vcm, so vout = vcm - VSH
RDC vsh_n sum 1e9 noisy=0
VSH vsh_n vo DC -0.4
RDCP csp sum 1e9 noisy=0

.options num_threads=1
.control
let pm_min = 1000
let fu_min = 0
let levels = vector(3)
let levels[0] = -0.4
let levels[1] = 0.4
let levels[2] = -1.4
let k = 0
while k < 3
  let shift = levels[k]
  alter vsh dc = $&shift
  alter @vx[acmag] = 1
  alter @ix[acmag] = 0
  op
  print v(vo) v(sum)
  ac dec 40 1k 1g
  set vrun = $curplot
  alter @vx[acmag] = 0
  alter @ix[acmag] = 1
  ac dec 40 1k 1g
  let tv = -{$vrun}.v(oa)/{$vrun}.v(vo)
  let ia = -i(vx)
  let ti = -ia/(1 + ia)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let pm = 180 + phu
  let vlevel = 1.0 - shift
  echo "output $&vlevel V: unity-gain $&fu Hz, margin $&pm deg"
  if pm < pm_min
    let pm_min = pm
    let fu_min = fu
  end
  let k = k + 1
end
echo "phase_margin_deg = $&pm_min"
let fu_mhz = fu_min/1e6
 echo "loop_unity_mhz = $&fu_mhz"
.endc
.end
