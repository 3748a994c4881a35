`timescale 1ps/1ps

module tb_ctrl;

  localparam int OFF       = 0;
  localparam int POWER_UP  = 1;
  localparam int SEARCH    = 2;
  localparam int ACQUIRE   = 3;
  localparam int CALIBRATE = 4;
  localparam int TRACK     = 5;
  localparam int HOLD      = 6;

  localparam logic [2:0] CTRL    = 3'd0;
  localparam logic [2:0] STATUS  = 3'd1;
  localparam logic [2:0] BAND    = 3'd2;
  localparam logic [2:0] FINE    = 3'd3;
  localparam logic [2:0] GAIN    = 3'd4;
  localparam logic [2:0] CALRES  = 3'd5;
  localparam logic [2:0] LOCKCFG = 3'd6;
  localparam logic [2:0] ID      = 3'd7;

  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // clocks
  logic ref_clk = 1'b0;
  logic dith_clk = 1'b0;
  logic fb = 1'b0;
  logic rst_n;

  always #5000 ref_clk = ~ref_clk;
  always #2000 dith_clk = ~dith_clk;

  // fb at a fixed half period, or at a rate set by the band for the search check
  int fb_half = 5000;
  bit fb_by_band = 1'b0;

  function automatic int band_half(input int band);
    int period = 9500 + 1500 * (band - 8);
    return (period < 4000 ? 4000 : period) / 2;
  endfunction

  // apb and tdc at rest, the logic
  `include "ctrl_instance.svh"

  initial begin
    #1300;
    forever begin
      #(fb_by_band ? band_half($countones(c)) : fb_half);
      fb = ~fb;
    end
  end

  // sample count and output history, taken on each falling edge
  int samples = 0;
  int bias_rise;
  int clr_fall;
  int en_low;
  int en_drops;
  int en_longest;

  always @(negedge ref_clk) begin
    samples++;
    #1;
    if (en === 1'b0 && ctrl.state >= SEARCH)
      en_low++;
    else if (en_low != 0) begin
      en_drops++;
      if (en_low > en_longest)
        en_longest = en_low;
      en_low = 0;
    end
  end

  always @(posedge bias_en) bias_rise = samples;
  always @(negedge clr) clr_fall = samples;

  // samples in a row with the integrator at its top word, counted with the values before each edge
  int top_run = 0;
  int calibrate_at;
  int track_at;
  int locked_at;

  always @(negedge ref_clk)
    top_run = (ctrl.seq.counting && ctrl.seq.top) ? top_run + 1 : 0;

  always @(ctrl.state) begin
    if (ctrl.state == CALIBRATE) calibrate_at = samples;
    if (ctrl.state == TRACK) track_at = samples;
  end

  always @(posedge locked) locked_at = samples;

  // tdc word, driven after each falling edge for the next sample
  int  error_value = 0;
  bit  cal_pattern = 1'b0;
  int  up_value = 10;
  int  down_value = 0;
  int  released_value = 0;

  function automatic logic [31:0] thermometer(input int size);
    return 32'((64'd1 << size) - 64'd1);
  endfunction

  always @(negedge ref_clk) begin : drive
    int value;
    #100;
    value = error_value;
    if (cal_pattern && ctrl.state == CALIBRATE && ctrl.cal.measuring)
      value = (ctrl.cal.sample == 7) ? up_value : (ctrl.cal.sample == 12) ? down_value :
              (ctrl.cal.sample > 12) ? released_value : 0;
    q = thermometer(value < 0 ? -value : value);
    sign = value > 0;
  end

  // apb, with the write taking effect on the rising edge that ends the access phase
  task automatic apb_write(input logic [2:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    #500;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge ref_clk);
    #500;
    penable = 1'b1;
    @(posedge ref_clk);
    #500;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [2:0] address, output logic [15:0] data);
    @(posedge ref_clk);
    #500;
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(posedge ref_clk);
    #500;
    penable = 1'b1;
    #3000;
    data = prdata;
    @(posedge ref_clk);
    #500;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic expect_read(input logic [2:0] address, input logic [15:0] expected, input string what);
    logic [15:0] data;
    apb_read(address, data);
    check(data === expected, $sformatf("%s read %h, expected %h", what, data, expected));
  endtask

  task automatic wait_state(input int target, input int limit, input string what);
    int start = samples;
    while (ctrl.state != target && samples - start < limit) begin
      @(negedge ref_clk);
      #200;
    end
    check(ctrl.state == target, $sformatf("%s: state %0d after %0d samples, expected %0d",
                                          what, ctrl.state, samples - start, target));
  endtask

  task automatic restart_all();
    @(negedge ref_clk);
    #2000;
    rst_n = 1'b0;
    fb_by_band = 1'b0;
    fb_half = 5000;
    error_value = 0;
    cal_pattern = 1'b0;
    en_low = 0;
    en_drops = 0;
    en_longest = 0;
    bias_rise = -1;
    clr_fall = -1;
    #20000;
    rst_n = 1'b1;
  endtask

  // calibration step on its own, at every ratio and a sweep of dith_clk phases
  logic       step_clk = 1'b0;
  int         step_half = 2000;
  logic       step_up = 1'b0;
  logic       step_down = 1'b0;
  logic [2:0] step_n = 3'd5;
  logic [5:0] step_in = 6'd30;
  logic [5:0] step_code;
  logic       step_clipped;
  bit         step_running = 1'b0;

  initial begin
    wait (step_running);
    forever #step_half step_clk = ~step_clk;
  end

  cauvet_calstep step (
    .dith_clk(step_clk), .rst_n(rst_n), .up_request(step_up), .down_request(step_down),
    .n_div(step_n), .code_in(step_in), .code(step_code), .clipped(step_clipped)
  );

  task automatic check_step(input int ratio, input bit up, input int code, input int offset);
    int     cycles = 0;
    int     expected;
    longint request;
    longint first = -1;
    logic   clip_before;
    step_n = 3'(ratio);
    step_in = 6'(code);
    expected = up ? code + 5 : code - 5;
    expected = expected > 63 ? 63 : expected < 0 ? 0 : expected;
    repeat (4) @(posedge step_clk);
    @(negedge ref_clk);
    #(offset);
    clip_before = step_clipped;
    request = $time;
    if (up)
      step_up = ~step_up;
    else
      step_down = ~step_down;
    repeat (3 * ratio + 8) begin
      @(posedge step_clk);
      #1;
      if (step_code != step_in) begin
        cycles++;
        if (first < 0)
          first = $time - 1;
        check(step_code == 6'(expected), $sformatf("step n=%0d from %0d gave %0d, expected %0d",
                                                   ratio, code, step_code, expected));
      end
    end
    check(cycles == ratio, $sformatf("step n=%0d up=%0d lasted %0d dith_clk cycles", ratio, up, cycles));
    check(first >= 0 && first - request <= 6 * step_half,
          $sformatf("step n=%0d landed %0d ps after the request", ratio, first - request));
    check((step_clipped != clip_before) == (up ? code > 58 : code < 5),
          $sformatf("step n=%0d up=%0d from %0d clip flag %b -> %b", ratio, up, code, clip_before, step_clipped));
  endtask

  // filter gains for the next sample, one sample at a time
  task automatic check_gains(input int value, input int kp, input int ki, input string what);
    error_value = value;
    @(negedge ref_clk);
    #200;
    check(ctrl.kp_filter == 8'(kp) && ctrl.ki_filter == 8'(ki),
          $sformatf("gains at %s are %0d and %0d, expected %0d and %0d", what, ctrl.kp_filter, ctrl.ki_filter, kp, ki));
  endtask

  // A calibration with readings of 0 before, up_value and down_value over eight pairs:
  // the held words sit a quarter code off the integrator, which returns at sample 12,
  // and the integrator ends at their mean less 8192 D / G.
  task automatic check_calibration();
    int held_sum = 0;
    int total = 8 * (2 * up_value - down_value);
    int drift = 8 * down_value;
    int shift;
    int lock;
    int begin_at = samples;
    shift = (8192 * (drift < 0 ? -drift : drift) + total / 2) / total;
    shift = drift < 0 ? -shift : shift;
    while (ctrl.state == CALIBRATE && samples - begin_at < 200) begin
      @(negedge ref_clk);
      if (ctrl.cal.measuring && ctrl.cal.sample == 2) begin
        held_sum += ctrl.integrator;
        check(ctrl.integrator == ctrl.cal.resume + (ctrl.cal.pair[0] ? -1024 : 1024),
              $sformatf("held word %0d in pair %0d, integrator %0d", ctrl.integrator, ctrl.cal.pair,
                        ctrl.cal.resume));
      end
      if (ctrl.cal.measuring && ctrl.cal.sample == 13)
        check(ctrl.filter.integrator == ctrl.cal.resume, "integrator not back at sample 12");
      #200;
    end
    lock = held_sum / 8 - shift;
    check(ctrl.state == TRACK, "calibration did not end in track");
    check(samples - begin_at == 8 * 17 + 17, $sformatf("calibration took %0d samples", samples - begin_at));
    check(ctrl.filter.integrator == 18'(lock),
          $sformatf("integrator loaded with %0d, expected the lock code %0d", ctrl.filter.integrator, lock));
    expect_read(CALRES, 16'(total), "CALRES");
  endtask

  logic [15:0] data;
  int          start;
  int          used;

  initial begin
    #100;
    rst_n = 1'b0;
    bias_rise = -1;
    clr_fall = -1;
    #20000;

    // outputs and registers at reset
    check(bias_en === 1'b0 && en === 1'b0 && clr === 1'b1 && locked === 1'b0 && bypass === 1'b0,
          "control outputs at reset");
    check(c === 15'h7fff && n === 3'd5 && pready === 1'b1, "band, ratio or pready at reset");
    check(f1a === 8'h0f && f1b === 8'h1f && f2 === 8'h00, "fine lines at reset differ from code 32");
    rst_n = 1'b1;
    expect_read(CTRL, 16'h0151, "CTRL at reset");
    apb_read(STATUS, data);
    check(data[15:3] == 0 && data[2:0] <= 3'd1, $sformatf("STATUS at reset read %h", data));
    expect_read(BAND, 16'h000f, "BAND at reset");
    expect_read(FINE, 16'h4000, "FINE at reset");
    expect_read(GAIN, 16'h0421, "GAIN at reset");
    expect_read(CALRES, 16'h0000, "CALRES at reset");
    expect_read(LOCKCFG, 16'h8202, "LOCKCFG at reset");
    expect_read(ID, 16'hca01, "ID");

    // register writes, with the block disabled
    apb_write(CTRL, 16'h0000);
    wait_state(OFF, 4, "disable");
    check(bias_en === 1'b0 && en === 1'b0 && clr === 1'b1, "outputs when disabled");
    apb_write(CTRL, 16'h01ea);
    expect_read(CTRL, 16'h01e8, "CTRL with mode 2, n_div 6, skip_cal and restart");
    check(bypass === 1'b1 && n === 3'd6, "bypass or n after the CTRL write");
    expect_read(GAIN, 16'h0317, "GAIN at N = 6");
    apb_write(CTRL, 16'h0044);
    expect_read(CTRL, 16'h0044, "CTRL with mode 1, n_div 4 and dither low");
    check(bypass === 1'b0 && n === 3'd4, "bypass or n after the second CTRL write");
    expect_read(GAIN, 16'h041e, "GAIN at N = 4");
    apb_write(CTRL, 16'h0070);
    expect_read(GAIN, 16'h0421, "GAIN at n_div 7");
    apb_write(BAND, 16'hffff);
    expect_read(BAND, 16'h800f, "BAND with override");
    apb_write(BAND, 16'h8007);
    expect_read(BAND, 16'h8007, "BAND override at 7");
    check(c === 15'h007f, $sformatf("c with the band override at 7 is %h", c));
    apb_write(BAND, 16'h0003);
    expect_read(BAND, 16'h000f, "BAND after the override cleared in off");
    apb_write(FINE, 16'h8000 | 16'd12345);
    repeat (3) @(negedge ref_clk);
    expect_read(FINE, 16'h8000 | 16'd12345, "FINE override");
    check(ctrl.y == 16'd24690, $sformatf("y under the FINE override is %0d", ctrl.y));
    apb_write(FINE, 16'h0000);
    apb_write(LOCKCFG, 16'h1234);
    expect_read(LOCKCFG, 16'h1234, "LOCKCFG");
    apb_write(CALRES, 16'hffff);
    expect_read(CALRES, 16'h0000, "CALRES after a write");
    apb_write(ID, 16'h0000);
    expect_read(ID, 16'hca01, "ID after a write");
    apb_write(GAIN, 16'h1234);
    expect_read(GAIN, 16'h1234, "GAIN written");
    apb_write(CTRL, 16'h0160);
    expect_read(GAIN, 16'h1234, "GAIN kept through an n_div change");

    // band search with fb set by the band: band 8 is the first to count 16
    restart_all();
    fb_by_band = 1'b1;
    wait_state(ACQUIRE, 400, "search to band 8");
    check($countones(c) == 8, $sformatf("search took band %0d, expected 8", $countones(c)));
    check(clr_fall - bias_rise == 179, $sformatf("search to band 8 took %0d samples, expected 179",
                                                 clr_fall - bias_rise));
    check(en_drops == 7 && en_longest == 1, $sformatf("en dropped %0d times, at most %0d samples",
                                                      en_drops, en_longest));
    check(ctrl.filter.elapsed == 6'd1 && ctrl.filter.integrator == 18'd131072,
          "filter not released from 32.0 with its gear window restarted");

    // fb too slow in every band: band 0 is taken after the longest search
    restart_all();
    fb_half = 10000;
    wait_state(ACQUIRE, 400, "search to band 0");
    check($countones(c) == 0, $sformatf("slow search took band %0d", $countones(c)));
    check(clr_fall - bias_rise == 339, $sformatf("search to band 0 took %0d samples, expected 339",
                                                 clr_fall - bias_rise));

    // fb at exactly the reference counts 16 and takes band 15
    restart_all();
    wait_state(ACQUIRE, 100, "search at band 15");
    check($countones(c) == 15 && clr_fall - bias_rise == 39,
          $sformatf("search at 100 MHz took band %0d after %0d samples", $countones(c), clr_fall - bias_rise));

    // acquisition and calibration with readings of 10 up and 3 down: G = 136, D = 24,
    // kp = (33 * 206 + 68) / 136 = 50, ki = (4 * 206 + 68) / 136 = 6 and the lock code
    // 1446 below the mean held word
    restart_all();
    fb_by_band = 1'b1;
    cal_pattern = 1'b1;
    up_value = 10;
    down_value = 3;
    released_value = -3;
    wait_state(CALIBRATE, 400, "acquire");
    check_calibration();
    expect_read(GAIN, {8'd6, 8'd50}, "calibrated GAIN");
    apb_read(STATUS, data);
    check(data[6:5] == 2'b01, $sformatf("cal_done and cal_fail read %b", data[6:5]));
    check(calibrate_at - clr_fall == 16, $sformatf("acquired %0d samples after release", calibrate_at - clr_fall));
    cal_pattern = 1'b0;
    start = samples;
    wait (locked === 1'b1 || samples - start > 100);
    #1;
    check(locked === 1'b1 && locked_at - track_at == 32,
          $sformatf("locked %0d samples after entering track", locked_at - track_at));

    // hold freezes the filter against a large error
    apb_write(CTRL, 16'h0155);
    wait_state(HOLD, 4, "hold");
    used = ctrl.y;
    error_value = 20;
    repeat (10) @(negedge ref_clk);
    check(ctrl.y == used && locked === 1'b0, "hold did not freeze the filter or left locked high");
    error_value = 0;
    apb_write(CTRL, 16'h0151);
    wait_state(TRACK, 4, "hold released");

    // loss of lock from four saturated samples
    wait (locked === 1'b1);
    @(negedge ref_clk);
    error_value = 32;
    repeat (3) @(negedge ref_clk);
    #200;
    check(ctrl.state == TRACK, "lost lock before the fourth saturated sample");
    @(negedge ref_clk);
    #200;
    check(ctrl.state == ACQUIRE && locked === 1'b0, "no loss of lock after four saturated samples");
    error_value = 0;
    expect_read(GAIN, 16'h0421, "GAIN after a loss of lock");
    apb_read(STATUS, data);
    check(data[4] == 1'b1, "lost not set");
    apb_write(STATUS, 16'h0010);
    apb_read(STATUS, data);
    check(data[4] == 1'b0, "lost not cleared");

    // acquisition gains: kp and ki x 8, at saturation kp x 4 and ki x 8
    check_gains(-31, 33, 32, "acquisition");
    check_gains(32, 132, 32, "saturation");
    check_gains(30, 33, 32, "acquisition");
    check_gains(-32, 132, 32, "saturation");
    apb_write(GAIN, {8'd8, 8'd100});
    check_gains(-32, 255, 64, "saturation with GAIN written");
    check_gains(-31, 100, 64, "acquisition with GAIN written");

    // an integrator held at its top word moves the band up and the integrator down by 43.5
    // codes; y reaches 63 well before the integrator does
    apb_write(GAIN, {8'd8, 8'd20});
    error_value = -32;
    start = $countones(c);
    wait (ctrl.seq.move_up === 1'b1 || samples > 100000);
    #200;
    used = ctrl.integrator;
    @(negedge ref_clk);
    #200;
    check($countones(c) == start + 1 && en === 1'b0 && clr === 1'b1, "band move at the top word");
    check(top_run == 16, $sformatf("band moved after %0d samples at the top word", top_run));
    check(used > 178176 && ctrl.filter.integrator == 18'(used - 178176) && ctrl.filter.elapsed == 6'd1,
          $sformatf("integrator after the move is %0d from %0d, expected %0d", ctrl.filter.integrator, used,
                    used - 178176));
    @(negedge ref_clk);
    #200;
    check(en === 1'b1 && clr === 1'b1, "second sample of the band move");
    @(negedge ref_clk);
    #200;
    check(en === 1'b1 && clr === 1'b0 && ctrl.filter.elapsed == 6'd3, "third sample of the band move");
    error_value = 0;

    // second calibration, with the held words below the lock code: D = -24, G = 184
    cal_pattern = 1'b1;
    up_value = 10;
    down_value = -3;
    wait_state(CALIBRATE, 300, "second acquisition");
    check_calibration();
    cal_pattern = 1'b0;
    expect_read(GAIN, {8'd8, 8'd20}, "GAIN written kept through a calibration");

    // restart from track
    apb_write(CTRL, 16'h0153);
    @(negedge ref_clk);
    #200;
    check(ctrl.state == SEARCH && en === 1'b0 && clr === 1'b1 && c === 15'h7fff, "restart");
    @(negedge ref_clk);
    #200;
    check(en === 1'b1, "en did not rise a sample after the restart");
    expect_read(CTRL, 16'h0151, "CTRL after restart");

    // acquired at code 60 in band 15: no band to move to, and the step clips
    restart_all();
    fb_half = 4000;
    cal_pattern = 1'b1;
    apb_write(FINE, 16'h8000 | 16'(60 * 512));
    wait_state(ACQUIRE, 100, "fast search");
    check($countones(c) == 15, "fast search did not keep band 15");
    repeat (20) @(negedge ref_clk);
    apb_write(FINE, 16'(60 * 512));
    wait_state(TRACK, 300, "calibration with a clipped step");
    apb_read(STATUS, data);
    check(data[6:5] == 2'b11, $sformatf("cal_done and cal_fail read %b after a clipped step", data[6:5]));
    expect_read(GAIN, 16'h0421, "GAIN after a failed calibration");

    // code held at 63 in band 15 sets search_fail
    wait_state(TRACK, 10, "track");
    error_value = -32;
    wait_state(ACQUIRE, 100, "loss from saturation");
    start = samples;
    wait (ctrl.search_fail === 1'b1 || samples - start > 200);
    check(ctrl.search_fail === 1'b1 && ctrl.state == ACQUIRE && $countones(c) == 15,
          "search_fail at code 63 in band 15");
    apb_read(STATUS, data);
    check(data[7] == 1'b1, "search_fail not read");
    error_value = 0;

    // acquired at code 60 in band 8: the band moves and the loop goes on to calibrate
    restart_all();
    fb_by_band = 1'b1;
    apb_write(FINE, 16'h8000 | 16'(60 * 512));
    wait_state(ACQUIRE, 400, "search to band 8");
    repeat (20) @(negedge ref_clk);
    apb_write(FINE, 16'(60 * 512));
    wait (ctrl.seq.move == 2'd1 || samples > 100000);
    #200;
    check($countones(c) == 9, $sformatf("band after acquiring at code 60 is %0d", $countones(c)));
    check(ctrl.filter.integrator == 18'(60 * 4096 - 178176),
          $sformatf("integrator after the move is %0d", ctrl.filter.integrator));
    wait_state(CALIBRATE, 100, "calibration after the move");

    // calibration step, at every ratio, for several dith_clk phases
    step_running = 1'b1;
    for (int ratio = 4; ratio <= 6; ratio++) begin
      step_half = 10000 / ratio;
      for (int offset = 0; offset < 4000; offset += 700) begin
        check_step(ratio, 1'b1, 30, offset);
        check_step(ratio, 1'b0, 30, offset);
      end
      check_step(ratio, 1'b1, 58, 300);
      check_step(ratio, 1'b1, 59, 300);
      check_step(ratio, 1'b0, 5, 300);
      check_step(ratio, 1'b0, 4, 300);
    end

    $display("ctrl test: %0d failures", failures);
    $finish(0);
  end

endmodule
