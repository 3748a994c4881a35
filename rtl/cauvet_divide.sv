module cauvet_divide #(
  parameter int WIDTH = 16,
  parameter int BITS  = 8
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [9:0]       divisor,
  output logic             busy,
  output logic             overflow,
  output logic [BITS-1:0]  quotient
);

  localparam int SPAN = (WIDTH > BITS + 9 ? WIDTH : BITS + 9) + 1;

  // restoring division, one quotient bit a sample, msb first
  logic [SPAN-1:0] remainder;
  logic [SPAN-1:0] denominator;
  logic [4:0]      steps;
  logic            fits;

  assign fits = remainder >= denominator;
  assign busy = steps != 5'd0;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      remainder   <= '0;
      denominator <= '0;
      quotient    <= '0;
      steps       <= '0;
      overflow    <= 1'b0;
    end else if (start) begin
      remainder   <= SPAN'(dividend);
      denominator <= SPAN'(divisor) << (BITS - 1);
      quotient    <= '0;
      steps       <= 5'(BITS);
      overflow    <= SPAN'(dividend >> BITS) >= SPAN'(divisor);
    end else if (busy) begin
      if (fits)
        remainder <= remainder - denominator;
      quotient    <= {quotient[BITS-2:0], fits};
      denominator <= denominator >> 1;
      steps       <= steps - 5'd1;
    end

endmodule
