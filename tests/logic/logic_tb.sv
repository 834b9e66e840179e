// Self-checking bench of the column logic around the column model, with fixed seeds:
//   calibration of 64 seeded columns, offsets near and beyond the trim range's ends included;
//   the read strobes' place in each transfer and the samples they take;
//   the comparator monitor after ready and from idle;
//   en falling during calibration, a read and the monitor, and the fresh calibration after it;
//   every output known at every clock, and clamped low while en is low.
// It prints failures = count, 0 when every check passes.
`timescale 1ns / 1ps

module logic_tb;
  localparam real VREF = 1.4;
  localparam real VRST_N = 2.6;
  localparam real VRST_P = 0.5;
  localparam int COLUMNS = 64;
  localparam realtime CLOCK = 100.0;
  // read strobes at least this far into their transfer, ns
  localparam realtime STROBE_DELAY = 1500.0;
  // ready at most this long after en (the specification's ready time), ns
  localparam realtime READY_MAX = 25000.0;
  // a full calibration from en: the start-up wait and seven cycles of 26 clocks, ns
  localparam realtime CALIBRATION = (40 + 7 * 26) * CLOCK;
  // margin of the monitor's reference around the comparator threshold, mV (7 noise sigma)
  localparam real MONITOR_MARGIN_MV = 4.0;
  // rounding allowance of the model's equations against this bench's, mV
  localparam real ROUNDING_MV = 1.0e-6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic row_start = 1'b0;
  logic test = 1'b0;
  real node_n = VRST_N;
  real node_p = VRST_P;
  real vcmp = VREF;
  real vout;
  logic cmp, ready, rst_req, cal, az, fb, cn, cp, win, boost, caz, csel, clatch, sample_n, sample_p;
  logic [5:0] code;

  column_model dut (.*);

  always #50 clk = ~clk;

  // the row driver resets the selected row on rst_req
  always @(posedge rst_req) begin
    node_n = VRST_N;
    node_p = VRST_P;
  end

  integer failures = 0;
  integer checks = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("failure at %0t: %s", $realtime, what);
    end
  endtask

  // the column's figures as this bench drew them
  real off_n_mv, off_p_mv, cmp_mv;
  real wp_mv[0:4];
  real wn_mv[0:4];
  real wnx_mv;
  real gain_n, gain_p;

  // sign-magnitude DAC against code 32: sourcing bits above it, sinking bits and the extra
  // unit below it
  function automatic real dac_mv_of(input logic [5:0] value);
    dac_mv_of = value[5] ? 0.0 : wnx_mv;
    for (int i = 0; i < 5; i++) dac_mv_of += value[5] ? real'(value[i]) * wp_mv[i]
                                                       : real'(!value[i]) * wn_mv[i];
  endfunction

  function automatic real absolute(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic load_column();
    dut.set_offsets(off_n_mv, off_p_mv, cmp_mv);
    for (int i = 0; i < 5; i++) begin
      dut.set_weight("p", i, wp_mv[i]);
      dut.set_weight("n", i, wn_mv[i]);
    end
    dut.set_weight("x", 0, wnx_mv);
  endtask

  // every clock, sampled at its end as a flop would: outputs known, clamped while en is low,
  // strobe shapes and the read strobes' place in their transfers
  wire [20:0] outputs = {ready, code, rst_req, cal, az, fb, cn, cp, win, boost, caz, csel, clatch,
                         sample_n, sample_p, cmp};
  logic p_caz = 1'b1, p_csel = 1'b0, p_clatch = 1'b0, p_rst_req = 1'b0, p_cp = 1'b0;
  logic p_sample_n = 1'b0, p_sample_p = 1'b0;
  realtime n_step_time = 0;
  realtime p_step_time = 0;
  integer strobes = 0;
  integer n_strobes = 0;
  integer p_strobes = 0;
  real decision_noise_mv = 0.0;
  logic [5:0] first_trial;
  real n_sample_v, p_sample_v;

  always @(posedge clk) begin
    check(^outputs !== 1'bx && vout == vout, "an output unknown");
    if (!en) check(outputs === '0 && vout == 0.0, "an output not clamped low with en low");

    // comparator strobes: input selected and plates free a clock before the latch, plates
    // clamped a clock later and while the latch resets, input parked only behind the clamp.
    // Power-down parks the comparator by itself, so the clock that en falls in is left out.
    if (clatch && !p_clatch) begin
      strobes++;
      if (strobes == 1) first_trial = code;
      // the six deciding strobes of a calibration
      if (strobes <= 6 && absolute(dut.noise_mv) > decision_noise_mv)
        decision_noise_mv = absolute(dut.noise_mv);
      check(csel && !caz && p_csel && !p_caz,
            "latch strobed without the input selected and the plates free for a clock");
    end
    if (en) begin
      if (clatch && p_clatch) check(caz, "plates free in the strobe's second clock");
      if (!clatch && p_clatch) check(caz, "latch reset with the plates free");
      if (!csel && p_csel) check(caz && p_caz, "input parked with the plates free");
      if (!caz && p_caz) check(!csel && !p_csel, "plates released with the input selected");
    end

    // read strobes: the n-well step is the row reset of a read (cal low), the p+ step is Cs_p
    // joining the summing node with Cf closed
    if (rst_req && !p_rst_req && !cal) n_step_time = $realtime;
    if (cp && !p_cp && fb && !az) p_step_time = $realtime;
    if (sample_n && !p_sample_n) begin
      n_strobes++;
      n_sample_v = vout;
      check($realtime - n_step_time >= STROBE_DELAY, $sformatf(
            "n-well strobe %0.0f ns after the row reset", $realtime - n_step_time));
    end
    if (sample_p && !p_sample_p) begin
      p_strobes++;
      p_sample_v = vout;
      check($realtime - p_step_time >= STROBE_DELAY, $sformatf(
            "p+ strobe %0.0f ns after the p+ step", $realtime - p_step_time));
    end
    if (sample_n) check(cn && fb && !az, "n-well strobe outside the n-well transfer");
    if (sample_p) check(cp && fb && !az, "p+ strobe outside the p+ transfer");

    {p_caz, p_csel, p_clatch, p_rst_req, p_cp, p_sample_n, p_sample_p} =
        {caz, csel, clatch, rst_req, cp, sample_n, sample_p};
  end

  // the clamps act at once
  always @(negedge en) begin
    #1;
    check(outputs === '0 && vout == 0.0, "outputs not clamped low as en fell");
  end

  // Enables the column and checks a fresh calibration. The SAR's final code c must leave
  // e = off_n + dac(c) - cmp_mv (the output against the comparator's threshold) within
  //   -N < e <= G + N, unless the code ended at 0 (below) or at 63 (above),
  // where N is the largest decision noise drawn at the six deciding strobes, and G is the
  // largest step dac(c) - dac(c + 1) between neighbouring codes (1 LSB for a binary DAC). The
  // final code is the trial of the last kept bit, which had e + noise > 0, and the last
  // cleared bit k had e + noise <= 0 at the trial c + 1, with every bit below it then kept,
  // which gives the two bounds.
  task automatic calibrate(input string column);
    realtime enabled;
    integer clocks;
    real e, largest_gap;
    logic [5:0] final_code;
    @(negedge clk);
    en = 1'b1;
    enabled = $realtime;
    strobes = 0;
    decision_noise_mv = 0.0;
    // the logic leaves reset two gated clocks after en, so its first output moves on the third
    clocks = 0;
    while (boost !== 1'b1 && clocks < 10) begin
      @(posedge clk);
      clocks++;
      #1;
    end
    check(clocks == 3, $sformatf("%s: start-up began %0d clock edges after en", column, clocks));
    fork
      begin
        fork
          wait (ready === 1'b1);
          #(READY_MAX + 5000.0);
        join_any
        disable fork;
      end
    join
    check(ready === 1'b1 && $realtime - enabled <= READY_MAX,
          $sformatf("%s: ready %0.0f ns after en", column, $realtime - enabled));
    check($realtime - enabled >= CALIBRATION && strobes == 7,
          $sformatf("%s: ready after %0d strobes, %0.0f ns after en", column, strobes,
                    $realtime - enabled));
    check(first_trial === 6'b100000, $sformatf("%s: first trial code %b", column, first_trial));
    final_code = code;
    e = off_n_mv + dac_mv_of(final_code) - cmp_mv;
    largest_gap = 0.0;
    for (int c = 0; c < 63; c++)
      if (dac_mv_of(6'(c)) - dac_mv_of(6'(c + 1)) > largest_gap)
        largest_gap = dac_mv_of(6'(c)) - dac_mv_of(6'(c + 1));
    check((e > -decision_noise_mv - ROUNDING_MV || final_code == 0) &&
              (e <= largest_gap + decision_noise_mv + ROUNDING_MV || final_code == 63),
          $sformatf("%s: code %0d leaves %0.3f mV, bounds -%0.3f and %0.3f + %0.3f", column,
                    final_code, e, decision_noise_mv, largest_gap, decision_noise_mv));
    repeat (3) @(negedge clk);
    check(code === final_code, $sformatf("%s: code moved after ready", column));
  endtask

  task automatic power_down(input integer clocks);
    @(negedge clk) en = 1'b0;
    repeat (clocks) @(negedge clk);
  endtask

  // a read of the selected row, its nodes moved from their reset levels by the swings
  task automatic read_row(input string what, input real swing_n, input real swing_p);
    integer n_before, p_before;
    n_before = n_strobes;
    p_before = p_strobes;
    @(negedge clk);
    node_n = VRST_N - swing_n;
    node_p = VRST_P + swing_p;
    row_start = 1'b1;
    @(negedge clk) row_start = 1'b0;
    repeat (60) @(negedge clk);
    check(n_strobes == n_before + 1 && p_strobes == p_before + 1,
          $sformatf("%s: %0d n-well and %0d p+ strobes", what, n_strobes - n_before,
                    p_strobes - p_before));
    check(absolute(1.0e3 * (n_sample_v - VREF) - (off_n_mv + dac_mv_of(code)) + 1.0e3 * gain_n
                   * swing_n) < ROUNDING_MV,
          $sformatf("%s: n-well sample %0.4f V", what, n_sample_v));
    check(absolute(1.0e3 * (p_sample_v - VREF) - (off_p_mv + dac_mv_of(code)) - 1.0e3 * gain_p
                   * swing_p) < ROUNDING_MV,
          $sformatf("%s: p+ sample %0.4f V", what, p_sample_v));
  endtask

  // monitor: a strobe every five clocks on the held calibrated output, each deciding against
  // a reference set a margin below or above the comparator's threshold
  task automatic monitor(input string what, input integer count);
    realtime last;
    real held_mv;
    logic above;
    held_mv = off_n_mv + dac_mv_of(code);
    for (int k = 0; k < count; k++) begin
      above = k % 3 != 1;
      vcmp = VREF + 1.0e-3 * (held_mv - cmp_mv + (above ? -MONITOR_MARGIN_MV : MONITOR_MARGIN_MV));
      @(posedge clatch);
      if (k > 0) check($realtime - last == 5 * CLOCK,
                       $sformatf("%s: strobes %0.0f ns apart", what, $realtime - last));
      last = $realtime;
      @(negedge clk);
      check(absolute(1.0e3 * (vout - VREF) - held_mv) < ROUNDING_MV,
            $sformatf("%s: output %0.4f V, not the calibrated one", what, vout));
      check(cmp === above, $sformatf("%s: decision %b with the reference %s the threshold", what,
                                     cmp, above ? "below" : "above"));
      @(negedge clatch);
    end
    vcmp = VREF;
  endtask

  task automatic no_strobes(input string what, input integer clocks);
    integer earlier;
    earlier = strobes;
    repeat (clocks) @(negedge clk);
    check(strobes == earlier, $sformatf("%s: %0d strobes", what, strobes - earlier));
  endtask

  // columns as the design expects them: each DAC half's scale within 5 %, units matched to
  // 3.5 %, the comparator's offset of 0.3 mV sigma, the p+ offset a few mV from the n-well
  // one; the n-well offset first as planned (a few mV of shared injection and 1.5 mV sigma),
  // then over the whole range, then near and beyond its ends (about -32 mV and +31 mV)
  integer draw_seed = 20261223;
  real ends_mv[0:11] = '{-45.0, -36.0, -33.0, -32.0, -31.0, -29.0, 29.0, 30.0, 31.0, 32.0, 36.0,
                         45.0};

  function automatic real gaussian();
    return $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(draw_seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic draw_column(input integer k);
    real scale_p, scale_n;
    scale_p = 1.0 + 0.05 * gaussian();
    scale_n = 1.0 + 0.05 * gaussian();
    for (int i = 0; i < 5; i++) begin
      wp_mv[i] = -(2.0 ** i) * scale_p * (1.0 + 0.035 / $sqrt(2.0 ** i) * gaussian());
      wn_mv[i] = (2.0 ** i) * scale_n * (1.0 + 0.035 / $sqrt(2.0 ** i) * gaussian());
    end
    wnx_mv = scale_n * (1.0 + 0.035 * gaussian());
    cmp_mv = 0.3 * gaussian();
    if (k < 40) off_n_mv = 3.0 + 1.5 * gaussian();
    else if (k < 52) off_n_mv = uniform(-30.0, 30.0);
    else off_n_mv = ends_mv[k - 52];
    off_p_mv = off_n_mv + 2.0 * gaussian();
  endtask

  // the column of the read and monitor checks
  task automatic nominal_column();
    off_n_mv = 3.7;
    off_p_mv = 1.2;
    wp_mv = '{-1.03, -1.96, -4.08, -7.85, -16.3};
    wn_mv = '{0.98, 2.03, 3.94, 8.1, 15.7};
    wnx_mv = 1.02;
    cmp_mv = 0.31;
    load_column();
    dut.set_gains(0.83, 0.88, 2000.0, 300.0, 300.0, 300.0, 60.0);
    gain_n = 0.83 / (1.0 + 660.0 / (2000.0 * 300.0));
    gain_p = 0.88 / (1.0 + 660.0 / (2000.0 * 300.0));
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    fork
      begin
        #20ms;
        $fatal(1, "logic_tb: the bench did not finish");
      end
    join_none
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    for (int k = 0; k < COLUMNS; k++) begin
      draw_column(k);
      load_column();
      dut.set_seed(1000 + k);
      calibrate($sformatf("column %0d", k));
      power_down(5);
    end

    nominal_column();
    dut.set_seed(7);
    calibrate("read column");
    read_row("dark read", 0.0, 0.0);
    read_row("lit read", 0.5, 0.4);

    // the monitor with test high as calibration ends, then from idle
    power_down(5);
    test = 1'b1;
    calibrate("monitor after ready");
    monitor("monitor after ready", 9);
    test = 1'b0;
    repeat (6) @(negedge clk);
    no_strobes("idle after the monitor", 40);
    read_row("read after the monitor", 0.3, 0.3);
    test = 1'b1;
    monitor("monitor from idle", 9);

    // en falling in the monitor, in calibration, in each half of a read
    power_down(7);
    test = 1'b0;
    calibrate("after en fell in the monitor");
    power_down(3);
    @(negedge clk) en = 1'b1;
    #10us;
    power_down(4);
    calibrate("after en fell in calibration");
    @(negedge clk) row_start = 1'b1;
    @(negedge clk) row_start = 1'b0;
    repeat (12) @(negedge clk);
    power_down(5);
    calibrate("after en fell in the n-well transfer of a read");
    @(negedge clk) row_start = 1'b1;
    @(negedge clk) row_start = 1'b0;
    repeat (35) @(negedge clk);
    power_down(5);
    calibrate("after en fell in the p+ transfer of a read");
    read_row("read after a fresh calibration", 0.5, 0.4);

    $display("checks_run = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
