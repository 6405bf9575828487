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

  assign pd_analog = pd;
  assign c1_clk = clk & c1_en;
  assign c2_clk = clk & c2_en;
  assign decision1 = test_q ? force_q[4 - (period - 4'd5)] : c1_out;
  assign corrected = $signed({2'b00, d1_hold, 5'b00000}) + $signed({6'b000000, d2_code}) - 12'sd16;
  assign warmup = after_pd ? PowerDownWarmup[3:0] : ResetWarmup[3:0];

  // sequencer, parked at P15 in reset and power-down
  // after_pd picks the longer warm-up. It is set on every rising edge with pd high, so a reset
  // released while pd is still high also ends with the warm-up of a power-down.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period   <= 4'd15;
      running  <= 1'b0;
      warm     <= '0;
      after_pd <= 1'b0;
      amp      <= 1'b0;
    end else if (pd) begin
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
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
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
        valid <= (warm == warmup);
      end
    end
  end

endmodule
