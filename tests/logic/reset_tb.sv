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
    // reset again in the middle of calibration
    rst_n = 1'b0;
    #1 check_outputs();
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
