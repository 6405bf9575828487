`timescale 1ps / 1ps
module cahow_run;

  localparam int WarmUp = 8;
  localparam time HalfPeriod = 12500;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       test = 1'b0;
  logic [4:0] force_code = '0;
  real        vin = 0.0;
  logic [9:0] code;
  logic [4:0] stage1_code;
  logic [5:0] stage2_code;
  logic       valid;

  cahow_model dut (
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

  always #HalfPeriod clk = ~clk;

  real    inputs[$];
  logic       tests[$];
  logic [4:0] forces[$];

  task automatic read_stimulus(input string path);
    integer file, count, line_number, test_value, force_value;
    string line, extra;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "stimulus: cannot open %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      extra = "";
      count = $sscanf(line, "%f %d %d %s", value, test_value, force_value, extra);
      if (count <= 0 && extra == "") begin
        for (int i = 0; i < line.len(); i++)
          if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
            $fatal(1, "stimulus: %s line %0d unparsable", path, line_number);
        continue;
      end
      if (count != 3) $fatal(1, "stimulus: %s line %0d unparsable", path, line_number);
      if (test_value < 0 || test_value > 1 || force_value < 0 || force_value > 31)
        $fatal(1, "stimulus: %s line %0d out of range", path, line_number);
      inputs.push_back(value);
      tests.push_back(test_value[0]);
      forces.push_back(force_value[4:0]);
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "stimulus: %s holds no conversion", path);
  endtask

  // conversion c takes line c - WarmUp; its outputs appear at P7 of conversion c + 1
  initial begin : run
    string stimulus_path, out_path;
    integer out, line, total;
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out");
    read_stimulus(stimulus_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_path);

    vin = inputs[0];
    test = tests[0];
    force_code = forces[0];
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    total = WarmUp + inputs.size() + 1;
    for (int conversion = 0; conversion < total; conversion++) begin
      do begin
        @(posedge clk);
        #1;
      end while (dut.ctrl.period != 4'd0);
      line = conversion - WarmUp;
      if (line >= inputs.size()) line = inputs.size() - 1;
      if (line < 0) line = 0;
      vin = inputs[line];
      test = tests[line];
      force_code = forces[line];

      do begin
        @(posedge clk);
        #1;
      end while (dut.ctrl.period != 4'd7);
      line = conversion - 1 - WarmUp;
      if (line >= 0 && line < inputs.size())
        $fwrite(out, "%0d %.9e %0d %0d %0d %0d %.9e\n", line, inputs[line], code, stage1_code,
                stage2_code, valid, dut.residue);
    end
    $fclose(out);
    $finish;
  end

endmodule
