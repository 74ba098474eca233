// Mudlin loop model testbench
`timescale 1ps/1fs

module mudlin_tb;
  localparam integer COUNT = 31;
  localparam integer REQUIRED = 28;
  localparam integer PINNED_LIMIT = 1000;

  string names [0:COUNT-1] = '{
    "cycles", "seed", "period_s", "steps", "duty", "k0", "k1_prime", "g1", "g2", "resonator",
    "ideal_ugf1_hz", "ideal_ugf2_hz", "a0_1", "a0_2", "gbw1_hz", "gbw2_hz", "swing1_v", "swing2_v",
    "offset_v", "decision_s", "dac_rise_s", "dac_fall_s", "dac_level", "noise_vrms",
    "dc", "amplitude", "frequency_hz", "phase_rad", "step_cycle", "step_dc", "summary_start_cycle"};

  // Names from REQUIRED on may be left out, which leaves them at zero: no step, and a summary
  // of the whole run
  real values [0:COUNT-1];
  bit seen [0:COUNT-1];

  logic clock = 1'b0;
  logic bit_out;
  integer cycles, step_cycle, summary_start_cycle;
  real step_dc;
  real period_ps, high_ps, first_ps;
  string parameter_path, bits_path, summary_path;
  integer bits_file, summary_file;
  integer written = 0;
  integer pinned_cycles = 0;

  mudlin_model model (.clock(clock), .bit_out(bit_out));

  function automatic integer find(string name);
    for (int k = 0; k < COUNT; k++) if (names[k] == name) return k;
    return -1;
  endfunction

  function automatic real value_of(string name);
    return values[find(name)];
  endfunction

  function automatic integer whole(string name);
    real value;
    value = value_of(name);
    if (value != $floor(value) || value < -2147483648.0 || value > 2147483647.0)
      $fatal(1, "%s = %g is not a whole number", name, value);
    return $rtoi(value);
  endfunction

  task automatic read_parameters(string path);
    integer file, length, index, fields;
    string line, name, equals, rest;
    real value;
    int number = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open the parameter file %s", path);
    while (!$feof(file)) begin
      length = $fgets(line, file);
      if (length == 0) break;
      number++;

      // Skip blank lines and comments
      if ($sscanf(line, "%s", name) < 1) continue;
      if (name.substr(0, 0) == "#") continue;

      // Take exactly name = value
      name = "";
      equals = "";
      fields = $sscanf(line, "%s %s %f %s", name, equals, value, rest);
      if (fields != 3 || equals != "=")
        $fatal(1, "%s line %0d does not read 'name = value': %s", path, number, line);
      if (value != value || value > 1.0e300 || value < -1.0e300)
        $fatal(1, "%s line %0d: %s is not finite", path, number, name);
      index = find(name);
      if (index < 0) $fatal(1, "%s line %0d: unknown parameter %s", path, number, name);
      if (seen[index]) $fatal(1, "%s line %0d: %s is given twice", path, number, name);
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(file);
    for (int k = 0; k < REQUIRED; k++)
      if (!seen[k]) $fatal(1, "%s has no value for %s", path, names[k]);
  endtask

  task automatic configure_model();
    cycles = whole("cycles");
    if (cycles < 1) $fatal(1, "cycles = %0d must be positive", cycles);
    model.seed = whole("seed");
    model.steps = whole("steps");
    model.period_s = value_of("period_s");
    model.duty = value_of("duty");
    model.k0 = value_of("k0");
    model.k1_prime = value_of("k1_prime");
    model.g1 = value_of("g1");
    model.g2 = value_of("g2");
    model.resonator = value_of("resonator");
    model.ideal_ugf1_hz = value_of("ideal_ugf1_hz");
    model.ideal_ugf2_hz = value_of("ideal_ugf2_hz");
    model.a0_1 = value_of("a0_1");
    model.a0_2 = value_of("a0_2");
    model.gbw1_hz = value_of("gbw1_hz");
    model.gbw2_hz = value_of("gbw2_hz");
    model.swing1_v = value_of("swing1_v");
    model.swing2_v = value_of("swing2_v");
    model.offset_v = value_of("offset_v");
    model.decision_s = value_of("decision_s");
    model.dac_rise_s = value_of("dac_rise_s");
    model.dac_fall_s = value_of("dac_fall_s");
    model.dac_level = value_of("dac_level");
    model.noise_vrms = value_of("noise_vrms");
    model.dc = value_of("dc");
    model.amplitude = value_of("amplitude");
    model.frequency_hz = value_of("frequency_hz");
    model.phase_rad = value_of("phase_rad");
    step_cycle = whole("step_cycle");
    step_dc = value_of("step_dc");
    summary_start_cycle = whole("summary_start_cycle");
    if (step_cycle < 0 || step_cycle >= cycles)
      $fatal(1, "step_cycle = %0d lies outside 0 to cycles - 1", step_cycle);
    if (summary_start_cycle < 0 || summary_start_cycle >= cycles)
      $fatal(1, "summary_start_cycle = %0d lies outside 0 to cycles - 1", summary_start_cycle);
    model.configure();
  endtask

  // Write the bit retimed at the last falling edge and check the loop once a cycle
  always @(posedge clock) if ($realtime > first_ps && written < cycles) begin
    if ($isunknown(bit_out)) $fatal(1, "BIT is unknown at bit %0d", written);
    if (model.x1 != model.x1 || model.x2 != model.x2)
      $fatal(1, "a loop state is not a number at bit %0d", written);
    $fdisplay(bits_file, "%0d", bit_out);
    written++;

    // Count cycles with a state at its limit while the input lies inside full scale
    if ((model.clipped1 || model.clipped2) && model.u <= 1.0 && model.u >= -1.0)
      pinned_cycles++;
    else
      pinned_cycles = 0;
    if (pinned_cycles > PINNED_LIMIT)
      $fatal(1, "the loop runs away: a state has sat at its limit for %0d cycles by bit %0d",
             pinned_cycles, written);
  end

  // Restart the summary's peaks and clip counts
  task automatic restart_summary();
    model.peak_x1 = 0.0;
    model.peak_x2 = 0.0;
    model.clip_count_1 = 0;
    model.clip_count_2 = 0;
  endtask

  initial begin
    if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "no +params=PATH");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "no +bits=PATH");
    if (!$value$plusargs("summary=%s", summary_path)) $fatal(1, "no +summary=PATH");
    read_parameters(parameter_path);
    configure_model();
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "can't write %s", bits_path);

    // Run cycles periods from the first rising edge, then one more rising edge for the last bit
    period_ps = model.period_s * 1.0e12;
    high_ps = model.duty * period_ps;
    first_ps = period_ps;
    for (int n = 0; n < cycles; n++) begin
      #(first_ps + n * period_ps - $realtime) clock = 1'b1;

      // Move the input and restart the summary half a model step after the edge, between
      // the model's steps, so that both take effect exactly at the edge
      if (n > 0 && (n == step_cycle || n == summary_start_cycle)) begin
        #(0.5 * model.step_ps);
        if (n == step_cycle) model.dc = step_dc;
        if (n == summary_start_cycle) restart_summary();
      end
      #(first_ps + n * period_ps + high_ps - $realtime) clock = 1'b0;
    end
    #(first_ps + cycles * period_ps - $realtime) clock = 1'b1;
    #(0.5 * high_ps);
    $fclose(bits_file);
    if (written != cycles) $fatal(1, "wrote %0d bits of %0d", written, cycles);

    summary_file = $fopen(summary_path, "w");
    if (summary_file == 0) $fatal(1, "can't write %s", summary_path);
    $fdisplay(summary_file, "cycles = %0d", written);
    $fdisplay(summary_file, "peak_x1 = %.6g", model.peak_x1);
    $fdisplay(summary_file, "peak_x1_v = %.6g", model.peak_x1 * model.SCALE1);
    $fdisplay(summary_file, "peak_x2 = %.6g", model.peak_x2);
    $fdisplay(summary_file, "peak_x2_v = %.6g", model.peak_x2 * model.SCALE2);
    $fdisplay(summary_file, "clip_count = %0d", model.clip_count_1 + model.clip_count_2);
    $fdisplay(summary_file, "clip_count_1 = %0d", model.clip_count_1);
    $fdisplay(summary_file, "clip_count_2 = %0d", model.clip_count_2);
    $fclose(summary_file);
    $finish;
  end
endmodule
