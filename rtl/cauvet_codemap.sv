module cauvet_codemap (
  input  logic [3:0]  band,
  input  logic [3:0]  step,
  input  logic [5:0]  fine,
  output logic [14:0] c,
  output logic [7:0]  f1a,
  output logic [7:0]  f1b,
  output logic [7:0]  f2
);

  logic [2:0] major;
  logic [2:0] minor;
  logic [3:0] coarse;

  // band is the band in use less the track steps t (ref side, it changes only with en
  // low or not at all at a step), and step is t as the dith side took it with the fine
  // code, so the coarse lines move with the fine code's shift. Both count modulo 16.
  assign coarse = band + step;

  assign major = fine[5:3];
  assign minor = fine[2:0];

  always_comb begin
    for (int k = 0; k < 15; k++)
      c[k] = (k < coarse);
    for (int k = 0; k < 8; k++) begin
      f1a[k] = (k < major);
      f1b[k] = (k <= major);
      f2[k]  = (k < minor);
    end
  end

endmodule
