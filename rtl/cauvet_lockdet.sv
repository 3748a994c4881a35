module cauvet_lockdet (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              valid,
  input  logic signed [6:0] e,
  input  logic [5:0]        size,
  input  logic              end_held,
  input  logic [3:0]        window,
  input  logic [5:0]        lock_count,
  input  logic [5:0]        bound,
  output logic              locked,
  output logic              loss
);

  localparam logic [5:0] FULL      = 6'd32;
  localparam logic [1:0] SATURATED = 2'd3;

  logic [5:0]         count;
  logic signed [11:0] sum;
  logic signed [11:0] total;
  logic [11:0]        magnitude;
  logic [1:0]         saturated;
  logic               near;
  logic               full;
  logic               reached;

  assign near      = valid && size <= {2'd0, window};
  assign full      = valid && size == FULL;
  assign total     = sum + 12'(e);
  assign magnitude = (total < 0) ? 12'(-total) : 12'(total);
  assign reached   = near && {1'b0, count} + 7'd1 >= {1'b0, lock_count};

  // loss of lock, the fourth saturated sample in a row or a code held at an end
  assign loss = run && ((full && saturated == SATURATED) || end_held);

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      count     <= '0;
      sum       <= '0;
      saturated <= '0;
      locked    <= 1'b0;
    end else if (!run || loss) begin
      count     <= '0;
      sum       <= '0;
      saturated <= '0;
      locked    <= 1'b0;
    end else begin
      saturated <= full ? saturated + 2'd1 : 2'd0;

      if (!near || reached) begin
        count <= '0;
        sum   <= '0;
      end else begin
        count <= count + 6'd1;
        sum   <= total;
      end

      if (reached && magnitude <= {6'd0, bound})
        locked <= 1'b1;
    end

endmodule
