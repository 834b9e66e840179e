v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {column.sym} 0 0 0 0 {name=xcol}
C {iopin.sym} -160 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 20 0 1 {name=p2 lab=vddl}
C {gnd.sym} -160 40 0 0 {name=l3 lab=0}
C {ipin.sym} -160 100 0 0 {name=p4 lab=iref}
C {ipin.sym} -160 120 0 0 {name=p5 lab=vref}
C {ipin.sym} -160 140 0 0 {name=p6 lab=vcm}
C {ipin.sym} -160 160 0 0 {name=p7 lab=vcmp}
C {ipin.sym} -160 180 0 0 {name=p8 lab=clk}
C {ipin.sym} -160 200 0 0 {name=p9 lab=rst_n}
C {ipin.sym} -160 220 0 0 {name=p10 lab=en}
C {opin.sym} 160 0 0 0 {name=p11 lab=vout}
C {opin.sym} 160 20 0 0 {name=p12 lab=ready}
C {opin.sym} 160 40 0 0 {name=p13 lab=cmp}
C {opin.sym} 160 60 0 0 {name=p14 lab=code5}
C {opin.sym} 160 80 0 0 {name=p15 lab=code4}
C {opin.sym} 160 100 0 0 {name=p16 lab=code3}
C {opin.sym} 160 120 0 0 {name=p17 lab=code2}
C {opin.sym} 160 140 0 0 {name=p18 lab=code1}
C {opin.sym} 160 160 0 0 {name=p19 lab=code0}
C {opin.sym} 160 180 0 0 {name=p20 lab=rst_req}
C {opin.sym} 160 200 0 0 {name=p21 lab=cal}
C {opin.sym} 160 220 0 0 {name=p22 lab=sample_n}
C {opin.sym} 160 240 0 0 {name=p23 lab=sample_p}
C {opin.sym} 160 260 0 0 {name=p24 lab=clk_g}
C {opin.sym} 160 280 0 0 {name=p25 lab=rstn_g}
C {iopin.sym} 160 300 0 0 {name=p26 lab=vddl_sw}
C {ipin.sym} -160 240 0 0 {name=p27 lab=l_ready}
C {ipin.sym} -160 260 0 0 {name=p28 lab=l_c5}
C {ipin.sym} -160 280 0 0 {name=p29 lab=l_c4}
C {ipin.sym} -160 300 0 0 {name=p30 lab=l_c3}
C {ipin.sym} -160 320 0 0 {name=p31 lab=l_c2}
C {ipin.sym} -160 340 0 0 {name=p32 lab=l_c1}
C {ipin.sym} -160 360 0 0 {name=p33 lab=l_c0}
C {ipin.sym} -160 380 0 0 {name=p34 lab=l_rst_req}
C {ipin.sym} -160 400 0 0 {name=p35 lab=l_cal}
C {ipin.sym} -160 420 0 0 {name=p36 lab=l_az}
C {ipin.sym} -160 440 0 0 {name=p37 lab=l_fb}
C {ipin.sym} -160 460 0 0 {name=p38 lab=l_cn}
C {ipin.sym} -160 480 0 0 {name=p39 lab=l_cp}
C {ipin.sym} -160 500 0 0 {name=p40 lab=l_win}
C {ipin.sym} -160 520 0 0 {name=p41 lab=l_boost}
C {ipin.sym} -160 540 0 0 {name=p42 lab=l_caz}
C {ipin.sym} -160 560 0 0 {name=p43 lab=l_csel}
C {ipin.sym} -160 580 0 0 {name=p44 lab=l_clatch}
C {ipin.sym} -160 600 0 0 {name=p45 lab=l_sample_n}
C {ipin.sym} -160 620 0 0 {name=p46 lab=l_sample_p}
C {pixel_dj.sym} -700 0 0 0 {name=xpix}
C {iopin.sym} -860 0 0 1 {name=p47 lab=nw}
C {iopin.sym} -860 20 0 1 {name=p48 lab=pp}
C {ipin.sym} -860 40 0 0 {name=p49 lab=vrst_n}
C {ipin.sym} -860 60 0 0 {name=p50 lab=vrst_p}
C {ipin.sym} -860 80 0 0 {name=p51 lab=pix_rstn}
C {ipin.sym} -860 100 0 0 {name=p52 lab=pix_rstp}
C {ipin.sym} -860 120 0 0 {name=p53 lab=pix_seln}
C {ipin.sym} -860 140 0 0 {name=p54 lab=pix_selp}
C {iopin.sym} -860 160 0 1 {name=p55 lab=vdd_pix}
C {gnd.sym} -860 180 0 0 {name=l56 lab=0}
N -540 0 -350 0 {lab=col_n}
N -350 0 -350 60 {lab=col_n}
N -350 60 -160 60 {lab=col_n}
C {lab_wire.sym} -450 0 0 0 {name=p57 sig_type=std_logic lab=col_n}
C {lab_wire.sym} -450 20 0 0 {name=p58 sig_type=std_logic lab=col_p}
N -540 20 -370 20 {lab=col_p}
N -370 20 -370 80 {lab=col_p}
N -370 80 -160 80 {lab=col_p}
C {code.sym} -700 400 0 0 {name=blocks only_toplevel=false value="tcleval(* blocks inside the column, cds_core as its schematic
.include [file normalize [file dirname [abs_sym_path column.sym]]/../circuit/column_bias.spice]
.include [file normalize [file dirname [abs_sym_path column.sym]]/../circuit/column_load.spice]
.include [file normalize [file dirname [abs_sym_path column.sym]]/../circuit/cds_core.spice]
.include [file normalize [file dirname [abs_sym_path column.sym]]/../circuit/cds_amp.spice]
.include [file normalize [file dirname [abs_sym_path column.sym]]/../circuit/ota_fc.spice]
.include [file normalize [file dirname [abs_sym_path column.sym]]/../circuit/trim_dac.spice]
.include [file normalize [file dirname [abs_sym_path column.sym]]/../circuit/level_shifter.spice]
.include [file normalize [file dirname [abs_sym_path column.sym]]/../circuit/comparator.spice]
.include [file normalize [file dirname [abs_sym_path column.sym]]/../circuit/logic_power.spice]
* kit cells of the logic supply and the comparator
.include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
)"}
T {alncolumntrim column with the bench's double-junction pixel, wired as in the column benches} -860 -120 0 0 0.4 0.4 {}
