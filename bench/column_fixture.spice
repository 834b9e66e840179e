* Shared part of the whole-column benches: supplies, references, inputs, pixel, row driver, loads.
* The deck sets ten, tmon, tramp_end (the end of test mode), texp, texp_end and tread, and adds the logic.

* Every supply ramps up from 0 V in the first 20 ns. The operating point of the powered-down
* column failed to converge for one mismatch draw of the extracted core (tt, seed 2), while
* one at 0 V is trivial, so each run starts with a power-up.

* column supplies through their source resistance
vvdd vdd_src 0 pwl(0 0 20n {vdd})
rvdd vdd_src vdd 1
vvddl vddl_src 0 pwl(0 0 20n {vddl})
rvddl vddl_src vddl 1

* bench supplies of the row driver, apart so they stay out of the column's current
vvdd_bench vdd_bench 0 pwl(0 0 20n {vdd})
vvddl_bench vddl_bench 0 pwl(0 0 20n {vddl})

* pixel supply on its own source: the n-well follower carries the column sink's current,
* which the power figures count
vvdd_pix vdd_pix 0 pwl(0 0 20n {vdd})

* references through their source impedance
vvref vref_src 0 1.4
rvref vref_src vref 100
cvref vref 0 10p
vvcm vcm_src 0 1.0
rvcm vcm_src vcm 100
cvcm vcm 0 10p
* vcmp at vref, moved only by a monitor search in the deck's control block
vvcmp vcmp_src 0 dc 1.4
rvcmp vcmp_src vcmp 100
cvcmp vcmp 0 2p

* reference current from the chip, on with enable
iiref vdd iref_src pwl(0 0 {ten} 0 {ten+20n} 2u)
riref iref_src iref 1k

* clock, enable, reset, row start and test: 1.2 V, 2 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vddl} 20n 2n 2n 48n 100n)
rclk clk_src clk 100

* breakpoints over every clock edge
* PSP103 has no Newton limiting, so a long step across a clock edge can let Newton diverge and
* the run stop with timestep too small. After each breakpoint ngspice takes a tenth of the
* gap, so no step over an edge exceeds 0.5 ns. Isolated source, it drives nothing.
vbreak_edge break_edge 0 pulse(0 1 20n 0.5n 0.5n 0.5n 50n)
rbreak_edge break_edge 0 1meg
ven en_src 0 pwl(0 0 {ten} 0 {ten+2n} {vddl})
ren en_src en 100
vrst rst_src 0 pwl(0 0 20n {vddl})
rrst rst_src rst_n 100
* a dark read at tread, and a read of the exposure as it ends
vrow row_src 0 pwl(0 0 {tread} 0 {tread+2n} {vddl} {tread+100n} {vddl} {tread+102n} 0
+ {texp_end} 0 {texp_end+2n} {vddl} {texp_end+100n} {vddl} {texp_end+102n} 0)
rrow row_src row_start 100
vtest test_src 0 pwl(0 0 {tmon} 0 {tmon+2n} {vddl} {tramp_end+0.1u} {vddl} {tramp_end+0.1u+2n} 0)
rtest test_src test 100

* pixel with its photodiode; light only during the exposure, 6 fC into the n-well node
* and 13.5 fC into the p+ node whatever its length
.include $ROOT/bench/photodiode_dj.spice

* the column is included, not listed, so that the drawn core inside it is simulated as extracted
.include $ROOT/circuit/column.spice
vrstn vrst_n 0 2.6
vrstp vrst_p 0 0.5
xpd nw pp 0 photodiode_dj
iexp_n nw 0 pwl(0 0 {texp} 0 {texp+10n} {6e-15/(texp_end-texp)} {texp_end} {6e-15/(texp_end-texp)} {texp_end+10n} 0)
iexp_p nw pp pwl(0 0 {texp} 0 {texp+10n} {13.5e-15/(texp_end-texp)} {texp_end} {13.5e-15/(texp_end-texp)} {texp_end+10n} 0)
xpix nw pp col_n col_p vrst_n vrst_p pix_rstn pix_rstp pix_seln pix_selp vdd_pix 0 pixel_dj

* row driver: reset while rst_req or cal, and while the column is off; this row selected
xrownor row_idle rst_req cal vddl_bench 0 sg13g2_nor2_1
xrownand row_reset row_idle en vddl_bench 0 sg13g2_nand2_1
xrowls row_reset pix_rstp pix_rstn vddl_bench vdd_bench 0 level_shifter
rseln pix_seln vdd_bench 1k
rselp pix_selp 0 1k

* estimated wire loads: column lines of a tall array, output route
ccoln col_n 0 500f
ccolp col_p 0 500f
cvout_wire vout 0 50f

* estimated routes of the chip's control lines to the column, 20 fF each
croute_clk clk 0 20f
croute_en en 0 20f
croute_rst_n rst_n 0 20f
croute_row_start row_start 0 20f
croute_test test 0 20f

* estimated routes between the logic and the column, 5 fF each
croute_clk_g clk_g 0 5f
croute_rstn_g rstn_g 0 5f
croute_l_ready l_ready 0 5f
croute_l_c5 l_c5 0 5f
croute_l_c4 l_c4 0 5f
croute_l_c3 l_c3 0 5f
croute_l_c2 l_c2 0 5f
croute_l_c1 l_c1 0 5f
croute_l_c0 l_c0 0 5f
croute_l_rst_req l_rst_req 0 5f
croute_l_cal l_cal 0 5f
croute_l_az l_az 0 5f
croute_l_fb l_fb 0 5f
croute_l_cn l_cn 0 5f
croute_l_cp l_cp 0 5f
croute_l_win l_win 0 5f
croute_l_boost l_boost 0 5f
croute_l_caz l_caz 0 5f
croute_l_csel l_csel 0 5f
croute_l_clatch l_clatch 0 5f
croute_l_sample_n l_sample_n 0 5f
croute_l_sample_p l_sample_p 0 5f

* next ADC
xcload vout 0 cap_cmim w=25.8u l=25.8u

* the column
xcol vdd vddl 0 col_n col_p iref vref vcm vcmp clk rst_n en vout ready cmp
+ code5 code4 code3 code2 code1 code0 rst_req cal sample_n sample_p clk_g rstn_g vddl_sw
+ l_ready l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_rst_req l_cal l_az l_fb l_cn l_cp l_win l_boost
+ l_caz l_csel l_clatch l_sample_n l_sample_p column
