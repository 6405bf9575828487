`timescale 1ps / 1ps
module cahow_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       test,
    input  logic [4:0] force_code,
    input  logic       c1_out,
    input  logic       c2_out,
    output logic       smp,
    output logic       c1_clk,
    output logic [4:0] d1_set,
    output logic [4:0] d1_bit,
    output logic       amp,
    output logic       c2_clk,
    output logic [4:0] d2_set,
    output logic [4:0] d2_bit,
    output logic       pd_analog,
    output logic [9:0] code,
    output logic [4:0] stage1_code,
    output logic [5:0] stage2_code,
    output logic       valid
);

  localparam int unsigned ResetWarmup = 2;
  localparam int unsigned PowerDownWarmup = 8;
  localparam int unsigned PowerDownEdges = 17;

  logic [3:0] period;
  logic       running;
  logic [3:0] warm;
  logic       after_pd;
  logic [3:0] warmup;
  logic       test_q;
  logic [4:0] force_q;
  logic [4:0] d1_hold;
  logic [5:0] d2_code;
  logic       c1_en, c2_en;
  logic       decision1;
  logic signed [11:0] corrected;
  logic       powered_down;
  logic [4:0] low_edges;
  logic       pd_clear_n;
  logic       controls_clear_n;

  assign pd_analog = powered_down;
  assign c1_clk = clk & c1_en;
  assign c2_clk = clk & c2_en;
  assign decision1 = test_q ? force_q[4 - (period - 4'd5)] : c1_out;
  assign corrected = $signed({2'b00, d1_hold, 5'b00000}) + $signed({6'b000000, d2_code}) - 12'sd16;
  assign warmup = after_pd ? PowerDownWarmup[3:0] : ResetWarmup[3:0];

  // power-down register
  // pd sets the register at once, so a pulse between two clock edges still powers the analog
  // down and parks the sequencer. It is cleared at the 17th rising edge with pd low, the first
  // more than 16 periods after pd fell, so the analog stays off for a whole conversion however
  // short the pulse. pd high overrides rst_n; with pd low, rst_n clears the register.
  assign pd_clear_n = rst_n | pd;

  always_ff @(posedge clk or posedge pd or negedge pd_clear_n) begin
    if (pd) begin
      powered_down <= 1'b1;
      low_edges    <= '0;
    end else if (!pd_clear_n) begin
      powered_down <= 1'b0;
      low_edges    <= '0;
    end else if (powered_down) begin
      if (low_edges == 5'(PowerDownEdges - 1))
        powered_down <= 1'b0;
      else
        low_edges <= low_edges + 5'd1;
    end
  end

  // powered_down rises asynchronously to clk. The sequencer registers may take the park at
  // the first edge after it or only at the next, where they all do, because it then stays high
  // for 16 more edges and the parked values are constants. valid also needs powered_down low
  // at the edge that registers a code, so a code is valid only if its last bit was taken
  // before pd rose, and a conversion that the power-down cut never gives a valid code. pd
  // falling near an edge only moves the end of the stretch by one period.

  // sequencer, parked at P15 in reset and power-down
  // after_pd picks the longer warm-up. It is set on every rising edge with powered_down high,
  // so a reset released while pd is still high also ends with the warm-up of a power-down.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period   <= 4'd15;
      running  <= 1'b0;
      warm     <= '0;
      after_pd <= 1'b0;
      amp      <= 1'b0;
    end else if (powered_down) begin
      period   <= 4'd15;
      running  <= 1'b0;
      warm     <= '0;
      after_pd <= 1'b1;
      amp      <= 1'b0;
    end else begin
      period  <= period + 4'd1;
      running <= 1'b1;
      if (running && period == 4'd15 && warm != warmup)
        warm <= warm + 4'd1;
      amp <= (period >= 4'd9 && period <= 4'd14);
    end
  end

  // falling-edge controls
  // Comparator decisions start on rising edges and their bits are registered on the next
  // falling edge, so both edges of clk are used. The clock-gate enables change while clk is low.
  // powered_down clears these at once, so no sampling or comparator clock follows its rise. A
  // comparator clock already high is cut short, and its decision is never used.
  assign controls_clear_n = rst_n & ~powered_down;

  always_ff @(negedge clk or negedge controls_clear_n) begin
    if (!controls_clear_n) begin
      smp   <= 1'b0;
      c1_en <= 1'b0;
      c2_en <= 1'b0;
    end else begin
      smp   <= running && period <= 4'd3;
      c1_en <= running && period >= 4'd4 && period <= 4'd8;
      c2_en <= running && period <= 4'd5;
    end
  end

  // stage-1 register
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d1_set <= '0;
      d1_bit <= '0;
    end else if (!running || period == 4'd1) begin
      d1_set <= '0;
      d1_bit <= '0;
    end else if (period >= 4'd5 && period <= 4'd9) begin
      d1_set[4 - (period - 4'd5)] <= 1'b1;
      d1_bit[4 - (period - 4'd5)] <= decision1;
    end
  end

  // stage-2 register
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d2_set  <= '0;
      d2_bit  <= '0;
      d2_code <= '0;
    end else if (!running || period == 4'd8) begin
      d2_set <= '0;
      d2_bit <= '0;
    end else if (period >= 4'd1 && period <= 4'd6) begin
      d2_code[6 - period] <= c2_out;
      if (period <= 4'd5) begin
        d2_set[5 - period] <= 1'b1;
        d2_bit[5 - period] <= c2_out;
      end
    end
  end

  // test mode, D1 holding register, outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_q      <= 1'b0;
      force_q     <= '0;
      d1_hold     <= '0;
      code        <= '0;
      stage1_code <= '0;
      stage2_code <= '0;
      valid       <= 1'b0;
    end else begin
      if (period == 4'd3) begin
        test_q  <= test;
        force_q <= force_code;
      end
      if (period == 4'd9)
        d1_hold <= d1_bit;
      valid <= 1'b0;
      if (running && period == 4'd6) begin
        stage1_code <= d1_hold;
        stage2_code <= d2_code;
        if (corrected < 0)
          code <= '0;
        else if (corrected > 12'sd1023)
          code <= 10'd1023;
        else
          code <= corrected[9:0];
        valid <= (warm == warmup) && !powered_down;
      end
    end
  end

endmodule
