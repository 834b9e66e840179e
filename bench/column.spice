alncolumntrim whole column: enable, calibration, ready, comparator monitor, a dark and a lit row read of both junctions
* Logic in Icarus through d_cosim, every analog block and the logic supply on transistors.
* Figures come from measure/column.tcl, run after the deck on column.dat.

* test rises during calibration, so the monitor holds the calibrated output from ready on
* and until tramp_end
.param ten = 0.1u
.param tmon = 20u
.param tramp_end = 26.7u
.param tread = 27.4u
.param texp = 32.35u
.param texp_end = 32.75u
.param tstop = 37.75u

.include $ROOT/bench/column_fixture.spice

* logic in Icarus; bridges with real edges through the output resistance of a small kit cell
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

* output resistance of a flop's Q stage, in place of kit buffers: each buffer's four devices
* were evaluated at every time step of the run
rq_ready b_ready l_ready 3k
rq_c5 b_c5 l_c5 3k
rq_c4 b_c4 l_c4 3k
rq_c3 b_c3 l_c3 3k
rq_c2 b_c2 l_c2 3k
rq_c1 b_c1 l_c1 3k
rq_c0 b_c0 l_c0 3k
rq_rst_req b_rst_req l_rst_req 3k
rq_cal b_cal l_cal 3k
rq_az b_az l_az 3k
rq_fb b_fb l_fb 3k
rq_cn b_cn l_cn 3k
rq_cp b_cp l_cp 3k
rq_win b_win l_win 3k
rq_boost b_boost l_boost 3k
rq_caz b_caz l_caz 3k
rq_csel b_csel l_csel 3k
rq_clatch b_clatch l_clatch 3k
rq_sample_n b_sample_n l_sample_n 3k
rq_sample_p b_sample_p l_sample_p 3k

* switched logic rail: cells and wiring, estimated
xcrail vddl_sw 0 cap_cmim w=18.26u l=18.26u

* Run time: KLU and a truncation tolerance of 30 in place of the 1 that ngspice forces with
* XSPICE devices. The fixture's breakpoints bound every step across a clock edge, and from 7
* to 30 the read gains moved by under 0.1 % while the time points fell by 30 %. Gear, because
* trapezoidal integration at a tolerance of 7 stopped at a latch strobe at slow_cold with
* timestep too small. abstol 1e-10, because the power bench on the same fixture stopped at
* the first gated clock edge at a tolerance of 7 without it.

.options klu method=gear abstol=1e-10
.tran 2n {tstop} 0 10n
.control
save v(en) v(ready) v(xcol.clatch) v(cmp) v(vout) v(vcmp) v(vref) v(xcol.az) v(xcol.cp) v(sample_n) v(sample_p) v(nw) v(pp) v(vddl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcol.win) v(row_start) v(xcol.xcmp.lp) v(xcol.xcmp.lm) i(vvdd) i(vvddl) v(vdd_src) v(vddl_src)
set xtrtol=30

* monitor: a binary search of the output less vcmp over eight decisions, +-4 mV, which ends
* within 16 uV of the threshold. The logic strobes every 500 ns from 500 ns after ready. The
* held output is read 30 ns before each strobe, since it leaks by about 0.1 mV over the
* search at slow_hot, and the strobe and the clamps move it by up to 0.1 mV for 200 ns after
* a strobe. The verdict is read 50 ns after the strobe, and the next vcmp, set against that
* held output, holds from there on. The search starts from the first decision's own
* difference, at vcmp = vref. After the last decision vcmp returns to vref for the reads.
stop when v(ready) > 0.5
run
let t_ready = time[length(time) - 1]
let level = 1.4
let difference = 0
let step = 2m
let decision = 0
delete all
while decision < 8
  let pause = t_ready + 0.47u + decision * 0.5u
  stop when time > $&pause
  resume
  delete all
  let held = v(vout)[length(v(vout)) - 1]
  let pause = t_ready + 0.55u + decision * 0.5u
  stop when time > $&pause
  resume
  delete all
  let verdict = v(cmp)[length(v(cmp)) - 1] gt (v(vddl)[length(v(vddl)) - 1] / 2)
  if decision = 0
    let difference = held - level
  end
  if verdict
    let difference = difference - step
  else
    let difference = difference + step
  end
  let step = step / 2
  let decision = decision + 1
  let level = held - difference
  if decision = 8
    let level = 1.4
  end
  alter vvcmp dc = $&level
end
resume

* power of the column from both supplies, the logic in Icarus drawing none
let supply_w = -i(vvdd) * v(vdd_src) - i(vvddl) * v(vddl_src)
wrdata column.dat v(en) v(ready) v(xcol.clatch) v(cmp) v(vout) v(vcmp) v(vref) v(xcol.az) v(xcol.cp) v(sample_n) v(sample_p) v(nw) v(pp) v(vddl) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcol.win) v(row_start) v(xcol.xcmp.lp) v(xcol.xcmp.lm) supply_w
.endc
.end
