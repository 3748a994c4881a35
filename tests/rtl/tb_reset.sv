`timescale 1ps/1ps

module tb_reset;

  localparam int REF_HALF    = 5000;
  localparam int DITH_HALF   = 2000;
  localparam int FB_DELAY    = 1300;
  localparam int RESET_TIME  = 87300;
  localparam int RUN_CYCLES  = 600;

  int failures = 0;

  // clocks, with fb at the reference frequency and another phase
  logic ref_clk = 1'b0;
  logic dith_clk = 1'b0;
  logic fb = 1'b0;
  logic rst_n;

  always #REF_HALF ref_clk = ~ref_clk;
  always #DITH_HALF dith_clk = ~dith_clk;

  initial begin
    #FB_DELAY;
    forever #REF_HALF fb = ~fb;
  end

  // apb and tdc at rest, the logic
  `include "ctrl_instance.svh"

  // Each output is checked on its own through the reduction xor, which is unknown
  // whenever a bit is unknown or floating. $isunknown is wrong on a concatenation in
  // Icarus 13.
  task automatic check(input logic reduced, input string name, input string value);
    if (reduced === 1'bx) begin
      failures++;
      $display("FAIL %s unknown at %0t ps: %s", name, $time, value);
    end
  endtask

  bit checking = 1'b0;

  always @(posedge ref_clk or negedge ref_clk or posedge dith_clk or negedge dith_clk or
           posedge fb or negedge fb)
    if (checking) begin
      check(^prdata,  "prdata",  $sformatf("%b", prdata));
      check(^pready,  "pready",  $sformatf("%b", pready));
      check(^bias_en, "bias_en", $sformatf("%b", bias_en));
      check(^en,      "en",      $sformatf("%b", en));
      check(^c,       "c",       $sformatf("%b", c));
      check(^f1a,     "f1a",     $sformatf("%b", f1a));
      check(^f1b,     "f1b",     $sformatf("%b", f1b));
      check(^f2,      "f2",      $sformatf("%b", f2));
      check(^n,       "n",       $sformatf("%b", n));
      check(^clr,     "clr",     $sformatf("%b", clr));
      check(^bypass,  "bypass",  $sformatf("%b", bypass));
      check(^locked,  "locked",  $sformatf("%b", locked));
    end

  // rst_n starts unknown and falls at 100 ps, so that every asynchronous reset sees an
  // edge. No clock moves at 100 ps, so the first check is the first edge after the fall.
  initial begin
    #100;
    rst_n = 1'b0;
    checking = 1'b1;
    #(RESET_TIME - $time);
    rst_n = 1'b1;
    repeat (RUN_CYCLES) @(negedge ref_clk);
    checking = 1'b0;
    $display("state %0d at the end, locked %b", ctrl.state, locked);
    $display("reset test: %0d failures", failures);
    $finish(0);
  end

endmodule
