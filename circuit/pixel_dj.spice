* pixel_dj: double-junction pixel, n-well and p+ readout

.subckt pixel_dj nw pp col_n col_p vrst_n vrst_p rstn_g rstp_g seln_g selp_g vdd vss

* n-well node
* small, passes 2.6 V with the gate at 0 V
XMRN nw rstn_g vrst_n vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* about 1 V of Vgs at 3 uA, slow and cold
XMFN vdd nw src_n vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* source-side select, little drop at 3 uA
XMSN src_n seln_g col_n vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* p+ node
* small, passes 0.5 V with the gate at vdd
XMRP pp rstp_g vrst_p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* body on source against body effect, wide for headroom
XMFP vss pp src_p src_p sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* select with body on col_p, since a body on vdd leaves it barely on at low col_p
XMSP src_p selp_g col_p col_p sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends pixel_dj
