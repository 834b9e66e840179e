alncolumntrim whole column: enable, calibration, ready, comparator monitor, row read of both junctions
* Logic in Icarus through d_cosim, every analog block and the logic supply on transistors.
* Figures come from measure/column.tcl, run after the deck on column.dat.

.param ten = 0.5u
.param tmon = 24u
.param tramp = 28u
.param tramp_end = 48u
.param texp = 49u
.param texp_end = 52u
.param tread = 52.5u
.param tstop = 58u

.include $ROOT/bench/column_fixture.spice

* logic in Icarus; bridges with real edges, then kit buffers on the logic rail
abridge_in [clk_g rstn_g row_start test cmp] [d_clk d_rstn d_row d_test d_cmp] to_digital
.model to_digital adc_bridge in_low={vddl*0.4} in_high={vddl*0.6}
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

.tran 2n {tstop}
.control
save v(en) v(ready) v(xcol.clatch) v(cmp) v(vout) v(vcmp) v(vref) v(xcol.az) v(xcol.cp) v(sample_n) v(sample_p) v(nw) v(pp) v(vddl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
wrdata column.dat v(en) v(ready) v(xcol.clatch) v(cmp) v(vout) v(vcmp) v(vref) v(xcol.az) v(xcol.cp) v(sample_n) v(sample_p) v(nw) v(pp) v(vddl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
