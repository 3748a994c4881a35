module cauvet_loop (
  input  logic        ref_clk,
  input  logic        dith_clk,
  input  logic        rst_n,
  input  logic [31:0] q,
  input  logic        sign,
  input  logic [3:0]  band,
  input  logic [15:0] fine_preset,
  input  logic [7:0]  kp,
  input  logic [7:0]  ki,
  input  logic [5:0]  gear_cycles,
  output logic [14:0] c,
  output logic [7:0]  f1a,
  output logic [7:0]  f1b,
  output logic [7:0]  f2,
  output logic        clr
);

  logic signed [6:0] error;
  logic [15:0]       y;
  logic [5:0]        fine;
  logic              released;

  // pfd release
  // clr falls on the first falling ref edge after reset, and the filter takes
  // e = 0 on that edge because the pfd has made no comparison yet, so the edge
  // writes the preset and opens the gear window. The flop resets to 0 and is
  // inverted because the kit has no flop with an async set.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      released <= 1'b0;
    else
      released <= 1'b1;

  assign clr = ~released;

  cauvet_tdc_decode decode (
    .q    (q),
    .sign (sign),
    .e    (error)
  );

  cauvet_filter filter (
    .ref_clk         (ref_clk),
    .rst_n           (rst_n),
    .valid           (~clr),
    .e               (error),
    .fine_preset     (fine_preset),
    .kp              (kp),
    .ki              (ki),
    .gear_cycles     (gear_cycles),
    .load            (1'b0),
    .keep_gear       (1'b0),
    .load_value      ('0),
    .y               (y),
    .integrator_next ()
  );

  cauvet_sdm sdm (
    .ref_clk     (ref_clk),
    .dith_clk    (dith_clk),
    .rst_n       (rst_n),
    .y           (y),
    .t           (4'd0),
    .fine_preset (fine_preset),
    .code        (fine),
    .step        ()
  );

  cauvet_codemap codemap (
    .band (band),
    .step (4'd0),
    .fine (fine),
    .c    (c),
    .f1a  (f1a),
    .f1b  (f1b),
    .f2   (f2)
  );

endmodule
