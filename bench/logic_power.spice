logic_power header drop, off current and reset release

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddl_drv vddl_drv 0 {vddl}

* chip-side drivers, kit buffers with real edges
vclk clk_src 0 pulse(0 {vddl} 0 1n 1n 49n 100n)
rclk clk_src clk_r 1k
xdclk clk clk_r vddl_drv 0 sg13g2_buf_2
ven en_src 0 pwl(0 0 1.06u 0 1.062u {vddl} 2.76u {vddl} 2.762u 0)
ren en_src en_r 1k
xden en en_r vddl_drv 0 sg13g2_buf_1
vrst rst_src 0 {vddl}
rrst rst_src rst_r 1k
xdrst rst_n rst_r vddl_drv 0 sg13g2_buf_1

xdut en rst_n clk vddl_sw clk_g rstn_g en_l pd pdb vdd vddl 0 logic_power

* switched logic: 50 uA static plus 20 toggling flops
vhdr vddl_sw rail 0
* rail capacitance of the cells and wires, estimated
xcrail rail 0 cap_cmim w=18.26u l=18.26u
rload rail 0 {vddl / 50u}
xff1 q1 qn1 clk_g qn1 rstn_g rail 0 sg13g2_dfrbp_1
xff2 q2 qn2 clk_g qn2 rstn_g rail 0 sg13g2_dfrbp_1
xff3 q3 qn3 clk_g qn3 rstn_g rail 0 sg13g2_dfrbp_1
xff4 q4 qn4 clk_g qn4 rstn_g rail 0 sg13g2_dfrbp_1
xff5 q5 qn5 clk_g qn5 rstn_g rail 0 sg13g2_dfrbp_1
xff6 q6 qn6 clk_g qn6 rstn_g rail 0 sg13g2_dfrbp_1
xff7 q7 qn7 clk_g qn7 rstn_g rail 0 sg13g2_dfrbp_1
xff8 q8 qn8 clk_g qn8 rstn_g rail 0 sg13g2_dfrbp_1
xff9 q9 qn9 clk_g qn9 rstn_g rail 0 sg13g2_dfrbp_1
xff10 q10 qn10 clk_g qn10 rstn_g rail 0 sg13g2_dfrbp_1
xff11 q11 qn11 clk_g qn11 rstn_g rail 0 sg13g2_dfrbp_1
xff12 q12 qn12 clk_g qn12 rstn_g rail 0 sg13g2_dfrbp_1
xff13 q13 qn13 clk_g qn13 rstn_g rail 0 sg13g2_dfrbp_1
xff14 q14 qn14 clk_g qn14 rstn_g rail 0 sg13g2_dfrbp_1
xff15 q15 qn15 clk_g qn15 rstn_g rail 0 sg13g2_dfrbp_1
xff16 q16 qn16 clk_g qn16 rstn_g rail 0 sg13g2_dfrbp_1
xff17 q17 qn17 clk_g qn17 rstn_g rail 0 sg13g2_dfrbp_1
xff18 q18 qn18 clk_g qn18 rstn_g rail 0 sg13g2_dfrbp_1
xff19 q19 qn19 clk_g qn19 rstn_g rail 0 sg13g2_dfrbp_1
xff20 q20 qn20 clk_g qn20 rstn_g rail 0 sg13g2_dfrbp_1

* column pd lines and clamp line, 200 fF each
xcpd pd 0 cap_cmim w=11.55u l=11.55u
xcpdb pdb 0 cap_cmim w=11.55u l=11.55u
xcenl en_l 0 cap_cmim w=3.65u l=3.65u

.control
save v(vdd) v(en) v(clk_g) v(rstn_g) v(vddl_sw) v(vddl) v(pd) v(pdb) v(q1) i(vvdd) i(vvddl) i(vhdr)
tran 0.1n 3.6u
let vl_half = 0.5 * v(vddl)[0]
let vh_half = 0.5 * v(vdd)[0]

* reset release counted in clk_g edges
meas tran t_en when v(en)=$&vl_half rise=1
meas tran t_rstn when v(rstn_g)=$&vl_half rise=1
meas tran t_g1 when v(clk_g)=$&vl_half rise=1
meas tran t_g2 when v(clk_g)=$&vl_half rise=2
meas tran t_g3 when v(clk_g)=$&vl_half rise=3
let rstn_edges = (t_g1 gt t_en) * ((t_g1 lt t_rstn) + (t_g2 lt t_rstn) + (t_g3 lt t_rstn))
let rstn_delay_ns = (t_rstn - t_g2) * 1e9
echo "rstn_edges = $&rstn_edges"
echo "rstn_delay_ns = $&rstn_delay_ns"

* rail drop under load
let drop = v(vddl) - v(vddl_sw)
meas tran drop_avg avg drop from=1.6u to=2.6u
meas tran drop_pk max drop from=1.6u to=2.6u
meas tran i_rail avg i(vhdr) from=1.6u to=2.6u
let drop_mv = drop_avg * 1e3
let drop_peak_mv = drop_pk * 1e3
let i_rail_ua = i_rail * 1e6
echo "drop_mv = $&drop_mv"
echo "drop_peak_mv = $&drop_peak_mv"
echo "i_rail_ua = $&i_rail_ua"

* off current with clk running, before and after enable
meas tran i_off_vdd avg i(vvdd) from=0.5u to=1u
meas tran i_off_vddl avg i(vvddl) from=0.5u to=1u
meas tran i_off_hdr avg i(vhdr) from=0.5u to=1u
meas tran i_off2_vdd avg i(vvdd) from=3.2u to=3.6u
meas tran i_off2_vddl avg i(vvddl) from=3.2u to=3.6u
let off_na = (abs(i_off_vdd) + abs(i_off_vddl)) * 1e9
let off_after_na = (abs(i_off2_vdd) + abs(i_off2_vddl)) * 1e9
let header_off_na = abs(i_off_hdr) * 1e9
echo "off_na = $&off_na"
echo "off_after_na = $&off_after_na"
echo "header_off_na = $&header_off_na"

* pd lines follow en
meas tran pd_on find v(pd) at=0.9u
meas tran pdb_on find v(pdb) at=2u
meas tran t_pd when v(pd)=$&vh_half fall=1
let pd_delay_ns = (t_pd - t_en) * 1e9
echo "pd_delay_ns = $&pd_delay_ns"
.endc

.end
