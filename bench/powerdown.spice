alncolumntrim power-down current: whole column with the synthesised logic as kit cells, en low, clk running
* The reference current is off, as the chip turns it off in power-down.

.param ten = 1
.param tmon = 2
.param tramp = 3
.param tramp_end = 4
.param tread = 5
.param texp = 6
.param texp_end = 7
.param tstop = 4u

.include $ROOT/bench/column_fixture.spice

* logic on its switched rail
xlogic clk_g rstn_g row_start test cmp l_ready l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_rst_req l_cal
+ l_az l_fb l_cn l_cp l_win l_boost l_caz l_csel l_clatch l_sample_n l_sample_p vddl_sw 0 column_logic
.include $ROOT/build/synth/column_logic_wires.spice

.tran 2n {tstop}
.meas tran i_vdd avg i(vvdd) from=2u to={tstop}
.meas tran i_vddl avg i(vvddl) from=2u to={tstop}
.meas tran current_na param='(abs(i_vdd) + abs(i_vddl)) * 1e9'
.meas tran vdd_na param='-i_vdd * 1e9'
.meas tran vddl_na param='-i_vddl * 1e9'
.end
