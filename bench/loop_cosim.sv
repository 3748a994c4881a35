`timescale 1ps/1ps

// The Icarus shim of d_cosim garbles a port wider than 32 bits, so the inputs and
// the outputs each take two vectors. On the instance line all inputs still go in
// one bracket and all outputs in another, in the declared order and msb first.
module loop_cosim (
  input  logic [3:0]  control,
  input  logic [31:0] thermometer,
  output logic [15:0] coarse,
  output logic [23:0] fine
);

  logic [3:0]  band;
  logic [15:0] fine_preset;
  logic [7:0]  kp;
  logic [7:0]  ki;
  logic [5:0]  gear_cycles;

  // presets from plusargs, fine in 2^-10 codes
  initial begin
    int value;
    band        = 4'd6;
    fine_preset = 16'd32768;
    kp          = 8'd70;
    ki          = 8'd40;
    gear_cycles = 6'd32;
    if ($value$plusargs("band=%d", value)) band = value[3:0];
    if ($value$plusargs("fine=%d", value)) fine_preset = value[15:0];
    if ($value$plusargs("kp=%d", value)) kp = value[7:0];
    if ($value$plusargs("ki=%d", value)) ki = value[7:0];
    if ($value$plusargs("gear=%d", value)) gear_cycles = value[5:0];
    $display("loop_cosim: band %0d fine %0d/1024 kp %0d ki %0d gear %0d", band, fine_preset, kp, ki, gear_cycles);
  end

  logic [14:0] c;
  logic [7:0]  f1a;
  logic [7:0]  f1b;
  logic [7:0]  f2;
  logic        clr;

  cauvet_loop loop (
    .ref_clk     (control[3]),
    .dith_clk    (control[2]),
    .rst_n       (control[1]),
    .sign        (control[0]),
    .q           (thermometer),
    .band        (band),
    .fine_preset (fine_preset),
    .kp          (kp),
    .ki          (ki),
    .gear_cycles (gear_cycles),
    .c           (c),
    .f1a         (f1a),
    .f1b         (f1b),
    .f2          (f2),
    .clr         (clr)
  );

  assign coarse = {clr, c};
  assign fine   = {f1a, f1b, f2};

endmodule
