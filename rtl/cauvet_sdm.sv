module cauvet_sdm (
  input  logic        ref_clk,
  input  logic        dith_clk,
  input  logic        rst_n,
  input  logic [15:0] y,
  input  logic [3:0]  t,
  input  logic [15:0] fine_preset,
  output logic [5:0]  code,
  output logic [3:0]  step
);

  // johnson states 000 001 011 111 110 100 name slots 0 1 2 0 1 2
  function automatic logic [1:0] slot_of(input logic [2:0] state);
    case (state)
      3'b000, 3'b111: slot_of = 2'd0;
      3'b001, 3'b110: slot_of = 2'd1;
      default:        slot_of = 2'd2;
    endcase
  endfunction

  // ref side
  // Three hold words are written in turn on the falling edge, and the pointer names
  // the newest. A word is read until at most three dith_clk periods after the next
  // write (25 ns after its own at 200 MHz) and rewritten 30 ns after its own write.
  // Each word carries y and the count of track band steps t, so that a band step and
  // the fine code's shift reach the DCO from the same dith_clk edge.
  logic [19:0] word_0;
  logic [19:0] word_1;
  logic [19:0] word_2;
  logic [2:0]  pointer;
  logic [2:0]  next_pointer;

  assign next_pointer = {pointer[1:0], ~pointer[2]};

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      word_0  <= '0;
      word_1  <= '0;
      word_2  <= '0;
      pointer <= '0;
    end else begin
      case (slot_of(next_pointer))
        2'd0:    word_0 <= {t, y};
        2'd1:    word_1 <= {t, y};
        default: word_2 <= {t, y};
      endcase
      pointer <= next_pointer;
    end

  // dith side
  // Each pointer bit passes two flops. One bit changes a write, so a metastable first
  // flop resolves to the old or the new state and never names a third slot.
  logic [2:0]  capture;
  logic [2:0]  synchronised;
  logic [1:0]  read_slot;
  logic [19:0] held;
  logic [15:0] word;
  logic [10:0] sum;
  logic [9:0]  accumulator;
  logic [5:0]  code_reg;
  logic        running;

  assign read_slot = slot_of(synchronised);

  always_comb
    case (read_slot)
      2'd0:    held = word_0;
      2'd1:    held = word_1;
      default: held = word_2;
    endcase

  assign word = held[15:0];

  assign sum = {1'b0, accumulator} + {1'b0, word[9:0]};

  always_ff @(posedge dith_clk or negedge rst_n)
    if (!rst_n) begin
      capture      <= '0;
      synchronised <= '0;
      accumulator  <= '0;
      code_reg     <= '0;
      step         <= '0;
      running      <= 1'b0;
    end else begin
      capture      <= pointer;
      synchronised <= capture;
      accumulator  <= sum[9:0];
      code_reg     <= (word[15:10] == 6'd63) ? 6'd63 : word[15:10] + {5'd0, sum[10]};
      step         <= held[19:16];
      running      <= running | (|synchronised);
    end

  // the preset drives the code until code_reg has taken the first word, which in the
  // loop is the preset itself
  assign code = running ? code_reg : fine_preset[15:10];

endmodule
