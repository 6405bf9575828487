`timescale 1ps / 1ps
module logic_reset;

  localparam time Period = 25000;
  localparam int Conversions = 4;
  localparam int Bits = 47;
  localparam int Ports = 13;
  localparam int Listed = 20;

  logic       clk, rst_n, pd, test, c1_out, c2_out;
  logic [4:0] force_code;
  logic       smp, c1_clk, amp, c2_clk, pd_analog, valid;
  logic [4:0] d1_set, d1_bit, d2_set, d2_bit, stage1_code;
  logic [5:0] stage2_code;
  logic [9:0] code;

  cahow_ctrl dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .pd         (pd),
      .test       (test),
      .force_code (force_code),
      .c1_out     (c1_out),
      .c2_out     (c2_out),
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

  wire [Bits-1:0] observed = {smp, c1_clk, d1_set, d1_bit, amp, c2_clk, d2_set, d2_bit, pd_analog,
                              code, stage1_code, stage2_code, valid};

  string port_name [Ports];
  int    port_width[Ports];
  int    port_unknowns[Ports];
  int    unknown_outputs = 0;
  int    samples = 0;
  bit    clock_running;
  bit    counting = 0;
  bit    comparators_live = 0;
  string scenario;
  logic [15:0] lfsr = 16'hace1;

  initial begin
    port_name = '{"smp", "c1_clk", "d1_set", "d1_bit", "amp", "c2_clk", "d2_set", "d2_bit",
                  "pd_analog", "code", "stage1_code", "stage2_code", "valid"};
    port_width = '{1, 1, 5, 5, 1, 1, 5, 5, 1, 10, 5, 6, 1};
    foreach (port_unknowns[i]) port_unknowns[i] = 0;
  end

  // clock
  always #(Period / 2) if (clock_running) clk = ~clk;

  // comparators decide 2 ns after each rising edge
  always @(posedge clk) begin
    if (comparators_live) begin
      #2000;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      c1_out = lfsr[0];
      c2_out = lfsr[7];
    end
  end

  // every output bit, 1 ns after both clock edges
  always @(clk) begin
    if (counting) begin
      #1000;
      check_outputs();
    end
  end

  task automatic check_outputs();
    int bit_index = Bits - 1;
    samples++;
    for (int port = 0; port < Ports; port++) begin
      for (int index = port_width[port] - 1; index >= 0; index--) begin
        if ($isunknown(observed[bit_index])) begin
          if (unknown_outputs < Listed)
            $display("unknown: %s, %0t ps, %s[%0d] = %b", scenario, $time, port_name[port], index,
                     observed[bit_index]);
          unknown_outputs++;
          port_unknowns[port]++;
        end
        bit_index--;
      end
    end
  endtask

  // Hold reset with every other input, the clock included, at one level, then release it with
  // defined inputs and watch the outputs for some conversions.
  task automatic reset_and_run(input logic level, input bit clock_during_reset, input bit test_level);
    string clock_mode;
    clock_mode = clock_during_reset ? "running" : "held";
    scenario = $sformatf("inputs %b in reset, clock %s, test %0d after", level, clock_mode, test_level);
    counting = 0;
    comparators_live = 0;
    rst_n = 1'b0;
    {pd, test, force_code, c1_out, c2_out} = {9{level}};
    if (!clock_during_reset) begin
      clock_running = 0;
      clk = level;
    end
    #(4 * Period);

    pd = 1'b0;
    test = test_level;
    force_code = 5'b10110;
    c1_out = 1'b0;
    c2_out = 1'b1;
    if (!clock_running) begin
      clk = 1'b0;
      clock_running = 1;
    end
    @(negedge clk);
    #(Period / 8);
    rst_n = 1'b1;
    counting = 1;
    comparators_live = 1;
    repeat (16 * Conversions) @(posedge clk);
    @(negedge clk);
    #(Period / 8);
  endtask

  initial begin
    clk = 1'b0;
    clock_running = 1;
    rst_n = 1'b1;
    #(Period);
    reset_and_run(1'bx, 0, 0);
    reset_and_run(1'bx, 1, 1);
    reset_and_run(1'b0, 0, 1);
    reset_and_run(1'b0, 1, 0);
    reset_and_run(1'b1, 0, 0);
    reset_and_run(1'b1, 1, 1);
    counting = 0;
    #(Period);

    for (int port = 0; port < Ports; port++)
      if (port_unknowns[port] != 0)
        $display("%s: %0d unknown bit samples", port_name[port], port_unknowns[port]);
    $display("checked %0d output bits at %0d clock edges after 6 resets", Bits, samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0 || samples == 0)
      $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
