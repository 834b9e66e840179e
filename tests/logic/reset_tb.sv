// Reset test of the column logic: every output must be 0 or 1 from the first clock of reset,
// whatever the inputs do, and stay known after release.
`timescale 1ns / 1ps

module reset_tb;
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic row_start = 1'bx;
  logic test = 1'bx;
  logic cmp = 1'bx;
  wire ready, rst_req, cal, az, fb, cn, cp, win, boost, caz, csel, clatch, sample_n, sample_p;
  wire [5:0] code;
  integer unknown = 0;
  integer checks = 0;
  integer recalibration_failures = 0;
  logic ready_early = 1'b0;

  column_logic dut (.*);

  always #50 clk = ~clk;

  wire [19:0] outputs = {ready, code, rst_req, cal, az, fb, cn, cp, win, boost, caz, csel, clatch,
                         sample_n, sample_p};

  task automatic check_outputs();
    checks = checks + 1;
    for (int i = 0; i < 20; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown = unknown + 1;
    end
  endtask

  initial begin
    #20 rst_n = 1'b0;
    #1 check_outputs();
    repeat (3) @(negedge clk) check_outputs();
    // release with defined inputs, then run through start-up and two calibration cycles
    row_start = 1'b0;
    test = 1'b0;
    cmp = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (100) @(negedge clk) begin
      cmp = $random;
      check_outputs();
    end
    // reset again in the middle of calibration, as en falling does; the next release must
    // start a new calibration from the start-up wait and raise ready only at its end
    rst_n = 1'b0;
    #1 check_outputs();
    if (ready !== 1'b0) recalibration_failures = recalibration_failures + 1;
    @(negedge clk) rst_n = 1'b1;
    repeat (200) @(negedge clk) begin
      if (ready !== 1'b0) ready_early = 1;
      check_outputs();
    end
    repeat (40) @(negedge clk) check_outputs();
    if (ready_early || ready !== 1'b1) recalibration_failures = recalibration_failures + 1;
    $display("checks = %0d", checks);
    $display("recalibration_failures = %0d", recalibration_failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
