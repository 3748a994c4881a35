module cauvet_sdm (
  input  logic        ref_clk,
  input  logic        dith_clk,
  input  logic        rst_n,
  input  logic [15:0] y,
  input  logic [5:0]  fine_preset,
  output logic [5:0]  code
);

  // ref side
  // Two hold words are written in turn and the strobe names the newer one. The
  // synchroniser needs up to three dith_clk periods (15 ns at 200 MHz), longer than
  // one reference period, so a single hold word would change while it is read.
  logic [15:0] word_0;
  logic [15:0] word_1;
  logic        strobe;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      word_0 <= '0;
      word_1 <= '0;
      strobe <= 1'b0;
    end else begin
      if (strobe)
        word_0 <= y;
      else
        word_1 <= y;
      strobe <= ~strobe;
    end

  // dith side
  // A new word first sets the code on the third dith_clk rising edge after the
  // ref_clk edge that wrote it, 2 to 3 dith_clk periods later since the phase
  // between the clocks is free.
  logic [2:0]  sync;
  logic [15:0] word;
  logic [10:0] sum;
  logic [9:0]  accumulator;
  logic [5:0]  code_reg;
  logic        running;

  assign word = sync[1] ? word_1 : word_0;
  assign sum  = {1'b0, accumulator} + {1'b0, word[9:0]};

  always_ff @(posedge dith_clk or negedge rst_n)
    if (!rst_n) begin
      sync        <= '0;
      accumulator <= '0;
      code_reg    <= '0;
      running     <= 1'b0;
    end else begin
      sync        <= {sync[1:0], strobe};
      accumulator <= sum[9:0];
      code_reg    <= (word[15:10] == 6'd63) ? 6'd63 : word[15:10] + {5'd0, sum[10]};
      running     <= running | sync[2];
    end

  // the preset drives the code until the first word has arrived; running rises one
  // edge after code_reg has taken that word, and the word equals the preset then
  assign code = running ? code_reg : fine_preset;

endmodule
