`timescale 1ps / 1ps

// d_cosim's Icarus shim handles ports of at most 32 bits, so the outputs are split into
// the controls of the analog cells and the code outputs
module cahow_cosim (
    input  wire [10:0] din,
    output wire [24:0] ctl,
    output wire [21:0] result
);

  logic       smp, c1_clk, amp, c2_clk, pd_analog, valid;
  logic [4:0] d1_set, d1_bit, d2_set, d2_bit, stage1_code;
  logic [5:0] stage2_code;
  logic [9:0] code;

  cahow_ctrl ctrl (
      .clk        (din[10]),
      .rst_n      (din[9]),
      .pd         (din[8]),
      .test       (din[7]),
      .force_code (din[6:2]),
      .c1_out     (din[1]),
      .c2_out     (din[0]),
      .smp        (smp),
      .c1_clk     (c1_clk),
      .d1_set     (d1_set),
      .d1_bit     (d1_bit),
      .amp        (amp),
      .c2_clk     (c2_clk),
      .d2_set     (d2_set),
      .d2_bit     (d2_bit),
      .pd_analog  (pd_analog),
      .code       (code),
      .stage1_code(stage1_code),
      .stage2_code(stage2_code),
      .valid      (valid)
  );

  // outputs leave together one picosecond after the edge
  assign #1 ctl = {smp, c1_clk, d1_set, d1_bit, amp, c2_clk, d2_set, d2_bit, pd_analog};
  assign #1 result = {code, stage1_code, stage2_code, valid};

endmodule
