// -----------------------------------------------------------------------------
// riesh_model_tb.sv : self-checking testbench of the channel model
// -----------------------------------------------------------------------------
`timescale 1s / 1fs

// model at the testbench's parameter set
module fixed_model (
  input  real        b_mt,
  input  real        vref,
  input  logic       clk,
  input  logic [4:0] bias,
  input  logic [5:0] ofs,
  output real        out
);
  riesh_model #(
    .hall_gain_v_per_at (117.0),
    .switch_loss        (0.03),
    .plate_current_a    (1.7e-3),
    .bias_step          (0.01),
    .offset_v           (2.0e-3),
    .preamp_gain        (51.0),
    .ofs_step_v         (3.1e-3),
    .cubic_per_v2       (0.05),
    .f0_hz              (3.0e5),
    .q                  (0.7),
    .ripple_v           (2.0e-3),
    .time_step_s        (2.5e-9)
  ) model (.*);
endmodule

module riesh_model_tb;

  localparam real pi          = 3.141592653589793;
  localparam real dt          = 2.5e-9;
  localparam real period      = 250.0e-9;
  localparam real vref        = 1.65;
  localparam real f0          = 3.0e5;
  localparam real q           = 0.7;
  localparam real ripple      = 2.0e-3;
  localparam real average_on  = 6.0e-6;
  localparam real average_off = 8.0e-6;
  localparam real sine_on     = 10.0e-6;
  localparam real sine_mt     = 1.0;
  localparam integer cycles   = 4;

  // -3 dB point of the section
  localparam real squared = (2.0 - 1.0 / (q * q) + $sqrt((1.0 / (q * q) - 2.0) ** 2 + 4.0)) / 2.0;
  localparam real f3      = f0 * $sqrt(squared);

  // static channel from the equations
  function automatic real expected(input real b_mt, input integer bias, input integer ofs);
    real current, u;
    current = 1.7e-3 * (1.0 + 0.01 * (bias - 16));
    u       = 51.0 * ((1.0 - 0.03) * 117.0 * current * b_mt * 1.0e-3 + 2.0e-3) + 3.1e-3 * (ofs - 32);
    return vref + u + 0.05 * u * u * u;
  endfunction

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  // -----------------------------------------------------------------------------
  // Channels
  // -----------------------------------------------------------------------------

  logic       clk  = 1'b1;
  logic       held = 1'b1;
  real        sine_low, sine_mid, sine_high;
  real        out_negative, out_positive, out_negative_17, out_positive_17;
  real        out_zero, out_zero_33, out_minus, out_plus;
  real        out_low, out_mid, out_high;
  real        frequency [0:2];

  // chopping clock, phase A first
  always #(period / 2.0) clk <= ~clk;

  fixed_model negative    (-10.0,     vref, clk,  5'd16, 6'd32, out_negative);
  fixed_model positive    (10.0,      vref, clk,  5'd16, 6'd32, out_positive);
  fixed_model negative_17 (-10.0,     vref, clk,  5'd17, 6'd32, out_negative_17);
  fixed_model positive_17 (10.0,      vref, clk,  5'd17, 6'd32, out_positive_17);
  fixed_model zero        (0.0,       vref, clk,  5'd16, 6'd32, out_zero);
  fixed_model zero_33     (0.0,       vref, clk,  5'd16, 6'd33, out_zero_33);
  fixed_model minus       (-sine_mt,  vref, held, 5'd16, 6'd32, out_minus);
  fixed_model plus        (sine_mt,   vref, held, 5'd16, 6'd32, out_plus);
  fixed_model low         (sine_low,  vref, held, 5'd16, 6'd32, out_low);
  fixed_model mid         (sine_mid,  vref, held, 5'd16, 6'd32, out_mid);
  fixed_model high        (sine_high, vref, held, 5'd16, 6'd32, out_high);

  // -----------------------------------------------------------------------------
  // Measurement
  // -----------------------------------------------------------------------------

  real    sum_negative, sum_positive, sum_negative_17, sum_positive_17, sum_zero, sum_zero_33;
  real    ripple_min, ripple_max;
  real    sine_re [0:2], sine_im [0:2], sine_n [0:2];
  real    t, stop, phase, centre, amplitude, gain_static, gain [0:2];
  real    sens, sens_17, sens_expected, sens_17_expected, step, step_expected, ripple_pp, ripple_estimate;
  integer samples, index;
  real    outputs [0:2];

  task automatic check(input bit ok, input reg [8*48-1:0] what);
    if (!ok) $fatal(1, "riesh_model_tb: %0s", what);
  endtask

  initial begin
    frequency[0] = 0.97 * f3;
    frequency[1] = f3;
    frequency[2] = 1.03 * f3;
    stop = sine_on + cycles / frequency[0] + period;

    sum_negative = 0.0; sum_positive = 0.0; sum_negative_17 = 0.0; sum_positive_17 = 0.0;
    sum_zero = 0.0; sum_zero_33 = 0.0; samples = 0;
    ripple_min = 1.0e9; ripple_max = -1.0e9;
    for (index = 0; index < 3; index++) begin
      sine_re[index] = 0.0; sine_im[index] = 0.0; sine_n[index] = 0.0;
    end

    // samples half a step after each model step
    sine_low = 0.0; sine_mid = 0.0; sine_high = 0.0;
    #(1.5 * dt);
    while ($realtime < stop) begin
      t = $realtime;
      outputs[0] = out_low;
      outputs[1] = out_mid;
      outputs[2] = out_high;
      check(finite(out_negative) && finite(out_positive) && finite(out_negative_17)
            && finite(out_positive_17) && finite(out_zero) && finite(out_zero_33)
            && finite(out_minus) && finite(out_plus) && finite(out_low)
            && finite(out_mid) && finite(out_high), "output is not finite");

      if (t >= average_on && t < average_off) begin
        sum_negative    += out_negative;
        sum_positive    += out_positive;
        sum_negative_17 += out_negative_17;
        sum_positive_17 += out_positive_17;
        sum_zero        += out_zero;
        sum_zero_33     += out_zero_33;
        samples         += 1;
        if (out_zero < ripple_min) ripple_min = out_zero;
        if (out_zero > ripple_max) ripple_max = out_zero;
      end

      // sines about the held output at zero field
      centre = (out_plus + out_minus) / 2.0;
      for (index = 0; index < 3; index++)
        if (t >= sine_on && t < sine_on + cycles / frequency[index]) begin
          phase = 2.0 * pi * frequency[index] * t;
          sine_re[index] += (outputs[index] - centre) * $cos(phase);
          sine_im[index] += (outputs[index] - centre) * $sin(phase);
          sine_n[index]  += 1.0;
        end

      sine_low  = sine_mt * $sin(2.0 * pi * frequency[0] * (t + dt / 2.0));
      sine_mid  = sine_mt * $sin(2.0 * pi * frequency[1] * (t + dt / 2.0));
      sine_high = sine_mt * $sin(2.0 * pi * frequency[2] * (t + dt / 2.0));
      #(dt);
    end

    // DC sensitivity and its bias step
    sens             = 1.0e3 * (sum_positive - sum_negative) / samples / 20.0;
    sens_17          = 1.0e3 * (sum_positive_17 - sum_negative_17) / samples / 20.0;
    sens_expected    = 1.0e3 * (expected(10.0, 16, 32) - expected(-10.0, 16, 32)) / 20.0;
    sens_17_expected = 1.0e3 * (expected(10.0, 17, 32) - expected(-10.0, 17, 32)) / 20.0;
    $display("riesh_model_tb: sensitivity %.5f mV/mT, equations %.5f mV/mT", sens, sens_expected);
    check(sens > 0.995 * sens_expected && sens < 1.005 * sens_expected, "sensitivity off the equations");
    check(sens_17 > 0.995 * sens_17_expected && sens_17 < 1.005 * sens_17_expected,
          "sensitivity at bias 17 off the equations");
    step          = sens_17 / sens - 1.0;
    step_expected = sens_17_expected / sens_expected - 1.0;
    $display("riesh_model_tb: bias step %.5f, equations %.5f", step, step_expected);
    check(step > 0.95 * step_expected && step < 1.05 * step_expected, "bias step off the equations");

    // offset step
    step          = 1.0e3 * (sum_zero_33 - sum_zero) / samples;
    step_expected = 1.0e3 * (expected(0.0, 16, 33) - expected(0.0, 16, 32));
    $display("riesh_model_tb: offset step %.5f mV, equations %.5f mV", step, step_expected);
    check(step > 0.995 * step_expected && step < 1.005 * step_expected, "offset step off the equations");

    // -3 dB point from the sine gains against the static gain
    gain_static = (out_plus - out_minus) / (2.0 * sine_mt);
    for (index = 0; index < 3; index++) begin
      amplitude = 2.0 * $sqrt(sine_re[index] ** 2 + sine_im[index] ** 2) / sine_n[index];
      gain[index] = amplitude / sine_mt / gain_static;
    end
    $display("riesh_model_tb: gain %.4f %.4f %.4f at %.1f %.1f %.1f kHz", gain[0], gain[1], gain[2],
             frequency[0] / 1.0e3, frequency[1] / 1.0e3, frequency[2] / 1.0e3);
    check(gain[0] > $sqrt(0.5) && gain[2] < $sqrt(0.5), "-3 dB point outside 3% of the section's");
    check(gain[1] > 0.99 * $sqrt(0.5) && gain[1] < 1.01 * $sqrt(0.5), "gain at the -3 dB point off by 1%");

    // ripple, against a double integration of the square wave
    ripple_pp       = ripple_max - ripple_min;
    ripple_estimate = (2.0 * pi * f0) ** 2 * ripple * period ** 2 / 16.0;
    $display("riesh_model_tb: ripple %.3f uV peak to peak, estimate %.3f uV", ripple_pp * 1.0e6,
             ripple_estimate * 1.0e6);
    check(ripple_pp > 0.5 * ripple_estimate && ripple_pp < 1.5 * ripple_estimate, "ripple missing or too large");

    $display("riesh_model_tb: pass");
    $finish(0);
  end

endmodule
