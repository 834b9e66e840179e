alncolumntrim active power: whole column with the synthesised logic as kit cells, enable through a row read
* Power from both column supplies (vdd with the reference current, and vddl) averaged over the read.

.param ten = 0.5u
.param tmon = 100u
.param tramp = 101u
.param tramp_end = 102u
.param texp = 100u
.param texp_end = 101u
.param tread = 23.3u
.param tstop = 28.5u

.include $ROOT/bench/column_fixture.spice

* logic on its switched rail
xlogic clk_g rstn_g row_start test cmp l_ready l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_rst_req l_cal
+ l_az l_fb l_cn l_cp l_win l_boost l_caz l_csel l_clatch l_sample_n l_sample_p vddl_sw 0 column_logic
.include $ROOT/build/synth/column_logic_wires.spice

* supply decoupling of the chip, after the 1 ohm source resistance
cdec_vdd vdd 0 100p
cdec_vddl vddl 0 100p

* KLU for the 10,000 equations of the logic on transistors
.options klu

.tran 2n {tstop} 0 10n
.control
save v(row_start) v(sample_p) v(vdd_src) v(vddl_src) i(vvdd) i(vvddl) i(vvdd_pix) v(vdd_pix)
run
* the read: row start to the end of the p+ strobe
meas tran t_start when v(row_start)=0.5 rise=1
meas tran t_end when v(sample_p)=0.5 fall=1
let p_vdd = -i(vvdd) * v(vdd_src)
let p_vddl = -i(vvddl) * v(vddl_src)
* the n-well column sink's current, drawn through the pixel
let p_pix = -i(vvdd_pix) * v(vdd_pix)
meas tran vdd_w avg p_vdd from=$&t_start to=$&t_end
meas tran vddl_w avg p_vddl from=$&t_start to=$&t_end
meas tran pix_w avg p_pix from=$&t_start to=$&t_end
let active_uw = (vdd_w + vddl_w + pix_w) * 1e6
let vddl_uw = vddl_w * 1e6
let pix_uw = pix_w * 1e6
echo "active_uw = $&active_uw"
echo "vddl_uw = $&vddl_uw"
echo "pixel_load_uw = $&pix_uw"
.endc
.end
