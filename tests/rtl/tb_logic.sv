`timescale 1ps/1ps

module tb_logic;

  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // decode
  logic [31:0]       q;
  logic              sign;
  logic signed [6:0] e;

  cauvet_tdc_decode decode (.q(q), .sign(sign), .e(e));

  task automatic check_decode(input logic [31:0] word, input int ones);
    for (int s = 0; s < 2; s++) begin
      q = word;
      sign = s[0];
      #1;
      check(e == (s ? ones : -ones),
            $sformatf("decode q=%h sign=%0d gave %0d, expected %0d", word, s, e, s ? ones : -ones));
    end
  endtask

  // code map
  logic [3:0]  band;
  logic [5:0]  fine;
  logic [14:0] c;
  logic [7:0]  f1a;
  logic [7:0]  f1b;
  logic [7:0]  f2;

  cauvet_codemap codemap (.band(band), .fine(fine), .c(c), .f1a(f1a), .f1b(f1b), .f2(f2));

  // modulator, clocks at 100 MHz and 4.1 ns so that their phase walks
  logic        ref_clk = 1'b0;
  logic        dith_clk = 1'b0;
  logic        rst_n;
  logic [15:0] y = '0;
  logic [5:0]  preset = 6'd37;
  logic [5:0]  code;

  always #5000 ref_clk = ~ref_clk;
  always #2050 dith_clk = ~dith_clk;

  cauvet_sdm sdm (
    .ref_clk(ref_clk), .dith_clk(dith_clk), .rst_n(rst_n),
    .y(y), .fine_preset(preset), .code(code)
  );

  // filter, checked against an integer model of y = I - Kp*e and I <= I - Ki*e
  logic signed [6:0] filter_error = '0;
  logic              filter_valid = 1'b0;
  logic [7:0]        kp = 8'd48;
  logic [7:0]        ki = 8'd25;
  logic [15:0]       filter_y;

  cauvet_filter filter (
    .ref_clk(ref_clk), .rst_n(rst_n), .valid(filter_valid), .e(filter_error),
    .fine_preset(preset), .kp(kp), .ki(ki), .y(filter_y)
  );

  function automatic int clamp_model(input int value);
    return (value < 0) ? 0 : (value > 262143) ? 262143 : value;
  endfunction

  int integrator_model = 37 * 4096;
  int pending_step = 0;

  // the model integrates on the rising edge with the gain in force there, like the filter
  task automatic check_filter(input int step);
    int expected;
    @(posedge ref_clk);
    integrator_model = clamp_model(integrator_model - int'(ki) * pending_step);
    #100;
    filter_error = 7'(step);
    @(negedge ref_clk);
    #100;
    expected = clamp_model(integrator_model - int'(kp) * step * 16) >> 2;
    check(filter_y == 16'(expected),
          $sformatf("filter e=%0d gave y=%0d, expected %0d", step, filter_y, expected));
    pending_step = step;
  endtask

  // whole loop, for reset and release
  logic [14:0] loop_c;
  logic [7:0]  loop_f1a;
  logic [7:0]  loop_f1b;
  logic [7:0]  loop_f2;
  logic        loop_clr;

  cauvet_loop loop (
    .ref_clk(ref_clk), .dith_clk(dith_clk), .rst_n(rst_n), .q(32'h0000_00ff), .sign(1'b1),
    .band(4'd5), .fine_preset(preset), .kp(kp), .ki(ki),
    .c(loop_c), .f1a(loop_f1a), .f1b(loop_f1b), .f2(loop_f2), .clr(loop_clr)
  );

  // rst_n starts unknown and falls at 100 ps, so the async resets see an edge.
  // The reduction idiom stands in for $isunknown, which Icarus 13 gets wrong on a
  // concatenation.
  initial #100 rst_n = 1'b0;

  always @(loop_c or loop_f1a or loop_f1b or loop_f2 or loop_clr or rst_n)
    if ($time > 100)
      check((^{loop_c, loop_f1a, loop_f1b, loop_f2, loop_clr}) !== 1'bx,
            $sformatf("loop output unknown at %0t: %b %b %b %b %b", $time, loop_c, loop_f1a, loop_f1b, loop_f2, loop_clr));

  task automatic check_mean(input int whole, input int fraction);
    int total;
    int expected;
    int low;
    int high;
    @(negedge ref_clk);
    y = 16'(whole * 1024 + fraction);
    repeat (8) @(posedge ref_clk);
    total = 0;
    low = 63;
    high = 0;
    repeat (1024) begin
      @(posedge dith_clk);
      #1;
      total += code;
      if (code < low) low = code;
      if (code > high) high = code;
    end
    expected = (whole == 63) ? 63 * 1024 : whole * 1024 + fraction;
    check(total >= expected - 1 && total <= expected + 1,
          $sformatf("sdm y=%0d+%0d/1024 summed %0d over 1024 cycles, expected %0d", whole, fraction, total, expected));
    check(low >= whole && high <= ((whole == 63) ? 63 : whole + 1),
          $sformatf("sdm y=%0d+%0d/1024 left its two codes (%0d..%0d)", whole, fraction, low, high));
  endtask

  int small_steps[12] = '{15, 15, 12, 7, 3, 0, -2, -1, 0, 32, -32, 5};
  int large_steps[19] = '{-32, -32, -32, -32, -32, -32, -32, -32, 1, 1,
                          32, 32, 32, 32, 32, 32, 32, 32, -1};

  initial begin
    // decode: full thermometers, bubbles, stray ones, saturation
    for (int count = 0; count <= 32; count++)
      check_decode(32'((64'd1 << count) - 1), count);
    check_decode(32'h0000_03ef, 9);
    check_decode(32'h0000_0bff, 11);
    check_decode(32'h7fff_ffff, 31);
    check_decode(32'hffff_fffe, 31);
    check_decode(32'hffff_ffff, 32);
    check_decode(32'h8000_0000, 1);

    // code map: every band and fine code
    for (int b = 0; b < 16; b++) begin
      band = 4'(b);
      fine = '0;
      #1;
      for (int k = 0; k < 15; k++)
        check(c[k] == (k < b), $sformatf("band %0d line c_%0d", b, k));
    end
    for (int f = 0; f < 64; f++) begin
      fine = 6'(f);
      #1;
      for (int k = 0; k < 8; k++) begin
        check(f1a[k] == (k < f / 8), $sformatf("fine %0d line f1a_%0d", f, k));
        check(f1b[k] == (k < f / 8 + 1), $sformatf("fine %0d line f1b_%0d", f, k));
        check(f2[k] == (k < f % 8), $sformatf("fine %0d line f2_%0d", f, k));
      end
      check($countones(f1a) * 8 + $countones(f2) == f, $sformatf("fine %0d does not add up", f));
    end

    // reset: preset codes, pfd held, every output known
    #20000;
    check(code == preset, $sformatf("sdm gave %0d in reset, expected the preset %0d", code, preset));
    check(loop_clr === 1'b1, "clr low in reset");
    check(loop_c === 15'h001f && loop_f1a === 8'h0f && loop_f1b === 8'h1f && loop_f2 === 8'h1f,
          "loop lines in reset differ from band 5 and fine 37");
    y = 16'(37 * 1024);
    @(posedge ref_clk);
    #1000;
    rst_n = 1'b1;
    @(negedge ref_clk);
    #1;
    check(loop_clr === 1'b0, "clr still high after the first falling edge");

    // filter, then both clamps with the largest gains
    filter_valid = 1'b1;
    foreach (small_steps[n])
      check_filter(small_steps[n]);
    kp = 8'd255;
    ki = 8'd255;
    foreach (large_steps[n])
      check_filter(large_steps[n]);
    kp = 8'd48;
    ki = 8'd25;

    // modulator
    repeat (4) @(posedge ref_clk);
    check_mean(37, 0);
    check_mean(36, 599);
    check_mean(10, 256);
    check_mean(0, 1);
    check_mean(31, 1023);
    check_mean(62, 512);
    check_mean(63, 1023);

    $display("logic test: %0d failures", failures);
    if (failures != 0)
      $fatal(1, "logic test failed");
    $finish;
  end

endmodule
