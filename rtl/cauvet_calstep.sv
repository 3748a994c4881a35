module cauvet_calstep (
  input  logic       dith_clk,
  input  logic       rst_n,
  input  logic       up_request,
  input  logic       down_request,
  input  logic [2:0] n_div,
  input  logic [5:0] code_in,
  output logic [5:0] code,
  output logic       clipped
);

  localparam logic [5:0] STEP = 6'd5;
  localparam logic [5:0] TOP  = 6'd63;

  // request toggles and the ratio, two flops each
  // n_div changes only with a restart of the sequencer, hundreds of reference
  // periods before a step, so its bits may cross as levels.
  logic       up_1;
  logic       up_2;
  logic       up_3;
  logic       down_1;
  logic       down_2;
  logic       down_3;
  logic [2:0] ratio_1;
  logic [2:0] ratio_2;
  logic       start;
  logic [2:0] length;

  assign start  = (up_2 ^ up_3) || (down_2 ^ down_3);
  assign length = (ratio_2 == 3'd4 || ratio_2 == 3'd6) ? ratio_2 : 3'd5;

  // step
  logic [2:0] remaining;
  logic       rising;
  logic       flagged;
  logic       active;
  logic       over;

  assign active = remaining != 3'd0;
  assign over   = rising ? (code_in > TOP - STEP) : (code_in < STEP);

  always_ff @(posedge dith_clk or negedge rst_n)
    if (!rst_n) begin
      up_1      <= 1'b0;
      up_2      <= 1'b0;
      up_3      <= 1'b0;
      down_1    <= 1'b0;
      down_2    <= 1'b0;
      down_3    <= 1'b0;
      ratio_1   <= '0;
      ratio_2   <= '0;
      remaining <= '0;
      rising    <= 1'b0;
      flagged   <= 1'b0;
      clipped   <= 1'b0;
    end else begin
      up_1    <= up_request;
      up_2    <= up_1;
      up_3    <= up_2;
      down_1  <= down_request;
      down_2  <= down_1;
      down_3  <= down_2;
      ratio_1 <= n_div;
      ratio_2 <= ratio_1;

      if (start) begin
        remaining <= length;
        rising    <= up_2 ^ up_3;
        flagged   <= 1'b0;
      end else if (active)
        remaining <= remaining - 3'd1;

      // one toggle a step at most, so the reference side never misses a pair of them
      if (active && over && !flagged) begin
        clipped <= ~clipped;
        flagged <= 1'b1;
      end
    end

  always_comb
    if (!active)
      code = code_in;
    else if (rising)
      code = over ? TOP : code_in + STEP;
    else
      code = over ? 6'd0 : code_in - STEP;

endmodule
