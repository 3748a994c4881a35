module cauvet_filter (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              valid,
  input  logic signed [6:0] e,
  input  logic [15:0]       fine_preset,
  input  logic [7:0]        kp,
  input  logic [7:0]        ki,
  input  logic [5:0]        gear_cycles,
  input  logic              load,
  input  logic              keep_gear,
  input  logic [17:0]       load_value,
  output logic [15:0]       y,
  output logic [17:0]       integrator_next
);

  // integrator and output on a common scale with 12 fractional bits
  localparam logic signed [21:0] TOP = 22'sd262143;

  logic signed [6:0]  error;
  logic [17:0]        integrator;
  logic               loaded;
  logic [5:0]         elapsed;
  logic [5:0]         size;
  logic [5:0]         size_1;
  logic [5:0]         size_2;
  logic               ended;
  logic               stop;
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
  // it a large error moves the code through kp alone. The gear ends for good at the
  // first sample whose error is no smaller than the one two samples before, because an
  // error held by a frequency offset never changes sign and would keep the integrator
  // held to the end of the window. The comparison starts at the fifth sample: before
  // it the error two samples back has not yet seen kp's first correction, which lands
  // up to 2.5 reference periods late (N = 4, missed synchroniser edge).
  assign size = (error < 0) ? 6'(-error) : 6'(error);
  assign stop = ended || (elapsed >= gear_cycles) || (elapsed >= 6'd5 && size >= size_2);
  assign hold = !stop && size >= 6'd3;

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
      size_1     <= '0;
      size_2     <= '0;
      ended      <= 1'b0;
    end else begin
      integrator <= load ? load_value : clamp(next_integrator);
      loaded     <= 1'b1;
      if (load && !keep_gear) begin
        // a load is a new release edge, so the gear window starts again from it
        elapsed <= 6'd1;
        size_1  <= '0;
        size_2  <= '0;
        ended   <= 1'b0;
      end else begin
        // a track band step (keep_gear) shifts the integrator and leaves the gear running,
        // because the loop stays locked through it
        size_1 <= size;
        size_2 <= size_1;
        ended  <= stop;
        if (elapsed != 6'd63)
          elapsed <= elapsed + 6'd1;
      end
    end

  assign output_clamped = clamp(output_value);
  assign y = output_clamped[17:2];
  assign integrator_next = clamp(next_integrator);

endmodule
