// -----------------------------------------------------------------------------
// riesh_model.sv : real-number model of the RIESH channel
// -----------------------------------------------------------------------------
`timescale 1s / 1fs

module riesh_model #(
  parameter real hall_gain_v_per_at = 117.0,
  parameter real switch_loss        = 0.03,
  parameter real plate_current_a    = 1.7e-3,
  parameter real bias_step          = 0.01,
  parameter real offset_v           = 0.0,
  parameter real preamp_gain        = 51.0,
  parameter real ofs_step_v         = 3.1e-3,
  parameter real cubic_per_v2       = 0.0,
  parameter real f0_hz              = 3.0e5,
  parameter real q                  = 0.7,
  parameter real ripple_v           = 0.0,
  parameter real time_step_s        = 2.5e-9
) (
  input  real        b_mt,
  input  real        vref,
  input  logic       clk,
  input  logic [4:0] bias,
  input  logic [5:0] ofs,
  output real        out
);

  localparam real pi       = 3.141592653589793;
  localparam real chopping = 4.0e6;

  // second-order section, bilinear with prewarping at f0
  localparam real k  = 1.0 / $tan(pi * f0_hz * time_step_s);
  localparam real a0 = 1.0 + k / q + k * k;
  localparam real a1 = 2.0 - 2.0 * k * k;
  localparam real a2 = 1.0 - k / q + k * k;

  real current, hall, u, cubic, y, filtered;
  real x1, x2, y1, y2;
  bit  started = 1'b0;

  task automatic in_range(input real value, input real low, input real high, input string name);
    if (!(value >= low && value <= high))
      $fatal(1, "riesh_model: parameter %s is outside its valid range", name);
  endtask

  // parameter ranges
  initial begin
    in_range(hall_gain_v_per_at,  50.0,     250.0,   "hall_gain_v_per_at");
    in_range(switch_loss,         0.0,      0.2,     "switch_loss");
    in_range(plate_current_a,     0.5e-3,   5.0e-3,  "plate_current_a");
    in_range(bias_step,           1.0e-3,   0.05,    "bias_step");
    in_range(offset_v,           -10.0e-3,  10.0e-3, "offset_v");
    in_range(preamp_gain,         10.0,     200.0,   "preamp_gain");
    in_range(ofs_step_v,          1.0e-3,   10.0e-3, "ofs_step_v");
    in_range(cubic_per_v2,       -1.0,      1.0,     "cubic_per_v2");
    in_range(f0_hz,               1.0e5,    2.0e6,   "f0_hz");
    in_range(q,                   0.3,      2.0,     "q");
    in_range(ripple_v,            0.0,      1.0,     "ripple_v");
    in_range(time_step_s,         1.0e-11,  1.0 / (20.0 * (f0_hz > chopping ? f0_hz : chopping)),
             "time_step_s");
  end

  // one step of the channel
  always begin
    #(time_step_s);
    if ($isunknown(clk) || $isunknown(bias) || $isunknown(ofs))
      $fatal(1, "riesh_model: unknown bit on clk, bias or ofs");
    if (!(b_mt == b_mt && vref == vref))
      $fatal(1, "riesh_model: field or vref is not a number");

    current = plate_current_a * (1.0 + bias_step * (bias - 16.0));
    hall    = (1.0 - switch_loss) * hall_gain_v_per_at * current * b_mt * 1.0e-3 + offset_v;
    u       = preamp_gain * hall + ofs_step_v * (ofs - 32.0);
    cubic   = u + cubic_per_v2 * u * u * u;
    y       = cubic + ripple_v * (clk ? 1.0 : -1.0);

    // The section starts at rest at its first input less the ripple, as an
    // operating point would. A chopped run then needs a few time constants
    // before its ripple is periodic.
    if (!started) begin
      x1 = cubic;
      x2 = cubic;
      y1 = cubic;
      y2 = cubic;
      started = 1'b1;
    end

    filtered = (y + 2.0 * x1 + x2 - a1 * y1 - a2 * y2) / a0;
    x2  = x1;
    x1  = y;
    y2  = y1;
    y1  = filtered;
    out = vref + filtered;
  end

endmodule
