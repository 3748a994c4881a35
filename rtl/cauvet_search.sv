module cauvet_search (
  input  logic       fb,
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       mark,
  output logic [5:0] count
);

  function automatic logic [5:0] to_binary(input logic [5:0] gray);
    to_binary[5] = gray[5];
    for (int k = 4; k >= 0; k--)
      to_binary[k] = to_binary[k + 1] ^ gray[k];
  endfunction

  // fb side
  logic [5:0] edges;
  logic [5:0] next_edges;
  logic [5:0] gray;

  assign next_edges = edges + 6'd1;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      edges <= '0;
      gray  <= '0;
    end else begin
      edges <= next_edges;
      gray  <= next_edges ^ (next_edges >> 1);
    end

  // ref side
  // One bit of the gray word changes an edge, so a metastable first flop gives the
  // old or the new count. Both ends of the window carry the same delay.
  logic [5:0] capture;
  logic [5:0] synchronised;
  logic [5:0] reading;
  logic [5:0] start;

  assign reading = to_binary(synchronised);

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      capture      <= '0;
      synchronised <= '0;
      start        <= '0;
    end else begin
      capture      <= gray;
      synchronised <= capture;
      if (mark)
        start <= reading;
    end

  assign count = reading - start;

endmodule
