`timescale 1fs/1fs

module tb_crossing;

  localparam longint REF_HALF   = 64'd5_000_000;
  localparam longint REF_PERIOD = 64'd10_000_000;
  localparam int     WRITES_A   = 11;
  localparam int     WRITES_B   = 9;
  localparam int     WRITES     = 1 + WRITES_A + WRITES_B;
  localparam int     TIMED      = 1 + WRITES_A;
  localparam int     MAX_WRITES = 64;

  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // loop under test
  logic        ref_clk = 1'b0;
  logic        dith_clk = 1'b0;
  logic        rst_n;
  logic [31:0] q = '0;
  logic        sign = 1'b0;
  logic [15:0] preset = 16'd32768;
  logic [7:0]  kp = 8'd1;
  logic [14:0] c;
  logic [7:0]  f1a;
  logic [7:0]  f1b;
  logic [7:0]  f2;
  logic        clr;

  cauvet_loop loop (
    .ref_clk(ref_clk), .dith_clk(dith_clk), .rst_n(rst_n), .q(q), .sign(sign),
    .band(4'd5), .fine_preset(preset), .kp(kp), .ki(8'd0), .gear_cycles(6'd0),
    .c(c), .f1a(f1a), .f1b(f1b), .f2(f2), .clr(clr)
  );

  // falling reference edges at whole multiples of 10 ns
  always #REF_HALF ref_clk = ~ref_clk;

  // dith_clk at exactly 2*10/N ns, its rising edges at (step + 16 k)/16 periods after
  // the origin, each computed from the origin so that no rounding accumulates
  int ratio;
  int generation = 0;
  longint dith_period;

  task automatic run_dith(input longint origin, input int step, input int n, input int own);
    for (longint k = 0; generation == own; k++) begin
      #(origin + (step + 16 * k) * 2 * REF_PERIOD / (16 * n) - $time);
      if (generation != own)
        break;
      dith_clk = 1'b1;
      #(origin + (2 * step + 32 * k + 16) * REF_PERIOD / (16 * n) - $time);
      if (generation != own)
        break;
      dith_clk = 1'b0;
    end
  endtask

  // word bookkeeping, with the pointer's states in order (slot = index mod 3)
  logic [2:0] johnson[6] = '{3'b000, 3'b001, 3'b011, 3'b111, 3'b110, 3'b100};
  int         writes;
  int         words[MAX_WRITES];
  longint     write_time[MAX_WRITES];
  longint     first_edge[MAX_WRITES];
  longint     change[MAX_WRITES];
  bit         measured[MAX_WRITES];
  int         window_checks;
  int         guard = 1;
  longint     left_time[3];
  int         last_read_slot;
  longint     last_rise;
  int         last_code;

  function automatic int code_of(input logic [7:0] major, input logic [7:0] minor);
    return 8 * $countones(major) + $countones(minor);
  endfunction

  function automatic bit allowed(input int code, input int word);
    int whole = word / 1024;
    if (whole == 63)
      return code == 63;
    return code == whole || (word % 1024 != 0 && code == whole + 1);
  endfunction

  // writes, with the read window check
  // An event simulator resolves every flop cleanly, so the race of a metastable first
  // flop never shows here. The check is the window instead: a slot must not be written
  // while the reader selects it, nor within the dith_clk period after it stopped,
  // which is the edge that a late first flop can add.
  always @(negedge ref_clk)
    if (rst_n === 1'b1 && writes < MAX_WRITES) begin : write
      longint now;
      int slot;
      now = $time;
      slot = (writes + 1) % 3;
      check(loop.sdm.pointer === johnson[writes % 6],
            $sformatf("n=%0d write %0d found the pointer at %b, expected %b", ratio, writes, loop.sdm.pointer,
                      johnson[writes % 6]));
      check(int'(loop.sdm.read_slot) != slot,
            $sformatf("n=%0d write %0d into slot %0d while the reader selects it", ratio, writes, slot));
      check(now - left_time[slot] > guard * dith_period,
            $sformatf("n=%0d write %0d into slot %0d %0d fs after the reader left it", ratio, writes, slot,
                      now - left_time[slot]));
      window_checks++;
      words[writes]      = int'(loop.y);
      write_time[writes] = now;
      first_edge[writes] = -1;
      change[writes]     = -1;
      writes++;
    end

  always @(loop.sdm.read_slot) begin
    if (last_read_slot >= 0)
      left_time[last_read_slot] = $time;
    last_read_slot = int'(loop.sdm.read_slot);
  end

  // codes at the dco, read just after each rising dith_clk edge
  always @(posedge dith_clk) begin : sample
    longint edge_time;
    int code;
    bit valid;
    edge_time = $time;
    last_rise = edge_time;
    for (int j = 0; j < writes; j++)
      if (first_edge[j] < 0 && edge_time > write_time[j])
        first_edge[j] = edge_time - write_time[j];
    #1000;
    if (rst_n === 1'b1) begin
      code = code_of(f1a, f2);
      check(f1b === (f1a << 1 | 8'd1), $sformatf("n=%0d f1b %b does not follow f1a %b", ratio, f1b, f1a));
      valid = (writes == 0) ? (code == preset / 1024) : 1'b0;
      for (int j = (writes > 3 ? writes - 3 : 0); j < writes; j++)
        valid |= allowed(code, words[j]);
      check(valid, $sformatf("n=%0d code %0d at %0d fs is no word written lately", ratio, code, edge_time));
      if (code != last_code)
        for (int j = 0; j < writes; j++)
          if (measured[j] && change[j] < 0 && code == words[j] / 1024 && edge_time > write_time[j])
            change[j] = edge_time - write_time[j];
      last_code = code;
    end
  end

  // code retiming of the macro
  // The ring rises a divider delay before each rising dith_clk edge and once between them.
  // fine1's flops take the lines on the p1b edge that comes a fine2 delay before a rise of
  // dco_out, and fine2's on that rise, so both must take the same word.
  localparam longint FINE2 = 140_000;

  longint     divider = 150_000;

  logic       tap_fine1 = 1'b0;
  logic       tap_fine2 = 1'b0;
  logic [7:0] f1a_q;
  logic [7:0] f1b_q;
  logic [7:0] f2_q;
  logic [7:0] f1a_taken;
  logic [7:0] f2_taken;
  int         retimed_checks;

  task automatic ring_rises(input longint rise, input int own);
    longint ring = dith_period / 2;
    for (int k = 1; k <= 2; k++) begin
      #(rise + k * ring - divider - FINE2 - $time);
      if (generation != own)
        return;
      tap_fine1 = 1'b1;
      #FINE2;
      tap_fine2 = 1'b1;
      #(ring / 2 - FINE2);
      tap_fine1 = 1'b0;
      #FINE2;
      tap_fine2 = 1'b0;
    end
  endtask

  always @(posedge dith_clk)
    fork
      ring_rises($time, generation);
    join_none

  always @(posedge tap_fine1) begin
    f1a_q     <= f1a;
    f1b_q     <= f1b;
    f1a_taken = f1a;
    f2_taken  = f2;
  end

  always @(posedge tap_fine2) begin : retimed
    int code;
    bit valid;
    f2_q <= f2;
    #1000;
    if (rst_n === 1'b1 && writes > 0) begin
      check(f1a === f1a_taken && f2 === f2_taken,
            $sformatf("n=%0d the lines moved between the fine1 and fine2 captures at %0d fs", ratio, $time));
      code = code_of(f1a_q, f2_q);
      check(f1b_q === (f1a_q << 1 | 8'd1), $sformatf("n=%0d retimed f1b %b does not follow f1a %b", ratio, f1b_q, f1a_q));
      valid = 1'b0;
      for (int j = (writes > 4 ? writes - 4 : 0); j < writes; j++)
        valid |= allowed(code, words[j]);
      check(valid, $sformatf("n=%0d retimed code %0d at %0d fs is no word written lately", ratio, code, $time));
      retimed_checks++;
    end
  end

  // codes may move on rising dith_clk edges only
  always @(f1a or f1b or f2)
    if (rst_n === 1'b1)
      check($time == last_rise, $sformatf("n=%0d code lines moved at %0d fs, off a dith_clk edge", ratio, $time));

  task automatic drive(input int step);
    q = 32'((64'd1 << (step < 0 ? -step : step)) - 1);
    sign = step > 0;
  endtask

  // part A crosses 32.0 every cycle with kp = 2^-8 codes a step, part B moves between
  // whole codes (kp = 0.5 codes a step) so that each change can be timed
  int steps_a[WRITES_A] = '{1, -1, 2, -1, 1, -2, 1, -1, 2, -2, 1};
  int steps_b[3] = '{20, -20, 40};

  // The phase is that of dith_clk's rising edges after the rising reference edge
  // before the timed write, step sixteenths of a period plus offset.
  task automatic run_case(input int n, input int step, input longint offset);
    longint release_edge;
    real phase;
    int timed;
    generation++;
    dith_clk = 1'b0;
    rst_n = 1'b0;
    ratio = n;
    dith_period = 2 * REF_PERIOD / n;
    phase = (step * 2.0 * REF_PERIOD / (16 * n) + offset) / 1000.0;
    if (phase < 0)
      phase += dith_period / 1000.0;
    kp = 8'd1;
    drive(0);
    writes = 0;
    window_checks = 0;
    retimed_checks = 0;
    for (int j = 0; j < MAX_WRITES; j++)
      measured[j] = (j >= TIMED && j < WRITES);
    last_code = -1;

    // dith_clk runs from 45 ns before the release edge, and rst_n rises 8 ns before it.
    // Its origin lies a whole number of 20 ns (N periods) before the rising edge ahead
    // of the timed write.
    @(posedge ref_clk);
    for (int k = 0; k < 3; k++)
      left_time[k] = -64'sd1_000_000_000;
    last_read_slot = int'(loop.sdm.read_slot);
    release_edge = $time + REF_HALF + 5 * REF_PERIOD;
    fork
      run_dith(release_edge + TIMED * REF_PERIOD - REF_HALF - 16 * REF_PERIOD + offset, step, n, generation);
    join_none
    #(release_edge - REF_PERIOD + 2_000_000 - $time);
    rst_n = 1'b1;

    // the tdc word is set 1 ns after each rising edge for the falling edge that follows
    for (int j = 0; j < WRITES + 4; j++) begin
      @(posedge ref_clk);
      #1_000_000;
      if (j == 0)
        drive(24);
      else if (j <= WRITES_A)
        drive(steps_a[j - 1]);
      else begin
        kp = 8'd128;
        drive(j < WRITES ? steps_b[(j - 1 - WRITES_A) % 3] : 0);
      end
    end
    #(6 * REF_PERIOD);

    check(writes >= WRITES + 4 && window_checks == writes,
          $sformatf("n=%0d phase %0.3f ps: %0d writes and %0d window checks", n, phase, writes, window_checks));
    check(words[0] == preset, $sformatf("n=%0d release edge wrote %0d, expected the preset", n, words[0]));
    timed = 0;
    for (int j = TIMED; j < WRITES; j++) begin
      check(words[j] % 1024 == 0, $sformatf("n=%0d write %0d is %0d, not a whole code", n, j, words[j]));
      check(change[j] > 0 && first_edge[j] > 0 && change[j] - first_edge[j] >= 2 * dith_period - 2
            && change[j] - first_edge[j] <= 2 * dith_period + 2,
            $sformatf("n=%0d phase %0.3f ps write %0d: first edge %0d fs, change %0d fs", n, phase, j,
                      first_edge[j], change[j]));
      if (change[j] > 0)
        timed++;
    end
    check(timed == WRITES - TIMED, $sformatf("n=%0d phase %0.3f ps: %0d changes timed", n, phase, timed));
    check(retimed_checks > 2 * (WRITES - TIMED),
          $sformatf("n=%0d phase %0.3f ps: %0d retimed codes checked", n, phase, retimed_checks));
    $display("latency n=%0d phase_ps=%0.6f first_edge_ps=%0.3f change_ps=%0.3f", n, phase,
             first_edge[TIMED] / 1000.0, change[TIMED] / 1000.0);
  endtask

  // Sixteen steps a period, and 1 ps either side of the step at which a rising edge
  // lands exactly on the write (5 ns after the rising reference edge).
  initial begin
    int on_write;
    void'($value$plusargs("guard=%d", guard));
    void'($value$plusargs("divider=%d", divider));
    #1_000_000;
    rst_n = 1'b0;
    for (int n = 4; n <= 6; n++) begin
      on_write = (16 * n * REF_HALF / (2 * REF_PERIOD)) % 16;
      for (int step = 0; step < 16; step++)
        run_case(n, step, 0);
      run_case(n, on_write, -1000);
      run_case(n, on_write, 1000);
    end
    generation++;
    $display("crossing test: %0d failures", failures);
    if (failures != 0)
      $fatal(1, "crossing test failed");
    $finish(0);
  end

endmodule
