// Calibration and readout sequencer of one alncolumntrim column.
// After reset it waits 40 clocks for the biases (boosting the DAC gate lines for the first 20),
// then runs seven CDS cycles with every pixel held in reset: six successive-approximation
// decisions of the 6-bit trim code, MSB first, and one cycle with the finished code. It then
// raises ready, reads a row of both junctions on row_start, and with test high keeps the
// calibrated output and strobes the comparator every five clocks so its threshold can be found.
// If test is already high as calibration ends, the monitor holds the last calibration transfer.
// The comparator's latch-side plates are clamped (caz) whenever its input or its latch may
// move them: the clamp closes a clock after the strobe starts and before the latch resets, and
// the input returns to its park a clock after that.
`timescale 1ns / 1ps

module column_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       row_start,
    input  logic       test,
    input  logic       cmp,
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

  // clocks of each phase
  localparam int WAIT_CLOCKS = 40;
  localparam int BOOST_CLOCKS = 20;
  localparam int SAMPLE_CLOCKS = 6;
  localparam int TRANSFER_CLOCKS = 20;
  localparam int CYCLE_CLOCKS = SAMPLE_CLOCKS + TRANSFER_CLOCKS;
  localparam int CAL_CYCLES = 7;
  localparam int P_PHASE_CLOCKS = 23;
  localparam int MONITOR_CLOCKS = 5;

  // monitor clocks: plates released, input selected, latch; the last clock clamps again
  // with the latch still set
  localparam int M_RELEASE = 1;
  localparam int M_SELECT = 2;
  localparam int M_LATCH = 3;

  // transfer clocks, counted from the end of sampling. The latch fires one clock before the
  // end of the transfer and stays set through it, so the plates are clamped again before the
  // latch resets and before the output returns to reset.
  localparam int T_AZ_OFF = 1;
  localparam int T_FB_ON = 2;
  localparam int T_RESET = 3;
  localparam int T_WINDOW = 8;
  localparam int T_CMP_RELEASE = 10;
  localparam int T_CMP_SEL = 11;
  localparam int T_STROBE = 18;
  localparam int T_LATCH = 18;

  // p+ transfer clocks: Cs_n leaves while the amplifier is still in unity gain,
  // two clocks before Cf closes, so the level shifters' skew cannot reorder them
  localparam int U_CN_OFF = 2;
  localparam int U_AZ_OFF = 3;
  localparam int U_FB_ON = 4;
  localparam int U_STEP = 5;

  typedef enum logic [2:0] {
    WAIT,
    CALIBRATE,
    IDLE,
    READ,
    MONITOR
  } state_t;

  state_t state;
  logic [6:0] count;
  logic [2:0] cycle;
  logic holding;

  // phase decode
  logic [6:0] t;
  logic [6:0] u;
  logic [6:0] m;
  logic in_sampling;
  logic in_p_phase;

  assign in_sampling = count < SAMPLE_CLOCKS;
  assign t = count - 7'(SAMPLE_CLOCKS);
  assign in_p_phase = count >= CYCLE_CLOCKS;
  assign u = count - 7'(CYCLE_CLOCKS);
  assign m = count;

  logic next_az, next_fb, next_cn, next_cp, next_win;
  logic next_caz, next_csel, next_clatch, next_rst_req, next_cal;
  logic next_sample_n, next_sample_p, next_boost;

  // n-well half of the switch sequence, shared by calibration, read and monitor
  task automatic n_sequence(input logic decide);
    if (in_sampling) begin
      next_az = 1'b1;
      next_cn = 1'b1;
      next_cp = 1'b1;
      next_caz = 1'b1;
    end else begin
      next_az = t < T_AZ_OFF;
      next_fb = t >= T_FB_ON;
      next_cn = 1'b1;
      next_rst_req = t == T_RESET || t == T_RESET + 1;
      next_win = t == T_WINDOW;
      next_caz = !(decide && t >= T_CMP_RELEASE && t <= T_LATCH);
      next_csel = decide && t >= T_CMP_SEL && t <= T_LATCH;
      next_clatch = decide && (t == T_LATCH || t == T_LATCH + 1);
    end
  endtask

  always_comb begin
    next_az = 1'b0;
    next_fb = 1'b0;
    next_cn = 1'b0;
    next_cp = 1'b0;
    next_win = 1'b0;
    next_caz = 1'b1;
    next_csel = 1'b0;
    next_clatch = 1'b0;
    next_rst_req = 1'b0;
    next_cal = 1'b0;
    next_sample_n = 1'b0;
    next_sample_p = 1'b0;
    next_boost = 1'b0;

    case (state)
      WAIT: begin
        next_cal = 1'b1;
        next_az = 1'b1;
        next_cn = 1'b1;
        next_cp = 1'b1;
        next_boost = count < BOOST_CLOCKS;
      end

      CALIBRATE: begin
        next_cal = 1'b1;
        n_sequence(1'b1);
      end

      IDLE: begin
        next_az = 1'b1;
        next_cn = 1'b1;
        next_cp = 1'b1;
      end

      READ: begin
        if (!in_p_phase) begin
          // comparator parked, so the read swing never reaches the latch
          n_sequence(1'b0);
          next_sample_n = !in_sampling && t == T_STROBE;
        end else begin
          next_az = u < U_AZ_OFF;
          next_fb = u >= U_FB_ON;
          next_cn = u < U_CN_OFF;
          next_cp = u >= U_STEP;
          next_win = u == U_STEP + (T_WINDOW - T_RESET);
          next_sample_p = u == U_STEP + (T_STROBE - T_RESET);
        end
      end

      MONITOR: begin
        next_cal = 1'b1;
        if (!holding) begin
          n_sequence(1'b0);
        end else begin
          // transfer state held, comparator strobed every MONITOR_CLOCKS
          next_fb = 1'b1;
          next_cn = 1'b1;
          next_caz = !(m >= M_RELEASE && m <= M_LATCH);
          next_csel = m >= M_SELECT && m <= M_LATCH;
          next_clatch = m == M_LATCH || m == M_LATCH + 1;
        end
      end

      default: ;
    endcase

    // the input stays selected for one clock after the plates are clamped again
    if (!caz) next_csel = 1'b1;
  end

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT;
      count <= '0;
      cycle <= '0;
      holding <= 1'b0;
      code <= 6'b100000;
      ready <= 1'b0;
    end else begin
      count <= count + 1'b1;
      case (state)
        WAIT: begin
          if (count == WAIT_CLOCKS - 1) begin
            state <= CALIBRATE;
            count <= '0;
            cycle <= '0;
          end
        end

        CALIBRATE: begin
          // the latch strobe of cycle k is out during its last clock, and its
          // decision is taken at the end of clock 0 of cycle k+1. The last decision,
          // of cycle 6, only shows the finished code and changes nothing.
          if (count == 0 && cycle != 0) begin
            if (!cmp) code[6-cycle] <= 1'b0;
            if (cycle < 6) code[5-cycle] <= 1'b1;
          end
          if (count == CYCLE_CLOCKS - 1) begin
            count <= '0;
            if (cycle == CAL_CYCLES - 1) begin
              if (test) begin
                state <= MONITOR;
                holding <= 1'b1;
              end else begin
                state <= IDLE;
              end
              ready <= 1'b1;
            end else begin
              cycle <= cycle + 1'b1;
            end
          end
        end

        IDLE: begin
          count <= '0;
          if (row_start) state <= READ;
          else if (test) begin
            state <= MONITOR;
            holding <= 1'b0;
          end
        end

        READ: begin
          if (count == CYCLE_CLOCKS + P_PHASE_CLOCKS - 1) begin
            state <= IDLE;
            count <= '0;
          end
        end

        MONITOR: begin
          if (!holding && count == SAMPLE_CLOCKS + T_LATCH) begin
            holding <= 1'b1;
            count <= '0;
          end else if (holding && count == MONITOR_CLOCKS - 1) begin
            count <= '0;
            if (!test) begin
              state <= IDLE;
              holding <= 1'b0;
            end
          end
        end

        default: state <= WAIT;
      endcase
    end
  end

  // registered switch phases, so no decode glitch reaches a switch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {az, fb, cn, cp, win, csel, clatch} <= '0;
      caz <= 1'b1;
      {rst_req, cal, sample_n, sample_p, boost} <= '0;
    end else begin
      az <= next_az;
      fb <= next_fb;
      cn <= next_cn;
      cp <= next_cp;
      win <= next_win;
      caz <= next_caz;
      csel <= next_csel;
      clatch <= next_clatch;
      rst_req <= next_rst_req;
      cal <= next_cal;
      sample_n <= next_sample_n;
      sample_p <= next_sample_p;
      boost <= next_boost;
    end
  end

endmodule
