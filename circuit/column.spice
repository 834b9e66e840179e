* alncolumntrim column: bias, loads, core, comparator, logic supply and output clamps
* The logic itself sits outside on vddl_sw, between the l_* lines and clk_g, rstn_g and cmp.
.subckt column vdd vddl vss col_n col_p iref vref vcm vcmp clk rst_n en vout ready cmp code5 code4 code3 code2 code1 code0 rst_req cal sample_n sample_p clk_g rstn_g vddl_sw l_ready l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_rst_req l_cal l_az l_fb l_cn l_cp l_win l_boost l_caz l_csel l_clatch l_sample_n l_sample_p

* logic supply, clock gate, reset release, pd
xpower en rst_n clk vddl_sw clk_g rstn_g en_l pd pdb vdd vddl vss logic_power

* bias and column loads
xbias iref nb pb pd pdb vdd vss column_bias
xload col_n col_p nb pb pd pdb vdd vss column_load

* core, with the feedback return joined to the OTA output
xcore col_n col_p vcm vref vout vout nb pb pd pdb az fb cn cp win boost code5 code4 code3 code2 code1 code0 vdd vddl vss cds_core

* comparator on the output against vcmp
xcmp vout vcmp cmp_raw caz csel clatch nb pb pd pdb vdd vddl vss comparator

* output clamps, always on: while en is low the logic rail is cut and its outputs float,
* so every output is held low, except az, cn and cp, which are held high
* so that the summing node and the capacitor plates keep a DC path in power-down
xclamp_ready ready l_ready en_l vddl vss sg13g2_and2_1
xclamp_c5 code5 l_c5 en_l vddl vss sg13g2_and2_1
xclamp_c4 code4 l_c4 en_l vddl vss sg13g2_and2_1
xclamp_c3 code3 l_c3 en_l vddl vss sg13g2_and2_1
xclamp_c2 code2 l_c2 en_l vddl vss sg13g2_and2_1
xclamp_c1 code1 l_c1 en_l vddl vss sg13g2_and2_1
xclamp_c0 code0 l_c0 en_l vddl vss sg13g2_and2_1
xclamp_rst_req rst_req l_rst_req en_l vddl vss sg13g2_and2_1
xclamp_cal cal l_cal en_l vddl vss sg13g2_and2_1
xclamp_az az l_az en_l vddl vss sg13g2_nand2b_1
xclamp_fb fb l_fb en_l vddl vss sg13g2_and2_1
xclamp_cn cn l_cn en_l vddl vss sg13g2_nand2b_1
xclamp_cp cp l_cp en_l vddl vss sg13g2_nand2b_1
xclamp_win win l_win en_l vddl vss sg13g2_and2_1
xclamp_boost boost l_boost en_l vddl vss sg13g2_and2_1
xclamp_caz caz l_caz en_l vddl vss sg13g2_and2_1
xclamp_csel csel l_csel en_l vddl vss sg13g2_and2_1
xclamp_clatch clatch l_clatch en_l vddl vss sg13g2_and2_1
xclamp_sample_n sample_n l_sample_n en_l vddl vss sg13g2_and2_1
xclamp_sample_p sample_p l_sample_p en_l vddl vss sg13g2_and2_1
xclamp_cmp cmp cmp_raw en_l vddl vss sg13g2_and2_1

.ends column
