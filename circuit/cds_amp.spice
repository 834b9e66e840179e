* switched-capacitor CDS amplifier

.subckt cds_amp col_n col_p vcm vref vout vfb sum nb pd pdb az azb ref refb fb fbb cn cnb cp cpb vdd vss

XOTA vcm sum vout nb pd pdb vdd vss ota_fc

* sampling and feedback capacitors, top plate on the summing side
* each 300 fF as four 7.07 um units, drawn in one common-centroid array
* Cs_n, gain 1 with Cf
XCSN1 csn col_n cap_cmim w=7.07u l=7.07u
XCSN2 csn col_n cap_cmim w=7.07u l=7.07u
XCSN3 csn col_n cap_cmim w=7.07u l=7.07u
XCSN4 csn col_n cap_cmim w=7.07u l=7.07u
* Cs_p, gain 1 with Cf
XCSP1 csp col_p cap_cmim w=7.07u l=7.07u
XCSP2 csp col_p cap_cmim w=7.07u l=7.07u
XCSP3 csp col_p cap_cmim w=7.07u l=7.07u
XCSP4 csp col_p cap_cmim w=7.07u l=7.07u
* Cf, feedback
XCF1 sum cfo cap_cmim w=7.07u l=7.07u
XCF2 sum cfo cap_cmim w=7.07u l=7.07u
XCF3 sum cfo cap_cmim w=7.07u l=7.07u
XCF4 sum cfo cap_cmim w=7.07u l=7.07u

* auto-zero switch
XMAZN vout az sum vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* low Ron for the unity-gain loop
XMAZP vout azb sum vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2x NMOS width
XMAZND sum azb sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half-size dummy
XMAZPD sum az sum vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half-size dummy

* n-well sample switch
XMCNN csn cn sum vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
* small for low injection
XMCNP csn cnb sum vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* 2x NMOS width
XMCNND sum cnb sum vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* half-size dummy
XMCNPD sum cn sum vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
* half-size dummy

* p+ sample switch
XMCPN csp cp sum vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
* matched to the n-well switch
XMCPP csp cpb sum vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* matched to the n-well switch
XMCPND sum cpb sum vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* half-size dummy
XMCPPD sum cp sum vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
* half-size dummy

* Cf output plate to vref
XMREFN cfo ref vref vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* off the summing node, size uncritical
XMREFP cfo refb vref vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2x NMOS width

* Cf output plate to vfb, which the column joins to vout
XMFBN cfo fb vfb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* in the loop, Ron well below 1/(2 pi f Cf)
XMFBP cfo fbb vfb vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* carries the high half of the swing

.ends cds_amp
