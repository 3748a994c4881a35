module cauvet_filter (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              valid,
  input  logic signed [6:0] e,
  input  logic [15:0]       fine_preset,
  input  logic [7:0]        kp,
  input  logic [7:0]        ki,
  input  logic [5:0]        gear_cycles,
  output logic [15:0]       y
);

  // integrator and output on a common scale with 12 fractional bits
  localparam logic signed [21:0] TOP = 22'sd262143;

  logic signed [6:0]  error;
  logic [17:0]        integrator;
  logic               loaded;
  logic [5:0]         elapsed;
  logic               hold;
  logic signed [21:0] base;
  logic signed [21:0] proportional;
  logic signed [21:0] integral;
  logic signed [21:0] next_integrator;
  logic signed [21:0] output_value;
  logic [17:0]        output_clamped;

  function automatic logic [17:0] clamp(input logic signed [21:0] value);
    if (value < 0)
      clamp = '0;
    else if (value > TOP)
      clamp = TOP[17:0];
    else
      clamp = value[17:0];
  endfunction

  assign error = valid ? e : 7'sd0;

  // the preset stands in for the integrator until the first update, so every flop resets to a constant
  assign base = loaded ? $signed({4'd0, integrator}) : $signed({4'd0, fine_preset, 2'd0});

  // gear shift
  // The window counts falling edges from the release edge (elapsed = 0 there). Inside
  // it a large error moves the code through kp alone.
  assign hold = (elapsed < gear_cycles) && (error >= 7'sd3 || error <= -7'sd3);

  // kp in 2^-8 codes a step, ki in 2^-12 codes a step
  assign proportional    = $signed({14'd0, kp}) * error * 22'sd16;
  assign integral        = hold ? 22'sd0 : $signed({14'd0, ki}) * error;
  assign output_value    = base - proportional;
  assign next_integrator = base - integral;

  // Timing path for the flow: q and sign settle after the rising reference edge and
  // reach the integrator and the hold words through the decode and y by the falling
  // edge, half a reference period.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      integrator <= '0;
      loaded     <= 1'b0;
      elapsed    <= '0;
    end else begin
      integrator <= clamp(next_integrator);
      loaded     <= 1'b1;
      if (elapsed != 6'd63)
        elapsed <= elapsed + 6'd1;
    end

  assign output_clamped = clamp(output_value);
  assign y = output_clamped[17:2];

endmodule
