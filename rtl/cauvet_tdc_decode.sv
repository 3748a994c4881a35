module cauvet_tdc_decode (
  input  logic [31:0]       q,
  input  logic              sign,
  output logic signed [6:0] e
);

  // the ones are counted rather than the edge located, so a bubble costs one step
  logic [5:0] count;

  always_comb begin
    count = '0;
    for (int k = 0; k < 32; k++)
      count = count + {5'd0, q[k]};
  end

  assign e = sign ? $signed({1'b0, count}) : -$signed({1'b0, count});

endmodule
