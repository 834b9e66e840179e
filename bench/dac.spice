trim_dac bench: unit and sink currents after enable, charge per LSB

Vdd vdd 0 {vdd}
Vss vss 0 0

* bench bias: 2 uA into an nb diode, pb off an nb mirror, both parked in power-down
Iref vdd nb pwl(0 0 0.2u 0 0.205u 2u)
XND nb nb vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNP nb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNM pb nb vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPD pb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XPP pb pdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* references through 1 k
Vsum sumsrc 0 1.0
Rsum sumsrc sum 1k
Vvcm vcmsrc 0 1.0
Rvcm vcmsrc vcm 1k
* summing node and wire load
XCsum sum vss cap_cmim w=14.14u l=14.14u
Csumw sum 0 20f

* 3.3 V control lines through 1 k, 2 ns edges
Vpd pdsrc 0 pwl(0 {1*vdd} 0.2000u {1*vdd} 0.2020u {0*vdd})
Rpd pdsrc pd 1k
Cpd pd 0 5f
Vpdb pdbsrc 0 pwl(0 {0*vdd} 0.2000u {0*vdd} 0.2020u {1*vdd})
Rpdb pdbsrc pdb 1k
Cpdb pdb 0 5f
.param boost_on=1
Vboost boostsrc 0 pwl(0 0 0.2u 0 0.2020u {boost_on*vdd} 2.2u {boost_on*vdd} 2.2020u 0)
Rboost boostsrc boost 1k
Vboostb boostbsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.2020u {(1-boost_on)*vdd} 2.2u {(1-boost_on)*vdd} 2.2020u {vdd})
Rboostb boostbsrc boostb 1k
Vwin winsrc 0 pwl(0 {0*vdd} 0.2000u {0*vdd} 0.2020u {1*vdd} 12.0000u {1*vdd} 12.0020u {0*vdd} 13.0000u {0*vdd} 13.0020u {1*vdd} 13.1000u {1*vdd} 13.1020u {0*vdd} 14.0000u {0*vdd} 14.0020u {1*vdd} 14.1000u {1*vdd} 14.1020u {0*vdd} 15.0000u {0*vdd} 15.0020u {1*vdd} 15.1000u {1*vdd} 15.1020u {0*vdd} 16.0000u {0*vdd} 16.0020u {1*vdd} 16.1000u {1*vdd} 16.1020u {0*vdd} 17.0000u {0*vdd} 17.0020u {1*vdd} 17.1000u {1*vdd} 17.1020u {0*vdd})
Rwin winsrc win 1k
Cwin win 0 5f
Vwinb winbsrc 0 pwl(0 {1*vdd} 0.2000u {1*vdd} 0.2020u {0*vdd} 12.0000u {0*vdd} 12.0020u {1*vdd} 13.0000u {1*vdd} 13.0020u {0*vdd} 13.1000u {0*vdd} 13.1020u {1*vdd} 14.0000u {1*vdd} 14.0020u {0*vdd} 14.1000u {0*vdd} 14.1020u {1*vdd} 15.0000u {1*vdd} 15.0020u {0*vdd} 15.1000u {0*vdd} 15.1020u {1*vdd} 16.0000u {1*vdd} 16.0020u {0*vdd} 16.1000u {0*vdd} 16.1020u {1*vdd} 17.0000u {1*vdd} 17.0020u {0*vdd} 17.1000u {0*vdd} 17.1020u {1*vdd})
Rwinb winbsrc winb 1k
Cwinb winb 0 5f
Vc0 c0src 0 pwl(0 {0*vdd} 13.6000u {0*vdd} 13.6020u {1*vdd} 15.6000u {1*vdd} 15.6020u {0*vdd} 16.6000u {0*vdd} 16.6020u {1*vdd})
Rc0 c0src c0 1k
Cc0 c0 0 5f
Vc0b c0bsrc 0 pwl(0 {1*vdd} 13.6000u {1*vdd} 13.6020u {0*vdd} 15.6000u {0*vdd} 15.6020u {1*vdd} 16.6000u {1*vdd} 16.6020u {0*vdd})
Rc0b c0bsrc c0b 1k
Cc0b c0b 0 5f
Vc1 c1src 0 pwl(0 {0*vdd} 13.6000u {0*vdd} 13.6020u {1*vdd} 15.6000u {1*vdd} 15.6020u {0*vdd})
Rc1 c1src c1 1k
Cc1 c1 0 5f
Vc1b c1bsrc 0 pwl(0 {1*vdd} 13.6000u {1*vdd} 13.6020u {0*vdd} 15.6000u {0*vdd} 15.6020u {1*vdd})
Rc1b c1bsrc c1b 1k
Cc1b c1b 0 5f
Vc2 c2src 0 pwl(0 {0*vdd} 13.6000u {0*vdd} 13.6020u {1*vdd} 15.6000u {1*vdd} 15.6020u {0*vdd})
Rc2 c2src c2 1k
Cc2 c2 0 5f
Vc2b c2bsrc 0 pwl(0 {1*vdd} 13.6000u {1*vdd} 13.6020u {0*vdd} 15.6000u {0*vdd} 15.6020u {1*vdd})
Rc2b c2bsrc c2b 1k
Cc2b c2b 0 5f
Vc3 c3src 0 pwl(0 {0*vdd} 13.6000u {0*vdd} 13.6020u {1*vdd} 15.6000u {1*vdd} 15.6020u {0*vdd})
Rc3 c3src c3 1k
Cc3 c3 0 5f
Vc3b c3bsrc 0 pwl(0 {1*vdd} 13.6000u {1*vdd} 13.6020u {0*vdd} 15.6000u {0*vdd} 15.6020u {1*vdd})
Rc3b c3bsrc c3b 1k
Cc3b c3b 0 5f
Vc4 c4src 0 pwl(0 {0*vdd} 13.6000u {0*vdd} 13.6020u {1*vdd} 15.6000u {1*vdd} 15.6020u {0*vdd})
Rc4 c4src c4 1k
Cc4 c4 0 5f
Vc4b c4bsrc 0 pwl(0 {1*vdd} 13.6000u {1*vdd} 13.6020u {0*vdd} 15.6000u {0*vdd} 15.6020u {1*vdd})
Rc4b c4bsrc c4b 1k
Cc4b c4b 0 5f
Vc5 c5src 0 pwl(0 {0*vdd} 13.6000u {0*vdd} 13.6020u {1*vdd} 14.6000u {1*vdd} 14.6020u {0*vdd} 15.6000u {0*vdd} 15.6020u {1*vdd})
Rc5 c5src c5 1k
Cc5 c5 0 5f
Vc5b c5bsrc 0 pwl(0 {1*vdd} 13.6000u {1*vdd} 13.6020u {0*vdd} 14.6000u {0*vdd} 14.6020u {1*vdd} 15.6000u {1*vdd} 15.6020u {0*vdd})
Rc5b c5bsrc c5b 1k
Cc5b c5b 0 5f

Xdac sum vcm win winb c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b boost boostb nb pb pd pdb vdd vss trim_dac

.options method=gear reltol=1e-4 num_threads=1
.control
save i(Vsum) i(Vvcm)
tran 2n 18.0u
* static currents at code 0: 63 units into vcm, 32-unit sink out of sum
meas tran iu_fin find i(Vvcm) at=11.9u
meas tran is_fin find i(Vsum) at=11.9u
meas tran iu_2 find i(Vvcm) at=2.2u
meas tran is_2 find i(Vsum) at=2.2u
meas tran iu_w find i(Vvcm) at=5.4u
meas tran is_w find i(Vsum) at=5.4u
meas tran q0 integ i(Vsum) from=12.95u to=13.25u
meas tran q63 integ i(Vsum) from=13.95u to=14.25u
meas tran q31 integ i(Vsum) from=14.95u to=15.25u
meas tran q32 integ i(Vsum) from=15.95u to=16.25u
meas tran q33 integ i(Vsum) from=16.95u to=17.25u
meas tran qbase integ i(Vsum) from=12.3u to=12.6u
let unit_na = abs(iu_fin)/63*1e9
let sink_unit_na = abs(is_fin)/32*1e9
let unit_err_2us_pct = (abs(iu_2)/abs(iu_fin)-1)*100
let sink_err_2us_pct = (abs(is_2)/abs(is_fin)-1)*100
let unit_err_window_pct = (abs(iu_w)/abs(iu_fin)-1)*100
let sink_err_window_pct = (abs(is_w)/abs(is_fin)-1)*100
* charge into sum is -i(Vsum) dt
let qlsb = (q63-q0)/63
let lsb_mv = qlsb/300e-15*1e3
let code32_lsb = (q32-qbase)/qlsb
let dnl_mid_lsb = (q32-q31)/qlsb-1
let dnl_33_lsb = (q33-q32)/qlsb-1
echo unit_na = $&unit_na
echo sink_unit_na = $&sink_unit_na
echo unit_err_2us_pct = $&unit_err_2us_pct
echo sink_err_2us_pct = $&sink_err_2us_pct
echo unit_err_window_pct = $&unit_err_window_pct
echo sink_err_window_pct = $&sink_err_window_pct
echo lsb_mv = $&lsb_mv
echo code32_lsb = $&code32_lsb
echo dnl_mid_lsb = $&dnl_mid_lsb
echo dnl_33_lsb = $&dnl_33_lsb
* same start without boost, for comparison
alterparam boost_on=0
reset
tran 2n 5.5u
meas tran iu_2n find i(Vvcm) at=2.2u
meas tran is_2n find i(Vsum) at=2.2u
meas tran iu_wn find i(Vvcm) at=5.4u
meas tran is_wn find i(Vsum) at=5.4u
let unit_err_window_noboost_pct = (abs(iu_wn)/abs(tran1.iu_fin)-1)*100
let sink_err_window_noboost_pct = (abs(is_wn)/abs(tran1.is_fin)-1)*100
echo unit_err_window_noboost_pct = $&unit_err_window_noboost_pct
echo sink_err_window_noboost_pct = $&sink_err_window_noboost_pct
.endc
.end
