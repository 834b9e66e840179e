// Switch-order test of the column logic through calibration, the monitor straight after it,
// two row reads and the monitor again from idle.
// Counts every clock edge that breaks one of these rules:
//   the comparator input returns to its park (csel falls) only while the latch-side plates
//     are clamped (caz), in this clock and the one before;
//   the plates are released only while the input is parked, a clock before it is selected;
//   the latch resets (clatch falls) only while the plates are clamped;
//   the CDS output does not move (az, fb, cn, cp) while the input is selected and the plates free;
//   Cf closes (fb rises) only after the amplifier has left unity gain (az low a clock before);
//   Cs_n leaves (cn falls) only while Cf is open, at least two clocks before Cf closes.
`timescale 1ns / 1ps

module sequence_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic row_start = 1'b0;
  logic test = 1'b0;
  logic cmp = 1'b0;
  wire ready, rst_req, cal, az, fb, cn, cp, win, boost, caz, csel, clatch, sample_n, sample_p;
  wire [5:0] code;
  integer violations = 0;
  integer edges = 0;
  integer strobes = 0;
  integer cn_openings = 0;
  integer clocks_since_cn_open = 99;

  column_logic dut (.*);

  always #50 clk = ~clk;

  // values during the previous clock
  logic p_caz = 1'b1, p_csel = 1'b0, p_az = 1'b0, p_fb = 1'b0, p_cn = 1'b0, p_cp = 1'b0;
  logic p_clatch = 1'b0;

  task automatic violation(input string rule);
    violations = violations + 1;
    if (violations <= 10) $display("violation at %0d ns: %s", $time, rule);
  endtask

  always @(negedge clk) begin
    edges = edges + 1;
    if (clatch && !p_clatch) strobes = strobes + 1;
    if (!csel && p_csel && !(caz && p_caz)) violation("input parked with the plates free");
    if (csel && !p_csel && (caz || p_caz)) violation("input selected within a clock of the release");
    if (!caz && p_caz && (csel || p_csel)) violation("plates released with the input selected");
    if (p_csel && !p_caz && {az, fb, cn, cp} !== {p_az, p_fb, p_cn, p_cp})
      violation("output moved under a free latch");
    if (!clatch && p_clatch && !(caz && p_caz)) violation("latch reset with the plates free");
    if (fb && !p_fb && p_az) violation("Cf closed straight from unity gain");
    if (!cn && p_cn) begin
      cn_openings = cn_openings + 1;
      clocks_since_cn_open = 0;
      if (fb || p_fb) violation("Cs_n left with Cf closed");
    end else if (clocks_since_cn_open < 99) begin
      clocks_since_cn_open = clocks_since_cn_open + 1;
    end
    if (fb && !p_fb && !cn && clocks_since_cn_open < 2) violation("Cf closed within a clock of Cs_n leaving");
    {p_caz, p_csel, p_az, p_fb, p_cn, p_cp, p_clatch} = {caz, csel, az, fb, cn, cp, clatch};
  end

  initial begin
    #120 rst_n = 1'b1;
    fork
      forever @(posedge clk) cmp = $random;
    join_none
    repeat (200) @(negedge clk);
    test = 1'b1;
    wait (ready === 1'b1);
    repeat (40) @(negedge clk);
    test = 1'b0;
    repeat (10) @(negedge clk);
    repeat (2) begin
      row_start = 1'b1;
      @(negedge clk) row_start = 1'b0;
      repeat (60) @(negedge clk);
    end
    test = 1'b1;
    repeat (80) @(negedge clk);
    test = 1'b0;
    repeat (20) @(negedge clk);
    // 7 calibration strobes and at least 8 in each monitor
    if (strobes < 23) violation("too few latch strobes");
    if (cn_openings != 2) violation("expected one Cs_n opening in each p+ transfer");
    $display("edges = %0d", edges);
    $display("strobes = %0d", strobes);
    $display("order_violations = %0d", violations);
    $finish;
  end
endmodule
