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

  cauvet_codemap codemap (.band(band), .step(4'd0), .fine(fine), .c(c), .f1a(f1a), .f1b(f1b), .f2(f2));

  // modulator, clocks at 100 MHz and 4.1 ns so that their phase walks
  logic        ref_clk = 1'b0;
  logic        dith_clk = 1'b0;
  logic        rst_n;
  logic [15:0] y = '0;
  logic [15:0] preset = 16'd38195;
  logic [5:0]  code;

  always #5000 ref_clk = ~ref_clk;
  always #2050 dith_clk = ~dith_clk;

  cauvet_sdm sdm (
    .ref_clk(ref_clk), .dith_clk(dith_clk), .rst_n(rst_n),
    .y(y), .t(4'd0), .fine_preset(preset), .code(code), .step()
  );

  // filter, checked against an integer model of y = I - Kp*e and I <= I - Ki*e
  logic              filter_rst_n;
  logic signed [6:0] filter_error = '0;
  logic              filter_valid = 1'b0;
  logic [15:0]       filter_preset = '0;
  logic [7:0]        kp = 8'd48;
  logic [7:0]        ki = 8'd25;
  logic [5:0]        gear = '0;
  logic [15:0]       filter_y;

  cauvet_filter filter (
    .ref_clk(ref_clk), .rst_n(filter_rst_n), .valid(filter_valid), .e(filter_error),
    .fine_preset(filter_preset), .kp(kp), .ki(ki), .gear_cycles(gear), .load(1'b0), .keep_gear(1'b0), .load_value('0),
    .y(filter_y), .integrator_next()
  );

  function automatic int clamp_model(input int value);
    return (value < 0) ? 0 : (value > 262143) ? 262143 : value;
  endfunction

  function automatic int y_model(input int integrator, input int step);
    return clamp_model(integrator - int'(kp) * step * 16) >> 2;
  endfunction

  int integrator_model;
  int elapsed_model;
  int size_1_model;
  int size_2_model;
  bit ended_model;
  int held_cycles;
  int window_updates;

  task automatic reset_filter(input int preset_word, input int window);
    @(negedge ref_clk);
    #1000;
    filter_rst_n = 1'b0;
    filter_valid = 1'b0;
    filter_preset = 16'(preset_word);
    gear = 6'(window);
    integrator_model = preset_word * 4;
    elapsed_model = 0;
    size_1_model = 0;
    size_2_model = 0;
    ended_model = 1'b0;
    #1000;
    filter_rst_n = 1'b1;
  endtask

  // y is checked before and after each falling edge, so the edge's own update shows at once
  task automatic check_filter(input int step, input bit valid);
    int used;
    int size;
    bit held;
    @(posedge ref_clk);
    #100;
    filter_error = 7'(step);
    filter_valid = valid;
    used = valid ? step : 0;
    #900;
    check(filter_y == 16'(y_model(integrator_model, used)),
          $sformatf("filter e=%0d before the edge gave y=%0d, expected %0d", used, filter_y, y_model(integrator_model, used)));
    @(negedge ref_clk);
    // the gear ends at the window's end or once |e| is no smaller than two samples before
    size = (used < 0) ? -used : used;
    ended_model = ended_model || elapsed_model >= int'(gear) || (elapsed_model >= 5 && size >= size_2_model);
    held = !ended_model && size >= 3;
    size_2_model = size_1_model;
    size_1_model = size;
    if (held)
      held_cycles++;
    else begin
      integrator_model = clamp_model(integrator_model - int'(ki) * used);
      if (valid && elapsed_model < int'(gear))
        window_updates++;
    end
    if (elapsed_model < 63)
      elapsed_model++;
    #100;
    check(filter_y == 16'(y_model(integrator_model, used)),
          $sformatf("filter e=%0d after the edge (cycle %0d, gear %0d) gave y=%0d, expected %0d",
                    used, elapsed_model - 1, gear, filter_y, y_model(integrator_model, used)));
  endtask

  // whole loop, for reset and release
  logic [14:0] loop_c;
  logic [7:0]  loop_f1a;
  logic [7:0]  loop_f1b;
  logic [7:0]  loop_f2;
  logic        loop_clr;

  cauvet_loop loop (
    .ref_clk(ref_clk), .dith_clk(dith_clk), .rst_n(rst_n), .q(32'h0000_00ff), .sign(1'b1),
    .band(4'd5), .fine_preset(preset), .kp(8'd48), .ki(8'd25), .gear_cycles(6'd32),
    .c(loop_c), .f1a(loop_f1a), .f1b(loop_f1b), .f2(loop_f2), .clr(loop_clr)
  );

  // rst_n starts unknown and falls at 100 ps, so the async resets see an edge.
  // The reduction idiom stands in for $isunknown, which Icarus 13 gets wrong on a
  // concatenation.
  initial begin
    #100;
    rst_n = 1'b0;
    filter_rst_n = 1'b0;
  end

  always @(loop_c or loop_f1a or loop_f1b or loop_f2 or loop_clr or rst_n)
    if ($time > 100)
      check((^{loop_c, loop_f1a, loop_f1b, loop_f2, loop_clr}) !== 1'bx,
            $sformatf("loop output unknown at %0t: %b %b %b %b %b", $time, loop_c, loop_f1a, loop_f1b, loop_f2, loop_clr));

  task automatic check_mean(input int whole, input int fraction);
    int total;
    int expected;
    int low;
    int high;
    @(posedge ref_clk);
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

  int window_steps[5] = '{15, 2, -3, 3, -2};
  int stalled_steps[8] = '{-12, -9, -6, -5, -6, -5, -4, -3};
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
    check(code == preset[15:10], $sformatf("sdm gave %0d in reset, expected the preset %0d", code, preset[15:10]));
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
    check(loop.sdm.word_1 === preset, $sformatf("release edge wrote %0d, expected the preset %0d", loop.sdm.word_1, preset));

    // filter: preset with a fraction and a gear window of 6 cycles, then both clamps with the largest gains
    held_cycles = 0;
    window_updates = 0;
    reset_filter(38195, 6);
    check_filter(20, 1'b0);
    foreach (window_steps[n])
      check_filter(window_steps[n], 1'b1);
    foreach (small_steps[n])
      check_filter(small_steps[n], 1'b1);
    kp = 8'd255;
    ki = 8'd255;
    foreach (large_steps[n])
      check_filter(large_steps[n], 1'b1);
    kp = 8'd48;
    ki = 8'd25;
    check(held_cycles == 3 && window_updates == 2,
          $sformatf("gear window held %0d and updated %0d cycles, expected 3 and 2", held_cycles, window_updates));

    // gear off, preset at the top
    held_cycles = 0;
    reset_filter(65535, 0);
    check_filter(0, 1'b0);
    check_filter(-4, 1'b1);
    check_filter(5, 1'b1);
    check_filter(-3, 1'b1);
    check_filter(9, 1'b1);
    check(held_cycles == 0, $sformatf("gear 0 held the integrator in %0d cycles", held_cycles));

    // longest window, a constant error of 3 steps: the gear ends at the fifth sample
    held_cycles = 0;
    reset_filter(20736, 63);
    check_filter(0, 1'b0);
    repeat (66)
      check_filter(3, 1'b1);
    check(held_cycles == 4, $sformatf("gear 63 held a constant error in %0d cycles, expected 4", held_cycles));

    // an error that keeps falling is held to the end of a 10-cycle window
    held_cycles = 0;
    reset_filter(20736, 10);
    check_filter(0, 1'b0);
    for (int k = 0; k < 15; k++)
      check_filter(20 - k, 1'b1);
    check(held_cycles == 9, $sformatf("gear 10 held a falling error in %0d cycles, expected 9", held_cycles));

    // an error that stops falling ends the gear early, and a later fall does not restart it
    held_cycles = 0;
    reset_filter(20736, 10);
    check_filter(0, 1'b0);
    foreach (stalled_steps[n])
      check_filter(stalled_steps[n], 1'b1);
    check(held_cycles == 4, $sformatf("gear 10 held a stalled error in %0d cycles, expected 4", held_cycles));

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
    $finish(0);
  end

endmodule
