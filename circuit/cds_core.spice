* alncolumntrim core: CDS amplifier, trim DAC and their level shifters
.subckt cds_core col_n col_p vcm vref vout vfb nb pb pd pdb az fb cn cp win boost c5 c4 c3 c2 c1 c0 vdd vddl vss

* switch phases to 3.3 V
* az also frees the output plate of Cf from vref, so one shifter drives both switches
xls_az az az_h az_hb vddl vdd vss level_shifter
xls_fb fb fb_h fb_hb vddl vdd vss level_shifter
xls_cn cn cn_h cn_hb vddl vdd vss level_shifter
xls_cp cp cp_h cp_hb vddl vdd vss level_shifter
xls_win win win_h win_hb vddl vdd vss level_shifter
xls_boost boost boost_h boost_hb vddl vdd vss level_shifter

* trim code to 3.3 V
xls_c0 c0 c0_h c0_hb vddl vdd vss level_shifter
xls_c1 c1 c1_h c1_hb vddl vdd vss level_shifter
xls_c2 c2 c2_h c2_hb vddl vdd vss level_shifter
xls_c3 c3 c3_h c3_hb vddl vdd vss level_shifter
xls_c4 c4 c4_h c4_hb vddl vdd vss level_shifter
xls_c5 c5 c5_h c5_hb vddl vdd vss level_shifter

* amplifier
xamp col_n col_p vcm vref vout vfb sum nb pd pdb az_h az_hb az_h az_hb fb_h fb_hb cn_h cn_hb cp_h cp_hb vdd vss cds_amp

* trim DAC into the summing node
xdac sum vcm win_h win_hb c0_h c0_hb c1_h c1_hb c2_h c2_hb c3_h c3_hb c4_h c4_hb c5_h c5_hb boost_h boost_hb nb pb pd pdb vdd vss trim_dac

.ends cds_core
