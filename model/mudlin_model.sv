// Mudlin loop model
`timescale 1ps/1fs

module mudlin_model (
  input  logic clock,
  output logic bit_out = 1'b1
);
  localparam real PI = 3.14159265358979323846;
  localparam real FULL_SCALE = 0.25;
  localparam real REFERENCE = 1.0;
  localparam real SCALE1 = 0.25;
  localparam real SCALE2 = 0.05;
  localparam real BAND = 125.0e3;

  // Parameters, set by the testbench before configure
  integer steps, seed;
  real period_s, duty, k0, k1_prime, g1, g2, resonator;
  real ideal_ugf1_hz, ideal_ugf2_hz, a0_1, a0_2, gbw1_hz, gbw2_hz, swing1_v, swing2_v;
  real offset_v, decision_s, dac_rise_s, dac_fall_s, dac_level, noise_vrms;
  real dc, amplitude, frequency_hz, phase_rad;

  // Derived constants
  real step_s, step_ps, noise_sigma, omega, sine_gain, resonator_weight, dac2_weight;
  real limit1, limit2;
  real p1_vv, p1_vx, p1_xv, p1_xx, q1_v, q1_x;
  real p2_vv, p2_vx, p2_xv, p2_xx, q2_v, q2_x;
  integer noise_seed;

  // Time base
  event step, input_ready, x1_ready, sample;
  integer step_count = -1;
  bit at_rising_edge = 1'b0;
  real t0_ps, step_start_s, step_end_s;

  // Loop states in loop units, op-amp input errors v1 and v2 in volts
  real u = 0.0, noise = 0.0, d = 0.0;
  real v1 = 0.0, x1 = 0.0, x1_start = 0.0;
  real v2 = 0.0, x2 = 0.0;
  real y = 0.0;
  logic decision = 1'b1;
  real dac = 0.0, dac_before = 0.0, dac_edge_s = -1.0;

  // Peaks and clipping
  bit clipped1 = 1'b0, clipped2 = 1'b0;
  real peak_x1 = 0.0, peak_x2 = 0.0;
  integer clip_count_1 = 0, clip_count_2 = 0;

  // Step scratch, kept out of the always blocks because Icarus starts a thread for every
  // entry into a block with its own variables
  real error1, drive1, error2, drive2;

  // Exact step of an inverting integrator around a single-pole op-amp, with the
  // virtual-ground error v (V) and the output x as states:
  //   dv/dt = rate (r - load v) - dx/dt,  dx/dt = 2 pi gbw (v - x/a0)
  // where r is the input referred to the main input path and load is the summing node's
  // conductance over that path's. The matrix exponential stays exact however fast the
  // op-amp is against the step. The coefficients take r and x in loop units.
  task automatic discretize(input real rate, input real load, input real a0, input real gbw_hz,
                            input real input_scale, input real output_scale,
                            output real vv, output real vx, output real xv, output real xx,
                            output real qv, output real qx);
    real unity, pole, trace, determinant, fast, slow, split;
    real e_fast, e_slow, f_fast, f_slow, a_vv, a_vx, a_xv, a_xx;
    unity = 2.0 * PI * gbw_hz;
    pole = unity / a0;
    a_vv = -(rate * load + unity);
    a_vx = pole;
    a_xv = unity;
    a_xx = -pole;
    trace = a_vv + a_xx;
    determinant = rate * load * pole;
    fast = 0.5 * (trace - $sqrt(trace * trace - 4.0 * determinant));
    slow = determinant / fast;
    split = fast - slow;
    e_fast = $exp(fast * step_s);
    e_slow = $exp(slow * step_s);

    // Take (exp(s h) - 1)/s of the slow pole, which lies near zero, through sinh to keep
    // its digits
    f_fast = (e_fast - 1.0) / fast;
    f_slow = slow == 0.0 ? step_s : 2.0 * $sinh(0.5 * slow * step_s) * $exp(0.5 * slow * step_s) / slow;

    vv = (e_fast * (a_vv - slow) - e_slow * (a_vv - fast)) / split;
    vx = (e_fast - e_slow) * a_vx / split * output_scale;
    xv = (e_fast - e_slow) * a_xv / split / output_scale;
    xx = (e_fast * (a_xx - slow) - e_slow * (a_xx - fast)) / split;
    qv = rate * (f_fast * (a_vv - slow) - f_slow * (a_vv - fast)) / split * input_scale;
    qx = rate * (f_fast - f_slow) * a_xv / split * input_scale / output_scale;
  endtask

  task configure();
    if (steps < 32) $fatal(1, "steps = %0d, the model needs 32 or more a period", steps);
    if (duty < 0.45 || duty > 0.55) $fatal(1, "duty = %g lies outside 0.45 to 0.55", duty);
    if (period_s <= 0.0) $fatal(1, "period_s = %g must be positive", period_s);
    if (ideal_ugf1_hz <= 0.0 || ideal_ugf2_hz <= 0.0) $fatal(1, "unity-gain frequencies must be positive");
    if (a0_1 <= 0.0 || a0_2 <= 0.0) $fatal(1, "op-amp DC gains must be positive");
    if (gbw1_hz <= 0.0 || gbw2_hz <= 0.0) $fatal(1, "op-amp GBWs must be positive");
    if (swing1_v <= 0.0 || swing2_v <= 0.0) $fatal(1, "swings must be positive");
    if (g1 <= 0.0 || g2 <= 0.0) $fatal(1, "g1 and g2 must be positive");
    if (dac_level <= 0.0) $fatal(1, "dac_level = %g must be positive", dac_level);
    if (noise_vrms < 0.0) $fatal(1, "noise_vrms = %g is negative", noise_vrms);
    if (decision_s < 0.0 || decision_s >= period_s)
      $fatal(1, "decision_s = %g lies outside one period", decision_s);

    // Keep DAC edges half a period apart, one edge a step at most
    if (dac_rise_s < 0.0 || dac_rise_s >= 0.5 * period_s || dac_fall_s < 0.0 || dac_fall_s >= 0.5 * period_s)
      $fatal(1, "DAC delays must lie in 0 to half a period");

    step_s = period_s / steps;
    step_ps = step_s * 1.0e12;
    noise_sigma = noise_vrms / FULL_SCALE * $sqrt(0.5 / step_s / BAND);
    noise_seed = seed;
    omega = 2.0 * PI * frequency_hz;
    sine_gain = omega == 0.0 ? 1.0 : $sin(0.5 * omega * step_s) / (0.5 * omega * step_s);
    limit1 = swing1_v / SCALE1;
    limit2 = swing2_v / SCALE2;

    // Path weights against each integrator's input path, from the netlist's resistor ratios
    resonator_weight = resonator / g1;
    dac2_weight = k1_prime / g2;
    discretize(2.0 * PI * ideal_ugf1_hz, 1.0 + FULL_SCALE / REFERENCE + resonator_weight * FULL_SCALE / SCALE2,
               a0_1, gbw1_hz, FULL_SCALE, SCALE1, p1_vv, p1_vx, p1_xv, p1_xx, q1_v, q1_x);
    discretize(2.0 * PI * ideal_ugf2_hz, 1.0 + dac2_weight * SCALE1 / REFERENCE,
               a0_2, gbw2_hz, SCALE1, SCALE2, p2_vv, p2_vx, p2_xv, p2_xx, q2_v, q2_x);

    // Start from the last bit +1
    dac = dac_level;
    dac_before = dac_level;
  endtask

  // Time steps locked to each rising edge
  always @(posedge clock) begin
    if (step_count < 0) t0_ps = $realtime;
    for (int j = 0; j < steps; j++) begin
      if (j > 0) #(step_ps);
      at_rising_edge = j == 0;
      step_count = step_count + 1;
      -> step;
    end
  end

  // Input u = dc + amplitude sin(2 pi f t + phase), noise and DAC level d, each over the step
  always @(step) begin
    step_end_s = step_count * step_s;
    step_start_s = step_end_s - step_s;
    u = dc + amplitude * sine_gain * $sin(omega * (step_end_s - 0.5 * step_s) + phase_rad);
    if (noise_sigma > 0.0) noise = noise_sigma * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
    if (dac_edge_s <= step_start_s)
      d = dac;
    else if (dac_edge_s >= step_end_s)
      d = dac_before;
    else
      d = dac + (dac_before - dac) * (dac_edge_s - step_start_s) / step_s;
    -> input_ready;
  end

  // Integrator 1: dx1/dt = 2 pi ugf1 (u - d - (gr/g1) x2)
  always @(input_ready) begin
    if (step_count > 0) begin
      x1_start = x1;
      drive1 = u + noise - d - resonator_weight * x2;
      error1 = v1;
      v1 = p1_vv * error1 + p1_vx * x1 + q1_v * drive1;
      x1 = p1_xv * error1 + p1_xx * x1 + q1_x * drive1;

      // Hold a clipped output at its limit and move the excess onto the virtual ground,
      // which keeps the capacitor's charge
      clipped1 = 1'b0;
      if (x1 > limit1) begin
        clipped1 = 1'b1;
        v1 = v1 + (x1 - limit1) * SCALE1;
        x1 = limit1;
      end else if (x1 < -limit1) begin
        clipped1 = 1'b1;
        v1 = v1 + (x1 + limit1) * SCALE1;
        x1 = -limit1;
      end

      if (x1 > peak_x1) peak_x1 = x1;
      else if (-x1 > peak_x1) peak_x1 = -x1;
      if (clipped1) clip_count_1++;
    end
    -> x1_ready;
  end

  // Integrator 2: dx2/dt = 2 pi ugf2 (0.25/0.05) (x1 - (K1'/g2) d)
  // Integrator 1 has already stepped, so x1 enters as its mean over the step (trapezoidal).
  always @(x1_ready) begin
    if (step_count > 0) begin
      drive2 = 0.5 * (x1_start + x1) - dac2_weight * d;
      error2 = v2;
      v2 = p2_vv * error2 + p2_vx * x2 + q2_v * drive2;
      x2 = p2_xv * error2 + p2_xx * x2 + q2_x * drive2;

      clipped2 = 1'b0;
      if (x2 > limit2) begin
        clipped2 = 1'b1;
        v2 = v2 + (x2 - limit2) * SCALE2;
        x2 = limit2;
      end else if (x2 < -limit2) begin
        clipped2 = 1'b1;
        v2 = v2 + (x2 + limit2) * SCALE2;
        x2 = -limit2;
      end

      if (x2 > peak_x2) peak_x2 = x2;
      else if (-x2 > peak_x2) peak_x2 = -x2;
      if (clipped2) clip_count_2++;
    end
    if (at_rising_edge) -> sample;
  end

  // Comparator: y = x2 - K0 d + offset, decided on the rising edge
  // A decision that comes after the falling edge misses the retimer, which keeps the
  // previous one.
  always @(sample) begin
    y = x2 - k0 * dac + offset_v / SCALE2;
    decision <= #(decision_s * 1.0e12) y > 0.0;
  end

  // Retimer on the falling edge
  always @(negedge clock) if (step_count >= 0) bit_out <= decision;

  // DAC: all three paths switch together after the driver delay
  always @(bit_out) begin : dac_driver
    logic level;
    level = bit_out;
    #((level ? dac_rise_s : dac_fall_s) * 1.0e12);
    dac_before = dac;
    dac = level ? dac_level : -dac_level;
    dac_edge_s = ($realtime - t0_ps) * 1.0e-12;
  end
endmodule
