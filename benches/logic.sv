`timescale 1ps / 1ps
module logic_bench;

  localparam time Period = 25000;
  localparam real Lsb = 1.6 / 1024;
  localparam real HalfScale = 0.8;
  localparam int ResetWarmup = 2;
  localparam int PowerDownWarmup = 8;
  localparam int PowerDownPeriods = 16;
  localparam int Cases = 16;
  localparam int Slots = 4;
  localparam int MaxConversions = 1000;

  typedef enum {Exact, WithinOne} tolerance_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       test = 1'b0;
  logic [4:0] force_code = 5'd0;
  real        vin = 0.0;
  logic [9:0] code;
  logic [4:0] stage1_code;
  logic [5:0] stage2_code;
  logic       valid;

  cahow_model model (
      .clk        (clk),
      .rst_n      (rst_n),
      .pd         (pd),
      .test       (test),
      .force_code (force_code),
      .vin        (vin),
      .code       (code),
      .stage1_code(stage1_code),
      .stage2_code(stage2_code),
      .valid      (valid)
  );

  always #(Period / 2) clk = ~clk;

  // expected codes of an ideal converter

  function automatic int clip(int value, int low, int high);
    return value < low ? low : value > high ? high : value;
  endfunction

  function automatic real centre(int code_value);
    return (code_value + 0.5) * Lsb - HalfScale;
  endfunction

  function automatic int floor_int(real value);
    return $rtoi($floor(value));
  endfunction

  function automatic int ideal_stage1(real v);
    return clip(floor_int((v + HalfScale) / 0.05), 0, 31);
  endfunction

  // stage 2 spans twice the ideal residue around the stage-1 DAC level -0.775 + 0.05 D1
  function automatic int ideal_stage2(real v, int d1);
    return clip(floor_int((v + 0.775 - 0.05 * d1) / Lsb + 32), 0, 63);
  endfunction

  function automatic int corrected(int d1, int d2);
    return clip(32 * d1 + d2 - 16, 0, 1023);
  endfunction

  function automatic real ideal_code(real v);
    real value = (v + HalfScale) / Lsb - 0.5;
    return value < 0.0 ? 0.0 : value > 1023.0 ? 1023.0 : value;
  endfunction

  // failures

  int    failures = 0;
  string case_names[Cases];
  int    case_failures[Cases];
  int    case_codes[Cases];
  int    case_count = 0;
  int    case_index = 0;

  task automatic fail(int index, string message);
    failures++;
    case_failures[index]++;
    $display("FAIL %s: %s", case_names[index], message);
  endtask

  // The bench's own sequencer, from the plan: P0 starts at the first rising edge after the
  // release, test and force_code are taken at P4, vin is sampled at the falling edge of P4,
  // and the code of conversion n comes with valid at P7 of conversion n + 1. The analog is
  // off from the rise of pd until the first rising edge more than 16 periods after its fall,
  // and the sequencer is parked at every rising edge that finds it off.

  bit         running = 0;
  int         phase = 15;
  int         conversion = -1;
  int         warmup = ResetWarmup;
  bit         strobe = 0;
  bit         test_p4;
  logic [4:0] force_p4;
  int         sample_conversion[Slots];
  real        sample_vin[Slots];
  bit         sample_test[Slots];
  logic [4:0] sample_force[Slots];
  int         sample_case[Slots];
  tolerance_t sample_tolerance[Slots];
  tolerance_t tolerance = Exact;
  event       period_start;
  event       conversion_start;
  bit         analog_off = 0;
  bit         parked_off = 0;
  time        pd_fall = 0;

  // test and force_code for each period of a conversion, applied on falling edges
  bit         toggling = 0;
  bit         test_plan[16];
  logic [4:0] force_plan[16];

  always @(negedge rst_n) begin
    running = 0;
    phase = 15;
    warmup = ResetWarmup;
    strobe = 0;
    if (!pd)
      analog_off = 0;
  end

  // pd wins over rst_n
  always @(posedge pd)
    analog_off = 1;

  always @(negedge pd) begin
    pd_fall = $time;
    if (!rst_n)
      analog_off = 0;
  end

  always @(posedge clk) begin
    strobe = rst_n && running && phase == 6 && conversion >= warmup && !analog_off;
    parked_off = analog_off;
    if (!rst_n) begin
    end else if (analog_off) begin
      running = 0;
      phase = 15;
      warmup = PowerDownWarmup;
    end else if (!running) begin
      running = 1;
      phase = 0;
      conversion = 0;
      foreach (sample_conversion[i])
        sample_conversion[i] = -1;
    end else begin
      phase = (phase + 1) % 16;
      if (phase == 0)
        conversion++;
    end
    if (analog_off && !pd && $time - pd_fall > PowerDownPeriods * Period)
      analog_off = 0;
    if (running && phase == 4) begin
      test_p4 = test;
      force_p4 = force_code;
    end
    ->period_start;
    if (running && phase == 0)
      ->conversion_start;
  end

  always @(negedge clk) begin
    if (running && phase == 4) begin
      sample_conversion[conversion % Slots] = conversion;
      sample_vin[conversion % Slots] = vin;
      sample_test[conversion % Slots] = test_p4;
      sample_force[conversion % Slots] = force_p4;
      sample_case[conversion % Slots] = case_index;
      sample_tolerance[conversion % Slots] = tolerance;
    end
    if (toggling) begin
      test = test_plan[phase];
      force_code = force_plan[phase];
    end
  end

  // checks, 1 ns after each edge

  always @(clk) begin
    int owner;
    #1000;
    owner = sample_conversion[conversion % Slots] == conversion ? sample_case[conversion % Slots] : case_index;
    if (valid !== strobe)
      fail(owner, $sformatf("valid is %b in P%0d of conversion %0d after the release, %b expected (warm-up %0d)",
                            valid, phase, conversion, strobe, warmup));
    if (clk && strobe)
      check_code(conversion - 1);
    if (model.pd_analog !== analog_off)
      fail(owner, $sformatf("pd_analog is %b, %b expected", model.pd_analog, analog_off));
    if (parked_off)
      check_parked("after a rising edge");
  end

  // power-down

  time analog_rise;
  bit  analog_rose = 0;

  task automatic check_parked(string when);
    if ({model.smp, model.amp, model.c1_clk, model.c2_clk} !== 4'b0000)
      fail(case_index, $sformatf("%s with pd_analog high: smp %b, amp %b, c1_clk %b, c2_clk %b",
                                 when, model.smp, model.amp, model.c1_clk, model.c2_clk));
  endtask

  always @(posedge pd) begin
    #1000;
    if (model.pd_analog !== 1'b1)
      fail(case_index, $sformatf("pd_analog is %b 1 ns after the rise of pd", model.pd_analog));
  end

  always @(posedge model.smp or posedge model.amp or posedge model.c1_clk or posedge model.c2_clk) begin
    #100;
    if (parked_off)
      check_parked("a rise");
  end

  always @(posedge model.pd_analog) begin
    analog_rise = $time;
    analog_rose = 1;
  end

  // only rst_n may end a power-down early
  always @(negedge model.pd_analog) begin
    if (analog_rose && rst_n && $time - analog_rise < PowerDownPeriods * Period)
      fail(case_index, $sformatf("pd_analog high for %0t ps only", $time - analog_rise));
    if (analog_rose && rst_n && $time - pd_fall < PowerDownPeriods * Period)
      fail(case_index, $sformatf("pd_analog falls %0t ps after pd", $time - pd_fall));
  end

  task automatic check_code(int index);
    real   v;
    int    slot, name, d1, d2, expected;
    string where;

    slot = index % Slots;
    if (index < 0 || sample_conversion[slot] != index) begin
      fail(case_index, $sformatf("valid in conversion %0d, whose input was never sampled", index + 1));
      return;
    end
    v = sample_vin[slot];
    name = sample_case[slot];
    case_codes[name]++;
    where = $sformatf("conversion %0d (vin %+.6f V, test %0d, force_code %0d)", index, v,
                      sample_test[slot], sample_force[slot]);
    if ($isunknown({code, stage1_code, stage2_code})) begin
      fail(name, $sformatf("%s: unknown output, code %b, stage1_code %b, stage2_code %b", where,
                           code, stage1_code, stage2_code));
      return;
    end

    // the correction holds whatever the stages decided
    if (code != corrected(stage1_code, stage2_code))
      fail(name, $sformatf("%s: code %0d is not 32 x %0d + %0d - 16, clipped", where, code,
                           stage1_code, stage2_code));

    // A DC level sits at a code centre, half an LSB from both transitions, so its codes must be
    // exact. A sine sample can lie next to a transition, where the small errors that the
    // nominal model keeps (finite OTA gain) may move it by one code.
    d1 = sample_test[slot] ? sample_force[slot] : ideal_stage1(v);
    d2 = ideal_stage2(v, d1);
    expected = corrected(d1, d2);
    if (sample_tolerance[slot] == Exact) begin
      if (stage1_code != d1)
        fail(name, $sformatf("%s: stage1_code %0d, %0d expected", where, stage1_code, d1));
      if (stage2_code != d2)
        fail(name, $sformatf("%s: stage2_code %0d, %0d expected", where, stage2_code, d2));
      if (code != expected)
        fail(name, $sformatf("%s: code %0d, %0d expected", where, code, expected));
    end else if (code > ideal_code(v) + 1.0 || code < ideal_code(v) - 1.0) begin
      fail(name, $sformatf("%s: code %0d, %.2f +- 1 expected", where, code, ideal_code(v)));
    end
  endtask

  // stimulus

  int random_state = 1;

  function automatic int random_below(int limit);
    random_state = random_state * 1103515245 + 12345;
    return ((random_state >>> 8) & 32'h7fffff) % limit;
  endfunction

  task automatic begin_case(string name);
    case_index = case_count;
    case_names[case_index] = name;
    case_codes[case_index] = 0;
    case_failures[case_index] = 0;
    case_count++;
  endtask

  // one conversion whose input is set at P0, ahead of tracking
  task automatic convert(real level, tolerance_t kind = Exact);
    @(conversion_start);
    tolerance = kind;
    vin = level;
  endtask

  task automatic wait_phase(int target);
    @(period_start);
    while (!(running && phase == target))
      @(period_start);
  endtask

  task automatic some_levels(int count);
    repeat (count) convert(centre(random_below(1024)));
  endtask

  // the code centres on either side of every stage-1 threshold, mid-way between, and both ends
  task automatic dc_levels();
    int codes[$];
    begin_case("dc_levels");
    for (int c = 0; c < 4; c++)
      codes.push_back(c);
    for (int k = 0; k < 32; k++) begin
      codes.push_back(32 * k);
      codes.push_back(32 * k + 1);
      codes.push_back(32 * k + 15);
      codes.push_back(32 * k + 16);
      codes.push_back(32 * k + 30);
      codes.push_back(32 * k + 31);
    end
    for (int c = 1020; c < 1024; c++)
      codes.push_back(c);
    foreach (codes[i])
      convert(centre(codes[i]));
  endtask

  task automatic clipping();
    real levels[$];
    begin_case("clipping");
    levels = '{HalfScale + 0.5 * Lsb, 0.85, 1.0, 1.6, -HalfScale - 0.5 * Lsb, -0.85, -1.0, -1.6};
    foreach (levels[i])
      convert(levels[i]);
  endtask

  task automatic alternating();
    begin_case("alternating");
    repeat (6) begin
      convert(centre(1020));
      convert(centre(3));
    end
  endtask

  // -1 dBFS at 31/64 of the sample rate, updated every 1 ns so that a falling edge never
  // meets an update
  bit  sine_on = 0;
  time sine_start;

  always #1000 begin
    if (sine_on)
      vin = HalfScale * 10.0 ** (-1.0 / 20.0) *
            $sin(2.0 * 3.141592653589793 * (2.5e6 * 31.0 / 64.0) * ($realtime - sine_start) * 1e-12);
  end

  task automatic sine();
    begin_case("sine");
    @(conversion_start);
    tolerance = WithinOne;
    sine_start = $time;
    sine_on = 1;
    repeat (64) @(conversion_start);
    sine_on = 0;
    tolerance = Exact;
  endtask

  task automatic reset_mid_conversion();
    begin_case("reset");
    some_levels(2);
    wait_phase(9);
    #3000 rst_n = 1'b0;
    repeat (41) @(posedge clk);
    #7000 rst_n = 1'b1;
    some_levels(8);
  endtask

  task automatic power_down();
    begin_case("power_down");
    some_levels(2);
    wait_phase(12);
    #4000 pd = 1'b1;
    repeat (30) @(posedge clk);
    #6000 pd = 1'b0;
    some_levels(12);
  endtask

  // Pulses shorter than a period between two rising edges, the first while clk is low in P6,
  // whose code must not come out valid, the second while clk is high in P2, during sampling.
  task automatic power_down_short();
    begin_case("power_down_short");
    some_levels(2);
    wait_phase(6);
    #16000 pd = 1'b1;
    #5000 pd = 1'b0;
    some_levels(11);
    wait_phase(2);
    #3000 pd = 1'b1;
    #8000 pd = 1'b0;
    some_levels(11);
  endtask

  // a few periods, from P8 while clk is low, so that c1_clk would rise at the next edge
  task automatic power_down_periods();
    begin_case("power_down_periods");
    some_levels(2);
    wait_phase(8);
    #20000 pd = 1'b1;
    repeat (4) @(posedge clk);
    #9000 pd = 1'b0;
    some_levels(12);
  endtask

  // a reset with pd low ends the stretch of a short pulse, and the reset's warm-up applies
  task automatic reset_in_stretch();
    begin_case("reset_in_stretch");
    some_levels(2);
    wait_phase(3);
    #15000 pd = 1'b1;
    #6000 pd = 1'b0;
    repeat (5) @(posedge clk);
    #4000 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #7000 rst_n = 1'b1;
    some_levels(6);
  endtask

  // reset is released while pd is still high, so the longer warm-up applies
  task automatic power_down_in_reset();
    begin_case("power_down_in_reset");
    some_levels(2);
    wait_phase(5);
    #2000 pd = 1'b1;
    repeat (3) @(posedge clk);
    #3000 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #3000 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #5000 pd = 1'b0;
    some_levels(12);
  endtask

  // test flips in every period, except at P10 of every other conversion so that the value
  // taken at P4 changes too; force_code changes in every period
  task automatic test_toggle();
    bit level = 0;
    begin_case("test_toggle");
    for (int n = 0; n < 24; n++) begin
      @(conversion_start);
      for (int j = 0; j < 16; j++) begin
        if (!(j == 10 && n % 2 == 1))
          level = !level;
        test_plan[j] = level;
        force_plan[j] = random_below(32);
      end
      toggling = 1;
      tolerance = Exact;
      if (test_plan[3])
        vin = centre(32 * force_plan[3] + random_below(32));
      else
        vin = centre(random_below(1024));
    end
    @(conversion_start);
    toggling = 0;
    test = 1'b0;
    force_code = 5'd0;
  endtask

  // forced codes at both ends, with inputs in range and beyond it on both sides
  task automatic forced_codes();
    int  forced[2];
    real levels[$];
    begin_case("force_code");
    forced = '{0, 31};
    foreach (forced[i]) begin
      levels = '{centre(32 * forced[i]), centre(32 * forced[i] + 9), centre(32 * forced[i] + 16),
                 centre(32 * forced[i] + 31), 0.0, 1.0, -1.0};
      foreach (levels[j]) begin
        convert(levels[j]);
        test = 1'b1;
        force_code = forced[i];
      end
    end
    @(conversion_start);
    test = 1'b0;
    force_code = 5'd0;
  endtask

  initial begin
    #(MaxConversions * 16 * Period);
    $fatal(1, "the stimulus did not end within %0d conversions", MaxConversions);
  end

  initial begin
    #(3 * Period + Period / 5) rst_n = 1'b1;
    begin_case("start-up");
    some_levels(3);
    dc_levels();
    clipping();
    alternating();
    sine();
    reset_mid_conversion();
    power_down();
    power_down_short();
    power_down_periods();
    reset_in_stretch();
    power_down_in_reset();
    test_toggle();
    forced_codes();
    begin_case("end");
    some_levels(2);

    for (int i = 0; i < case_count; i++) begin
      if (case_names[i] != "end" && case_codes[i] == 0)
        fail(i, "no code was checked");
      $display("%-20s %4d codes checked, %0d failures", case_names[i], case_codes[i], case_failures[i]);
    end
    $display("failures = %0d", failures);
    if ($test$plusargs("fail_exit") && failures != 0)
      $fatal(1, "the logic bench failed");
    $finish;
  end

endmodule
