// Real-number model of one alncolumntrim column around the real column_logic. The always-on
// cells gate the clock with en, hold the logic in reset until two gated clocks after en rises
// and clamp its outputs low while en is low. The CDS amplifier, the trim DAC and the comparator
// follow the switch phases as equations: each junction's transfer with its follower, Cs/Cf, the
// summing node's parasitic and the OTA's finite gain, each transfer's offset at code 32, the
// sign-magnitude DAC's unit weights in the window, and the comparator's offset and seeded
// decision noise at each strobe.
`timescale 1ns / 1ps

module column_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       row_start,
    input  logic       test,
    input  real        node_n,    // integrating nodes of the selected pixel, V
    input  real        node_p,
    input  real        vcmp,      // comparator reference, V
    output real        vout,      // CDS output, V
    output logic       cmp,
    output logic       ready,
    output logic [5:0] code,
    output logic       rst_req,
    output logic       cal,
    output logic       az,
    output logic       fb,
    output logic       cn,
    output logic       cp,
    output logic       win,
    output logic       boost,
    output logic       caz,
    output logic       csel,
    output logic       clatch,
    output logic       sample_n,
    output logic       sample_p
);
  import column_params::*;

  // levels of the column's reference inputs, V
  localparam real VREF = 1.4;
  localparam real VCM = 1.0;
  // the DAC weights are given for a window of one 10 MHz clock
  localparam real WINDOW_NS = 100.0;

  // Decision noise, output-referred: the column output noise that the noise bench estimated
  // at slow_hot, 546.5 uV (the highest of its corners in the results of the CI run of 46062fc),
  // with the comparator's own 0.203 mV, the highest of the threshold bench's estimates from
  // .noise (fast_hot), in power.
  // The plan's 0.37 mV (design review of the plan, finding 9) took 0.31 mV for the column, which
  // the noise bench has since exceeded; one figure serves every corner, so the model takes the
  // worst one.
  localparam real DECISION_SIGMA_MV = 0.583;

  // parameters from the parameter file, output-referred offsets and weights in mV: each
  // transfer's offset with a code-32 window, and each DAC bit's step against code 32, the
  // sourcing PMOS bits (wp, negative), the sinking NMOS bits (wn, positive) and the extra
  // NMOS unit that the sinking half always adds (wnx)
  real off_n_mv = NOT_GIVEN;
  real off_p_mv = NOT_GIVEN;
  real wp_mv[0:4] = '{NOT_GIVEN, NOT_GIVEN, NOT_GIVEN, NOT_GIVEN, NOT_GIVEN};
  real wn_mv[0:4] = '{NOT_GIVEN, NOT_GIVEN, NOT_GIVEN, NOT_GIVEN, NOT_GIVEN};
  real wnx_mv = NOT_GIVEN;
  real cmp_mv = NOT_GIVEN;
  real a_sf_n = NOT_GIVEN;
  real a_sf_p = NOT_GIVEN;
  real a0 = NOT_GIVEN;
  real cs_n_ff = NOT_GIVEN;
  real cs_p_ff = NOT_GIVEN;
  real cf_ff = NOT_GIVEN;
  real csum_ff = NOT_GIVEN;

  integer noise_seed = 1;

  // always-on cells: plain AND clock gate, reset synchroniser on the gated clock
  logic clk_gated;
  logic arst_n;
  logic sync1;
  logic logic_rst_n;

  assign clk_gated = clk & en;
  // always_comb evaluates once at time 0 after the flops wait, so the first low reaches them
  always_comb arst_n = en & rst_n;

  always_ff @(posedge clk_gated or negedge arst_n) begin
    if (!arst_n) begin
      sync1 <= 1'b0;
      logic_rst_n <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      logic_rst_n <= sync1;
    end
  end

  // logic on its switched ground
  logic l_ready, l_rst_req, l_cal, l_az, l_fb, l_cn, l_cp, l_win, l_boost, l_caz, l_csel, l_clatch;
  logic l_sample_n, l_sample_p;
  logic [5:0] l_code;

  column_logic sequencer (
      .clk(clk_gated),
      .rst_n(logic_rst_n),
      .row_start(row_start),
      .test(test),
      .cmp(cmp),
      .ready(l_ready),
      .code(l_code),
      .rst_req(l_rst_req),
      .cal(l_cal),
      .az(l_az),
      .fb(l_fb),
      .cn(l_cn),
      .cp(l_cp),
      .win(l_win),
      .boost(l_boost),
      .caz(l_caz),
      .csel(l_csel),
      .clatch(l_clatch),
      .sample_n(l_sample_n),
      .sample_p(l_sample_p)
  );

  // output clamps. With en low the footer leaves the logic's ground floating, so its outputs
  // are unknown until the clamps. A process, since Icarus lets a continuous assign glitch
  // through x as en rises.
  wire [19:0] logic_outputs = {l_ready, l_code, l_rst_req, l_cal, l_az, l_fb, l_cn, l_cp, l_win,
                               l_boost, l_caz, l_csel, l_clatch, l_sample_n, l_sample_p};
  logic [19:0] powered_outputs;

  always_comb begin
    powered_outputs = en ? logic_outputs : 20'bx;
    {ready, code, rst_req, cal, az, fb, cn, cp, win, boost, caz, csel, clatch, sample_n,
     sample_p} = powered_outputs & {20{en}};
  end

  // closed-loop gain from an integrating node to vout, V/V
  real gain_n;
  real gain_p;
  assign gain_n = (cs_n_ff / cf_ff) * a_sf_n / (1.0 + (cs_n_ff + cf_ff + csum_ff) / (a0 * cf_ff));
  assign gain_p = (cs_p_ff / cf_ff) * a_sf_p / (1.0 + (cs_p_ff + cf_ff + csum_ff) / (a0 * cf_ff));

  // DAC charge of one window against code 32, output-referred:
  //   dac(c) = c5 ? sum c_i wp_i : wnx + sum (1 - c_i) wn_i
  function automatic real dac_mv_of(input logic [5:0] value);
    dac_mv_of = value[5] ? 0.0 : wnx_mv;
    for (int i = 0; i < 5; i++) dac_mv_of += value[5] ? real'(value[i]) * wp_mv[i]
                                                       : real'(!value[i]) * wn_mv[i];
  endfunction

  // output change of a junction's transfer, V. A column that has not moved adds nothing, so a
  // calibration (every pixel in reset) runs on a file of offsets alone.
  function automatic real transfer(input real gain, input real node_step);
    if (node_step == 0.0) return 0.0;
    return -gain * node_step;
  endfunction

  // sampling: each Cs holds its node's level from whichever opens first, its own switch or the
  // OTA's unity-gain switch
  real held_n = 0.0;
  real held_p = 0.0;

  always @(az, cn, cp, node_n, node_p) begin
    if (az && cn) held_n = node_n;
    if (az && cp) held_p = node_p;
  end

  // a transfer: the OTA out of unity gain with Cf closed around it
  logic transferring;
  assign transferring = fb && !az;

  // The p+ transfer is the one without Cs_n, and keeps its own switch charges.
  real transfer_offset_mv = 0.0;
  real dac_mv = 0.0;
  realtime transfer_start = 0;
  realtime window_start = 0;

  always @(posedge transferring) begin
    transfer_offset_mv = cn ? off_n_mv : off_p_mv;
    dac_mv = 0.0;
    transfer_start = $realtime;
  end

  // the DAC current flows into the summing node for the window's length
  always @(posedge win) window_start = $realtime;

  always @(negedge win) begin
    if (transferring) begin
      dac_mv += dac_mv_of(code) * ($realtime - (window_start > transfer_start ? window_start
                                                                              : transfer_start))
                / WINDOW_NS;
    end
  end

  // output: 0 V powered down, the OTA's input level in unity gain and until Cf closes,
  // then vref plus the transfer's offset, the DAC charge and each connected junction's step
  assign vout = !en ? 0.0
              : !transferring ? VCM
              : VREF + 1.0e-3 * (transfer_offset_mv + dac_mv)
                + (cn ? transfer(gain_n, node_n - held_n) : 0.0)
                + (cp ? transfer(gain_p, node_p - held_p) : 0.0);

  always @(vout) begin
    if (vout != vout)
      $fatal(1, "column_model: vout is not a number at %0.1f ns; a needed parameter is absent",
             $realtime);
  end

  // comparator: with the input parked at vcmp (csel low) or the latch-side plates clamped (caz)
  // the latch sees only its own offset and noise
  real noise_mv = 0.0;
  // the latch as power-down leaves it
  logic decision = 1'b0;

  always @(posedge clatch or negedge en) begin
    if (!en) begin
      decision <= 1'b0;
    end else begin
      noise_mv = DECISION_SIGMA_MV * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
      decision <= ((csel && !caz) ? 1.0e3 * (vout - vcmp) : 0.0) - cmp_mv + noise_mv > 0.0;
    end
  end

  assign cmp = decision & en;

  // parameters

  task automatic set_parameter(input string path, input string name, input real value);
    if (name == "off_n_mv" && off_n_mv != off_n_mv) off_n_mv = value;
    else if (name == "off_p_mv" && off_p_mv != off_p_mv) off_p_mv = value;
    else if (name == "wp0_mv" && wp_mv[0] != wp_mv[0]) wp_mv[0] = value;
    else if (name == "wp1_mv" && wp_mv[1] != wp_mv[1]) wp_mv[1] = value;
    else if (name == "wp2_mv" && wp_mv[2] != wp_mv[2]) wp_mv[2] = value;
    else if (name == "wp3_mv" && wp_mv[3] != wp_mv[3]) wp_mv[3] = value;
    else if (name == "wp4_mv" && wp_mv[4] != wp_mv[4]) wp_mv[4] = value;
    else if (name == "wn0_mv" && wn_mv[0] != wn_mv[0]) wn_mv[0] = value;
    else if (name == "wn1_mv" && wn_mv[1] != wn_mv[1]) wn_mv[1] = value;
    else if (name == "wn2_mv" && wn_mv[2] != wn_mv[2]) wn_mv[2] = value;
    else if (name == "wn3_mv" && wn_mv[3] != wn_mv[3]) wn_mv[3] = value;
    else if (name == "wn4_mv" && wn_mv[4] != wn_mv[4]) wn_mv[4] = value;
    else if (name == "wnx_mv" && wnx_mv != wnx_mv) wnx_mv = value;
    else if (name == "cmp_mv" && cmp_mv != cmp_mv) cmp_mv = value;
    else if (name == "a_sf_n" && a_sf_n != a_sf_n) a_sf_n = value;
    else if (name == "a_sf_p" && a_sf_p != a_sf_p) a_sf_p = value;
    else if (name == "a0" && a0 != a0) a0 = value;
    else if (name == "cs_n_ff" && cs_n_ff != cs_n_ff) cs_n_ff = value;
    else if (name == "cs_p_ff" && cs_p_ff != cs_p_ff) cs_p_ff = value;
    else if (name == "cf_ff" && cf_ff != cf_ff) cf_ff = value;
    else if (name == "csum_ff" && csum_ff != csum_ff) csum_ff = value;
    else $fatal(1, "column_model: %s gives %s, which is unknown or given twice", path, name);
  endtask

  // reads every `name = value` line of the file; a missing file or a garbled line is fatal
  task automatic load_parameters(input string path);
    integer file;
    integer line_number;
    int kind;
    string line;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "column_model: cannot open the parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      parse_line(line, kind, name, value);
      if (kind == GARBLED)
        $fatal(1, "column_model: %s line %0d cannot be parsed: %s", path, line_number, trim(line));
      if (kind == ENTRY) set_parameter(path, name, value);
    end
    $fclose(file);
  endtask

  task automatic require(input string name, input real value);
    if (value != value) $fatal(1, "column_model: the parameter file does not give %s", name);
  endtask

  task automatic require_offsets();
    require("off_n_mv", off_n_mv);
    require("off_p_mv", off_p_mv);
    for (int i = 0; i < 5; i++) require($sformatf("wp%0d_mv", i), wp_mv[i]);
    for (int i = 0; i < 5; i++) require($sformatf("wn%0d_mv", i), wn_mv[i]);
    require("wnx_mv", wnx_mv);
    require("cmp_mv", cmp_mv);
  endtask

  // gains and capacitances are magnitudes, so a sign slip in a deck must not pass as a gain
  task automatic require_positive(input string name, input real value);
    require(name, value);
    if (!(value > 0.0)) $fatal(1, "column_model: %s is %g, and must be positive", name, value);
  endtask

  task automatic require_gains();
    require_positive("a_sf_n", a_sf_n);
    require_positive("a_sf_p", a_sf_p);
    require_positive("a0", a0);
    require_positive("cs_n_ff", cs_n_ff);
    require_positive("cs_p_ff", cs_p_ff);
    require_positive("cf_ff", cf_ff);
    require_positive("csum_ff", csum_ff);
  endtask

  // for a gain run, whose figure is the difference of two reads, which no offset enters
  task automatic zero_offsets_not_given();
    if (off_n_mv != off_n_mv) off_n_mv = 0.0;
    if (off_p_mv != off_p_mv) off_p_mv = 0.0;
    for (int i = 0; i < 5; i++) if (wp_mv[i] != wp_mv[i]) wp_mv[i] = 0.0;
    for (int i = 0; i < 5; i++) if (wn_mv[i] != wn_mv[i]) wn_mv[i] = 0.0;
    if (wnx_mv != wnx_mv) wnx_mv = 0.0;
    if (cmp_mv != cmp_mv) cmp_mv = 0.0;
  endtask

  task automatic set_offsets(input real off_n, input real off_p, input real comparator);
    off_n_mv = off_n;
    off_p_mv = off_p;
    cmp_mv = comparator;
  endtask

  // one DAC weight, mV: kind "p" for a sourcing bit, "n" for a sinking bit, "x" for the extra
  // sinking unit (bit ignored)
  task automatic set_weight(input byte kind, input int bit_index, input real value);
    if (kind == "p") wp_mv[bit_index] = value;
    else if (kind == "n") wn_mv[bit_index] = value;
    else if (kind == "x") wnx_mv = value;
    else $fatal(1, "column_model: no DAC weight of kind %c", kind);
  endtask

  task automatic set_gains(input real follower_n, input real follower_p, input real open_loop,
                           input real cs_n, input real cs_p, input real cf, input real csum);
    a_sf_n = follower_n;
    a_sf_p = follower_p;
    a0 = open_loop;
    cs_n_ff = cs_n;
    cs_p_ff = cs_p;
    cf_ff = cf;
    csum_ff = csum;
  endtask

  task automatic set_seed(input integer seed);
    noise_seed = seed;
  endtask

endmodule
