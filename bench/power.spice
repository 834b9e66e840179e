alncolumntrim active power: whole column with the synthesised logic as kit cells, enable through a row read
* Power from both column supplies (vdd with the reference current, and vddl) averaged over the read.

.param ten = 0.5u
.param tmon = 100u
.param tramp = 101u
.param tramp_end = 102u
.param texp = 23.5u
.param texp_end = 25.5u
.param tread = 26u
.param tstop = 31.5u

.include $ROOT/bench/column_fixture.spice

* logic on its switched rail
xlogic clk_g rstn_g row_start test cmp l_ready l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_rst_req l_cal
+ l_az l_fb l_cn l_cp l_win l_boost l_caz l_csel l_clatch l_sample_n l_sample_p vddl_sw 0 column_logic

.tran 2n {tstop}
.meas tran t_ready when v(ready)={vddl/2} rise=1
.meas tran t_start when v(row_start)={vddl/2} rise=1
.meas tran t_end when v(sample_p)={vddl/2} fall=1
.meas tran i_vdd avg i(vvdd) from=t_start to=t_end
.meas tran i_vddl avg i(vvddl) from=t_start to=t_end
.meas tran active_uw param='-(i_vdd * vdd + i_vddl * vddl) * 1e6'
.meas tran vddl_uw param='-i_vddl * vddl * 1e6'
.end
