  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [2:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [31:0] q = '0;
  logic        sign = 1'b0;

  logic [15:0] prdata;
  logic        pready;
  logic        bias_en;
  logic        en;
  logic [14:0] c;
  logic [7:0]  f1a;
  logic [7:0]  f1b;
  logic [7:0]  f2;
  logic [2:0]  n;
  logic        clr;
  logic        bypass;
  logic        locked;

  cauvet_ctrl ctrl (
    .ref_clk(ref_clk), .dith_clk(dith_clk), .fb(fb), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .q(q), .sign(sign),
    .bias_en(bias_en), .en(en), .c(c), .f1a(f1a), .f1b(f1b), .f2(f2), .n(n),
    .clr(clr), .bypass(bypass), .locked(locked)
  );
