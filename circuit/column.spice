* alncolumntrim column: bias, loads, core, comparator, logic supply and output holds
* The logic itself sits outside on vddl_sw, between the l_* lines and clk_g, rstn_g and cmp.
.subckt column vdd vddl vss col_n col_p iref vref vcm vcmp clk rst_n en vout ready cmp code5 code4 code3 code2 code1 code0 rst_req cal sample_n sample_p clk_g rstn_g vddl_sw l_ready l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_rst_req l_cal l_az l_fb l_cn l_cp l_win l_boost l_caz l_csel l_clatch l_sample_n l_sample_p

* logic supply, clock gate, reset release, pd
xpower en rst_n clk vddl_sw clk_g rstn_g en_hv pd pdb vdd vddl vss logic_power

* bias and column loads
xbias iref nb pb pd pdb vdd vss column_bias
xload col_n col_p nb pb pd pdb vdd vss column_load

* core, with the feedback return joined to the OTA output
xcore col_n col_p vcm vref vout vout nb pb pd pdb az fb cn cp win boost code5 code4 code3 code2 code1 code0 vdd vddl vss cds_core

* comparator on the output against vcmp; its SR latch is always on, so cmp stays defined
xcmp vout vcmp cmp caz csel clatch nb pb vcm vdd vddl vss comparator

* output holds: while en is low the logic rail is cut and its outputs float, so each line is
* cut from the logic by an hv pass device and held low, except az, cn, cp and caz, which are
* held high so the summing node, the capacitor plates and the latch-side plates keep a DC path.
* One hv device a side, gate at 3.3 V, keeps the always-on domain small and nearly leak-free.

* ready
* passes a full 1.2 V level from 2 V of gate drive
XMPASS_ready ready en_hv l_ready vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds the line against leakage only
XMLOW_ready ready pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* code5
XMPASS_code5 code5 en_hv l_c5 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_code5 code5 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* code4
XMPASS_code4 code4 en_hv l_c4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_code4 code4 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* code3
XMPASS_code3 code3 en_hv l_c3 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_code3 code3 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* code2
XMPASS_code2 code2 en_hv l_c2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_code2 code2 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* code1
XMPASS_code1 code1 en_hv l_c1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_code1 code1 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* code0
XMPASS_code0 code0 en_hv l_c0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_code0 code0 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* rst_req
XMPASS_rst_req rst_req en_hv l_rst_req vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_rst_req rst_req pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cal
XMPASS_cal cal en_hv l_cal vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_cal cal pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* az
XMPASS_az az en_hv l_az vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* well at vddl, so 1.08 V of gate drive turns it on at slow_cold
XMHIGH_az az en_hv vddl vddl sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fb
XMPASS_fb fb en_hv l_fb vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_fb fb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cn
XMPASS_cn cn en_hv l_cn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHIGH_cn cn en_hv vddl vddl sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cp
XMPASS_cp cp en_hv l_cp vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHIGH_cp cp en_hv vddl vddl sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* win
XMPASS_win win en_hv l_win vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_win win pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost
XMPASS_boost boost en_hv l_boost vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_boost boost pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* caz
XMPASS_caz caz en_hv l_caz vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHIGH_caz caz en_hv vddl vddl sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* csel
XMPASS_csel csel en_hv l_csel vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_csel csel pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clatch
XMPASS_clatch clatch en_hv l_clatch vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_clatch clatch pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sample_n
XMPASS_sample_n sample_n en_hv l_sample_n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_sample_n sample_n pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sample_p
XMPASS_sample_p sample_p en_hv l_sample_p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLOW_sample_p sample_p pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends column
