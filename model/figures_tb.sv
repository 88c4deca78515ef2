// -----------------------------------------------------------------------------
// figures_tb.sv : model runs that print tables for Python
// -----------------------------------------------------------------------------
`timescale 1s / 1fs

module figures_tb;

  parameter real hall_gain_v_per_at = 117.0;
  parameter real switch_loss        = 0.03;
  parameter real plate_current_a    = 1.7e-3;
  parameter real bias_step          = 0.01;
  parameter real offset_v           = 0.0;
  parameter real preamp_gain        = 51.0;
  parameter real ofs_step_v         = 3.1e-3;
  parameter real cubic_per_v2       = 0.0;
  parameter real f0_hz              = 3.0e5;
  parameter real q                  = 0.7;
  parameter real ripple_v           = 0.0;
  parameter real vref               = 1.65;
  parameter real time_step_s        = 2.5e-9;

  localparam real pi          = 3.141592653589793;
  localparam real half_period = 125.0e-9;

  real        b_mt, out;
  logic       clk;
  logic [4:0] bias;
  logic [5:0] ofs;

  reg [8*16-1:0] stimulus, clock;
  real           field_mt, field_to_mt, edge_s, ramp_s, amplitude_mt, frequency_hz;
  real           start_s, stop_s;

  riesh_model #(
    .hall_gain_v_per_at (hall_gain_v_per_at),
    .switch_loss        (switch_loss),
    .plate_current_a    (plate_current_a),
    .bias_step          (bias_step),
    .offset_v           (offset_v),
    .preamp_gain        (preamp_gain),
    .ofs_step_v         (ofs_step_v),
    .cubic_per_v2       (cubic_per_v2),
    .f0_hz              (f0_hz),
    .q                  (q),
    .ripple_v           (ripple_v),
    .time_step_s        (time_step_s)
  ) dut (
    .b_mt (b_mt),
    .vref (vref),
    .clk  (clk),
    .bias (bias),
    .ofs  (ofs),
    .out  (out)
  );

  // field at a model step
  function automatic real field(input real t);
    real share;
    if (stimulus == "sine")
      return field_mt + amplitude_mt * $sin(2.0 * pi * frequency_hz * t);
    if (t <= edge_s)               share = 0.0;
    else if (t >= edge_s + ramp_s) share = 1.0;
    else                           share = (t - edge_s) / ramp_s;
    return field_mt + share * (field_to_mt - field_mt);
  endfunction

  // plusargs
  task automatic require(input integer found, input reg [8*16-1:0] name);
    if (!found) $fatal(1, "figures_tb: plusarg %0s is missing", name);
  endtask

  initial begin
    require($value$plusargs("stimulus=%s", stimulus), "stimulus");
    require($value$plusargs("clock=%s", clock),       "clock");
    require($value$plusargs("bias=%b", bias),         "bias");
    require($value$plusargs("ofs=%b", ofs),           "ofs");
    require($value$plusargs("field_mt=%f", field_mt), "field_mt");
    require($value$plusargs("start_s=%f", start_s),   "start_s");
    require($value$plusargs("stop_s=%f", stop_s),     "stop_s");
    case (stimulus)
      "ramp": begin
        require($value$plusargs("field_to_mt=%f", field_to_mt), "field_to_mt");
        require($value$plusargs("edge_s=%f", edge_s),           "edge_s");
        require($value$plusargs("ramp_s=%f", ramp_s),           "ramp_s");
      end
      "sine": begin
        require($value$plusargs("amplitude_mt=%f", amplitude_mt), "amplitude_mt");
        require($value$plusargs("frequency_hz=%f", frequency_hz), "frequency_hz");
      end
      default: $fatal(1, "figures_tb: stimulus must be ramp or sine");
    endcase

    // chopping clock, phase A first; the nonblocking edge lets a model step
    // at the same instant still see the old phase
    case (clock)
      "run", "high": clk = 1'b1;
      "low":         clk = 1'b0;
      "unknown":     clk = 1'bx;
      default:       $fatal(1, "figures_tb: clock must be run, high, low or unknown");
    endcase
    if (clock == "run")
      fork
        forever #(half_period) clk <= ~clk;
      join_none

    // rows of time and OUT, half a step after each model step from the first
    b_mt = field(time_step_s);
    #(1.5 * time_step_s);
    while ($realtime <= stop_s) begin
      if ($realtime >= start_s)
        $display("%.12e %.12e", $realtime, out);
      b_mt = field($realtime + time_step_s / 2.0);
      #(time_step_s);
    end
    $display("end");
    $finish(0);
  end

endmodule
