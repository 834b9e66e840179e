// Runs the column model from a parameter file:
//   vvp -n column_model.vvp +params=PATH +mode=offset|gain [+seed=N]
// offset: the real logic calibrates from reset at 10 MHz, then a dark read gives both residuals.
// gain: after calibration, a dark and a lit read of both junctions give each read's gain.
`timescale 1ns / 1ps

module column_run;
  localparam real VREF = 1.4;
  // reset levels of the row driver, V
  localparam real VRST_N = 2.6;
  localparam real VRST_P = 0.5;
  // integrating-node swing of the lit read, V
  localparam real SWING = 0.5;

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

  column_model column (.*);

  always #50 clk = ~clk;

  // the row driver resets the selected row on rst_req
  always @(posedge rst_req) begin
    node_n = VRST_N;
    node_p = VRST_P;
  end

  string path;
  string mode;
  integer seed;
  real sample_n_v;
  real sample_p_v;
  real dark_n_v;
  real dark_p_v;
  logic [5:0] final_code;

  function automatic real absolute(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic calibrate();
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) en = 1'b1;
    fork
      wait (ready === 1'b1);
      begin
        #30us;
        $fatal(1, "column_run: no ready within 30 us of enable");
      end
    join_any
    disable fork;
    final_code = code;
  endtask

  // one row read; the nodes start from their reset levels moved by the given swings
  task automatic read_row(input real swing_n, input real swing_p);
    @(negedge clk);
    node_n = VRST_N - swing_n;
    node_p = VRST_P + swing_p;
    row_start = 1'b1;
    @(negedge clk) row_start = 1'b0;
    fork
      begin
        @(posedge sample_n) sample_n_v = vout;
        @(posedge sample_p) sample_p_v = vout;
      end
      begin
        #10us;
        $fatal(1, "column_run: a row read gave no samples within 10 us");
      end
    join_any
    disable fork;
    repeat (10) @(negedge clk);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "column_run: no +params=PATH");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "column_run: no +mode=offset or +mode=gain");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    column.load_parameters(path);
    column.set_seed(seed);
    if (mode == "offset") begin
      column.require_offsets();
      calibrate();
      read_row(0.0, 0.0);
      $display("code = %0d", final_code);
      $display("untrimmed_n_mv = %.4f", column.off_n_mv);
      $display("untrimmed_p_mv = %.4f", column.off_p_mv);
      $display("residual_n_mv = %.4f", 1.0e3 * (sample_n_v - VREF));
      $display("residual_p_mv = %.4f", 1.0e3 * (sample_p_v - VREF));
    end else if (mode == "gain") begin
      column.require_gains();
      column.zero_offsets_not_given();
      calibrate();
      read_row(0.0, 0.0);
      dark_n_v = sample_n_v;
      dark_p_v = sample_p_v;
      read_row(SWING, SWING);
      $display("gain_n = %.6f", absolute(sample_n_v - dark_n_v) / SWING);
      $display("gain_p = %.6f", absolute(sample_p_v - dark_p_v) / SWING);
    end else begin
      $fatal(1, "column_run: unknown mode %s", mode);
    end
    $finish(0);
  end
endmodule
