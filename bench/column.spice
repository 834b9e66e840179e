alncolumntrim whole column: enable, calibration, ready, row read of both junctions, comparator monitor
* Logic in Icarus through d_cosim, every analog block and the logic supply on transistors.
* Figures come from measure/column.tcl, run after the deck on column.dat.

.param ten = 0.5u
.param texp = 23.2u
.param texp_end = 26.2u
.param tread = 26.5u
.param tmon = 31.7u
.param tramp = 34.5u
.param tramp_end = 42.5u
.param tstop = 43u

.include $ROOT/bench/column_fixture.spice

* logic in Icarus; bridges with real edges, then kit buffers on the logic rail
abridge_in [clk_g rstn_g row_start test cmp] [d_clk d_rstn d_row d_test d_cmp] to_digital
* one threshold: a band between two would pass an unknown state, which Icarus takes as an extra edge
.model to_digital adc_bridge in_low={vddl*0.5} in_high={vddl*0.5}
alogic [d_clk d_rstn d_row d_test d_cmp] [d_ready d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rst_req d_cal
+ d_az d_fb d_cn d_cp d_win d_boost d_caz d_csel d_clatch d_sample_n d_sample_p] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic.vvp"]
abridge_out [d_ready d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rst_req d_cal d_az d_fb d_cn d_cp d_win d_boost
+ d_caz d_csel d_clatch d_sample_n d_sample_p] [b_ready b_c5 b_c4 b_c3 b_c2 b_c1 b_c0 b_rst_req b_cal
+ b_az b_fb b_cn b_cp b_win b_boost b_caz b_csel b_clatch b_sample_n b_sample_p] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddl} t_rise=0.3n t_fall=0.3n
xbuf_ready l_ready b_ready vddl_sw 0 sg13g2_buf_1
xbuf_c5 l_c5 b_c5 vddl_sw 0 sg13g2_buf_1
xbuf_c4 l_c4 b_c4 vddl_sw 0 sg13g2_buf_1
xbuf_c3 l_c3 b_c3 vddl_sw 0 sg13g2_buf_1
xbuf_c2 l_c2 b_c2 vddl_sw 0 sg13g2_buf_1
xbuf_c1 l_c1 b_c1 vddl_sw 0 sg13g2_buf_1
xbuf_c0 l_c0 b_c0 vddl_sw 0 sg13g2_buf_1
xbuf_rst_req l_rst_req b_rst_req vddl_sw 0 sg13g2_buf_1
xbuf_cal l_cal b_cal vddl_sw 0 sg13g2_buf_1
xbuf_az l_az b_az vddl_sw 0 sg13g2_buf_1
xbuf_fb l_fb b_fb vddl_sw 0 sg13g2_buf_1
xbuf_cn l_cn b_cn vddl_sw 0 sg13g2_buf_1
xbuf_cp l_cp b_cp vddl_sw 0 sg13g2_buf_1
xbuf_win l_win b_win vddl_sw 0 sg13g2_buf_1
xbuf_boost l_boost b_boost vddl_sw 0 sg13g2_buf_1
xbuf_caz l_caz b_caz vddl_sw 0 sg13g2_buf_1
xbuf_csel l_csel b_csel vddl_sw 0 sg13g2_buf_1
xbuf_clatch l_clatch b_clatch vddl_sw 0 sg13g2_buf_1
xbuf_sample_n l_sample_n b_sample_n vddl_sw 0 sg13g2_buf_1
xbuf_sample_p l_sample_p b_sample_p vddl_sw 0 sg13g2_buf_1

.tran 2n {tstop} 0 10n
.control
save v(en) v(ready) v(xcol.clatch) v(cmp) v(vout) v(vcmp) v(vref) v(xcol.az) v(xcol.cp) v(sample_n) v(sample_p) v(nw) v(pp) v(vddl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcol.win) v(row_start) v(xcol.xcmp.lp) v(xcol.xcmp.lm) @n.xcol.xcore.xdac.xmu0.nsg13_hv_pmos[ids] @n.xcol.xcore.xdac.xms.nsg13_hv_nmos[ids] i(vvdd) i(vvddl) v(vdd_src) v(vddl_src)
run
* power of the column from both supplies, the logic in Icarus drawing none
let supply_w = -i(vvdd) * v(vdd_src) - i(vvddl) * v(vddl_src)
wrdata column.dat v(en) v(ready) v(xcol.clatch) v(cmp) v(vout) v(vcmp) v(vref) v(xcol.az) v(xcol.cp) v(sample_n) v(sample_p) v(nw) v(pp) v(vddl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcol.win) v(row_start) v(xcol.xcmp.lp) v(xcol.xcmp.lm) @n.xcol.xcore.xdac.xmu0.nsg13_hv_pmos[ids] @n.xcol.xcore.xdac.xms.nsg13_hv_nmos[ids] supply_w
.endc
.end
