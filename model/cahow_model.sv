`timescale 1ps / 1ps
module cahow_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       test,
    input  logic [4:0] force_code,
    input  real        vin,
    output logic [9:0] code,
    output logic [4:0] stage1_code,
    output logic [5:0] stage2_code,
    output logic       valid
);

  // parameters, nominal unless +model_params names a file
  integer seed = 1;
  real vrefp = 1.3;
  real vrefn = 0.5;
  real vcm = 0.9;

  real samp_gain = 1.0;
  real samp_k2 = 0.0;
  real samp_k3 = 0.0;
  real input_noise_v = 0.0;

  // capacitors in farads, side 0 the p side: stage-1 halves a and b of weights 0 to 4 and
  // of the dummy (index 5), stage-2 switched halves and fixed half, and the top-plate
  // parasitics; the sigma of a capacitor C is cap_match * sqrt(C)
  real c1_nominal[0:1][0:5][0:1];
  real c1_top[0:1] = '{0.0, 0.0};
  real cf_f = 187.2e-15;
  real sum_parasitic_f = 0.0;
  real c2_nominal[0:1][0:5];
  real c2_top[0:1] = '{0.0, 0.0};
  real cap_match = 0.0;

  real comp1_offset_v = 0.0;
  real comp1_kickback_v = 0.0;
  real comp1_noise_v = 0.0;
  real comp2_offset_v = 0.0;
  real comp2_noise_v = 0.0;

  real ota_gain = 1.0e9;
  real ota_offset_v = 0.0;
  real amp_start_v = 0.0;
  real amp_settle_frac = 0.0;
  real amp_k2 = 0.0;
  real amp_k3 = 0.0;
  real amp_range_v = 0.8;

  // product logic
  logic       smp, c1_clk, amp, c2_clk, pd_analog;
  logic [4:0] d1_set, d1_bit, d2_set, d2_bit;
  logic       c1_out = 1'b0;
  logic       c2_out = 1'b0;

  cahow_ctrl ctrl (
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

  // drawn capacitors: index 0 is the p side, 1 the n side; weight 5 of stage 1 is the dummy
  real c1_cap[0:1][0:5][0:1];
  real c1_total[0:1];
  real cf_cap[0:1];
  real c2_switched[0:1][0:4];
  real c2_fixed[0:1];
  real c2_total[0:1];

  real vsampled;
  real residue = 0.0;
  real residue_held = 0.0;
  integer state;

  function automatic real uniform();
    integer draw;
    draw = $random(state);
    return (real'(draw & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // a capacitor with its mismatch
  function automatic real draw(input real nominal);
    return nominal + cap_match * $sqrt(nominal < 0.0 ? -nominal : nominal) * gauss();
  endfunction

  // capacitor names: c1_<side><weight><half>_f with weight 0 to 4 or d for the dummy,
  // c2_<side><weight>_f with weight 0 to 4 or fixed, c1_top_<side>_f and c2_top_<side>_f
  function automatic bit capacitor(input string name, input real value);
    int side, weight, half;
    if (name.len() < 7 || name.substr(0, 2) != "c1_" && name.substr(0, 2) != "c2_") return 0;
    side = name.substr(0, 6) == "c1_top_" || name.substr(0, 6) == "c2_top_" ? 7 : 3;
    if (name[side] == "p") side = 0;
    else if (name[side] == "n") side = 1;
    else return 0;
    if (name == "c1_top_p_f" || name == "c1_top_n_f") c1_top[side] = value;
    else if (name == "c2_top_p_f" || name == "c2_top_n_f") c2_top[side] = value;
    else if (name.len() == 11 && name.substr(0, 1) == "c2" && name.substr(4, 10) == "fixed_f")
      c2_nominal[side][5] = value;
    else begin
      if (name[4] == "d") weight = 5;
      else if (name[4] >= "0" && name[4] <= "4") weight = name[4] - "0";
      else return 0;
      if (name.len() == 8 && name.substr(0, 1) == "c1" && name.substr(6, 7) == "_f" && weight < 6) begin
        if (name[5] == "a") half = 0;
        else if (name[5] == "b") half = 1;
        else return 0;
        c1_nominal[side][weight][half] = value;
      end
      else if (name.len() == 7 && name.substr(0, 1) == "c2" && name.substr(5, 6) == "_f" && weight < 5)
        c2_nominal[side][weight] = value;
      else return 0;
    end
    return 1;
  endfunction

  // ideal arrays of 23.4 fF and 5.4 fF half units
  task automatic nominal_arrays();
    int stage1_units[0:5] = '{1, 2, 4, 8, 16, 1};
    int stage2_units[0:5] = '{1, 2, 4, 8, 16, 33};
    for (int side = 0; side < 2; side++)
      for (int weight = 0; weight < 6; weight++) begin
        for (int half = 0; half < 2; half++) c1_nominal[side][weight][half] = stage1_units[weight] * 23.4e-15;
        c2_nominal[side][weight] = stage2_units[weight] * 5.4e-15;
      end
  endtask

  task automatic read_params(input string path);
    integer file, count, line_number;
    string line, name, extra;
    real value;
    int hash;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      hash = -1;
      for (int i = 0; i < line.len(); i++)
        if (hash < 0 && line[i] == "#") hash = i;
      if (hash == 0) line = "";
      else if (hash > 0) line = line.substr(0, hash - 1);
      name = "";
      extra = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 && name == "") continue;
      if (count != 2) $fatal(1, "model parameters: %s line %0d unparsable", path, line_number);
      if (name == "seed") begin
        if (value != $rtoi(value)) $fatal(1, "model parameters: %s line %0d seed not an integer", path, line_number);
        seed = $rtoi(value);
      end
      else if (name == "vrefp") vrefp = value;
      else if (name == "vrefn") vrefn = value;
      else if (name == "vcm") vcm = value;
      else if (name == "samp_gain") samp_gain = value;
      else if (name == "samp_k2") samp_k2 = value;
      else if (name == "samp_k3") samp_k3 = value;
      else if (name == "input_noise_v") input_noise_v = value;
      else if (name == "cf_f") cf_f = value;
      else if (name == "sum_parasitic_f") sum_parasitic_f = value;
      else if (name == "cap_match") cap_match = value;
      else if (name == "comp1_offset_v") comp1_offset_v = value;
      else if (name == "comp1_kickback_v") comp1_kickback_v = value;
      else if (name == "comp1_noise_v") comp1_noise_v = value;
      else if (name == "comp2_offset_v") comp2_offset_v = value;
      else if (name == "comp2_noise_v") comp2_noise_v = value;
      else if (name == "ota_gain") ota_gain = value;
      else if (name == "ota_offset_v") ota_offset_v = value;
      else if (name == "amp_start_v") amp_start_v = value;
      else if (name == "amp_settle_frac") amp_settle_frac = value;
      else if (name == "amp_k2") amp_k2 = value;
      else if (name == "amp_k3") amp_k3 = value;
      else if (name == "amp_range_v") amp_range_v = value;
      else if (!capacitor(name, value))
        $fatal(1, "model parameters: %s line %0d unknown name %s", path, line_number, name);
    end
    $fclose(file);
  endtask

  // parameters, then the capacitor draws in a fixed order
  initial begin : setup
    string path;
    nominal_arrays();
    if ($value$plusargs("model_params=%s", path)) read_params(path);
    state = seed;
    for (int side = 0; side < 2; side++) begin
      c1_total[side] = 0.0;
      for (int weight = 0; weight < 6; weight++)
        for (int half = 0; half < 2; half++) begin
          c1_cap[side][weight][half] = draw(c1_nominal[side][weight][half]);
          c1_total[side] += c1_cap[side][weight][half];
        end
    end
    for (int side = 0; side < 2; side++) cf_cap[side] = draw(cf_f);
    for (int side = 0; side < 2; side++) begin
      c2_total[side] = 0.0;
      for (int weight = 0; weight < 5; weight++) begin
        c2_switched[side][weight] = draw(c2_nominal[side][weight]);
        c2_total[side] += c2_switched[side][weight];
      end
      c2_fixed[side] = draw(c2_nominal[side][5]);
      c2_total[side] += c2_fixed[side];
    end
  end

  // stage-1 bottom-plate level of one half
  function automatic real level1(input int side, input int weight, input int half);
    if (weight == 5 || !d1_set[weight]) return half == 0 ? vrefp : vrefn;
    return (d1_bit[weight] ^ (side == 1)) ? vrefp : vrefn;
  endfunction

  // stage-1 side input, sampled differential input split about vcm
  function automatic real side_input(input int side, input real differential);
    return side == 0 ? vcm + differential / 2.0 : vcm - differential / 2.0;
  endfunction

  // charge of one side against its sampled input, which sets its top plate and its residue
  function automatic real charge1(input int side);
    real sum;
    sum = 0.0;
    for (int weight = 0; weight < 6; weight++)
      for (int half = 0; half < 2; half++)
        sum += c1_cap[side][weight][half] * (side_input(side, vsampled) - level1(side, weight, half));
    return sum;
  endfunction

  // stage-1 top plates referred to the input: vin less the DAC level
  function automatic real stage1_difference();
    real top_p, top_n;
    top_p = -charge1(0) / (c1_total[0] + c1_top[0]);
    top_n = -charge1(1) / (c1_total[1] + c1_top[1]);
    return (top_n - top_p) / stage1_attenuation();
  endfunction

  // sampling path
  always @(negedge smp) begin : sampling
    real x;
    x = vin;
    vsampled = samp_gain * x + samp_k2 * x * x + samp_k3 * x * x * x;
    if (input_noise_v != 0.0) vsampled += input_noise_v * gauss();
  end

  // decision trace when +trace names a file: each decision's top-plate difference, its
  // threshold there, the top-plate difference a volt at the converter's input, and the output
  integer trace = 0;
  integer samples = 0;
  integer residue_sample = -1;
  integer step1 = 0;
  integer step2 = 0;

  initial begin : trace_file
    string path;
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0) $fatal(1, "cannot write the trace %s", path);
    end
  end

  // top-plate difference per volt at the converter's input
  function automatic real stage1_attenuation();
    return (c1_total[0] + c1_total[1]) / (c1_total[0] + c1_total[1] + c1_top[0] + c1_top[1]);
  endfunction

  function automatic real stage2_attenuation();
    return (c2_total[0] + c2_total[1]) / (c2_total[0] + c2_total[1] + c2_top[0] + c2_top[1]);
  endfunction

  function automatic real stage1_scale();
    return samp_gain * stage1_attenuation();
  endfunction

  // feedback factor of the residue amplifier
  function automatic real amplifier_beta();
    return (cf_cap[0] + cf_cap[1]) /
        (cf_cap[0] + cf_cap[1] + c1_total[0] + c1_total[1] + c1_top[0] + c1_top[1] +
         2.0 * sum_parasitic_f);
  endfunction

  // through the residue amplifier's small-signal gain
  function automatic real stage2_scale();
    real gain;
    gain = (c1_total[0] + c1_total[1]) / (cf_cap[0] + cf_cap[1]) /
        (1.0 + 1.0 / (ota_gain * amplifier_beta()))
        * (1.0 - amp_settle_frac);
    return samp_gain * gain * stage2_attenuation();
  endfunction

  always @(negedge smp) begin : trace_sample
    if (trace != 0) $fdisplay(trace, "sample %0d %.9e", samples, vin);
    samples++;
    step1 = 0;
  end

  always @(negedge amp) begin : trace_residue
    residue_sample = samples - 1;
    step2 = 0;
  end

  // comp1's threshold at the input. Once weights are decided, comp1's kickback at its clock
  // edge leaves a difference on the top plates before it resolves, so the transistors switch
  // away from the DAC level. Weight 16 decided low moves the threshold by comp1_kickback_v,
  // and every decided weight adds its share by capacitance, with the sign of its decision.
  function automatic real comp1_threshold();
    real imbalance;
    imbalance = 0.0;
    for (int weight = 0; weight < 5; weight++)
      if (d1_set[weight])
        imbalance += (d1_bit[weight] ? -1.0 : 1.0) *
            (c1_cap[0][weight][0] + c1_cap[0][weight][1] + c1_cap[1][weight][0] + c1_cap[1][weight][1]);
    return comp1_offset_v + comp1_kickback_v * imbalance /
        (c1_cap[0][4][0] + c1_cap[0][4][1] + c1_cap[1][4][0] + c1_cap[1][4][1]);
  endfunction

  // comp1: c1_out high when the input lies above the DAC level
  always @(posedge c1_clk) begin : comp1
    real x, threshold;
    threshold = comp1_threshold();
    x = stage1_difference() - threshold;
    if (comp1_noise_v != 0.0) x -= comp1_noise_v * gauss();
    c1_out <= !pd_analog && x > 0.0;
    if (trace != 0)
      $fdisplay(trace, "c1 %0d %0d %.9e %.9e %.9e %0d", samples - 1, step1,
                stage1_difference() * stage1_attenuation(), threshold * stage1_attenuation(),
                stage1_scale(), !pd_analog && x > 0.0);
    step1++;
  end

  // residue amplifier at the end of amplify; residue is outn - outp, positive when the input
  // lies above the DAC level
  always @(negedge amp) begin : amplifier
    real ideal, beta, final_value, ending;
    ideal = charge1(0) / cf_cap[0] - charge1(1) / cf_cap[1];
    beta = amplifier_beta();
    final_value = ideal / (1.0 + 1.0 / (ota_gain * beta)) + ota_offset_v / beta;
    ending = final_value + (amp_start_v - final_value) * amp_settle_frac;
    ending += amp_k2 * ending * ending + amp_k3 * ending * ending * ending;
    if (ending > amp_range_v) ending = amp_range_v;
    if (ending < -amp_range_v) ending = -amp_range_v;
    if (pd_analog) ending = 0.0;
    residue = ending;
    residue_held = ending;
  end

  // stage-2 bottom-plate level of the switched half of one weight
  function automatic real level2(input int side, input int weight);
    if (!d2_set[weight]) return vrefn;
    return (d2_bit[weight] ^ (side == 0)) ? vrefp : vrefn;
  endfunction

  // stage-2 top plates referred to the residue
  function automatic real stage2_difference();
    real top[0:1];
    real sampled;
    for (int side = 0; side < 2; side++) begin
      sampled = side == 0 ? vcm - residue_held / 2.0 : vcm + residue_held / 2.0;
      top[side] = c2_fixed[side] * (vrefn - sampled);
      for (int weight = 0; weight < 5; weight++)
        top[side] += c2_switched[side][weight] * (level2(side, weight) - sampled);
      top[side] /= c2_total[side] + c2_top[side];
    end
    return (top[0] - top[1]) / stage2_attenuation();
  endfunction

  // comp2: c2_out high when the residue lies above the DAC level
  always @(posedge c2_clk) begin : comp2
    real x;
    x = stage2_difference() - comp2_offset_v;
    if (comp2_noise_v != 0.0) x -= comp2_noise_v * gauss();
    c2_out <= !pd_analog && x > 0.0;
    if (trace != 0) begin
      $fdisplay(trace, "c2 %0d %0d %.9e %.9e %.9e %0d", residue_sample, step2,
                stage2_difference() * stage2_attenuation(), comp2_offset_v * stage2_attenuation(),
                stage2_scale(), !pd_analog && x > 0.0);
      if (step2 == 0) $fdisplay(trace, "residue %0d %.9e", residue_sample, residue_held);
    end
    step2++;
  end

endmodule
