module cauvet_regs (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [2:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        enable,
  output logic [1:0]  mode,
  output logic [2:0]  n_div,
  output logic        skip_cal,
  output logic        dither,
  output logic        bypass,
  output logic        restart,
  output logic        lost_clear,
  output logic        band_override,
  output logic [3:0]  band_field,
  output logic        fine_override,
  output logic [14:0] fine_field,
  output logic        gain_written,
  output logic [7:0]  gain_kp,
  output logic [7:0]  gain_ki,
  output logic [3:0]  lock_window,
  output logic [5:0]  lock_count,
  output logic [5:0]  lock_bound,
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        lost,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        search_fail,
  input  logic [3:0]  band_in_use,
  input  logic [14:0] fine_in_use,
  input  logic [7:0]  kp_in_use,
  input  logic [7:0]  ki_in_use,
  input  logic [15:0] calres
);

  localparam logic [2:0]  CTRL    = 3'd0;
  localparam logic [2:0]  STATUS  = 3'd1;
  localparam logic [2:0]  BAND    = 3'd2;
  localparam logic [2:0]  FINE    = 3'd3;
  localparam logic [2:0]  GAIN    = 3'd4;
  localparam logic [2:0]  CALRES  = 3'd5;
  localparam logic [2:0]  LOCKCFG = 3'd6;
  localparam logic [2:0]  ID      = 3'd7;

  localparam logic [15:0] ID_VALUE = 16'hCA01;
  localparam logic [1:0]  BYPASS   = 2'd2;

  // reset values and writable bits
  localparam logic [15:0] CTRL_RESET    = 16'h0151;
  localparam logic [15:0] CTRL_MASK     = 16'h01fd;
  localparam logic [15:0] BAND_RESET    = 16'h000f;
  localparam logic [15:0] BAND_MASK     = 16'h800f;
  localparam logic [15:0] FINE_RESET    = 16'h4000;
  localparam logic [15:0] LOCKCFG_RESET = 16'h8202;

  // Registers with ones in their reset value are stored as the xor with it, so every
  // flop resets to 0. The kit has no flop with an asynchronous set.
  logic [15:0] ctrl_stored;
  logic [15:0] band_stored;
  logic [15:0] fine_stored;
  logic [15:0] gain_stored;
  logic [15:0] lockcfg_stored;

  logic [15:0] ctrl_word;
  logic [15:0] band_word;
  logic [15:0] fine_word;
  logic [15:0] lockcfg_word;
  logic        write;
  logic [15:0] control;

  assign write   = psel && penable && pwrite;
  assign control = pwdata & CTRL_MASK;

  assign ctrl_word    = ctrl_stored ^ CTRL_RESET;
  assign band_word    = band_stored ^ BAND_RESET;
  assign fine_word    = fine_stored ^ FINE_RESET;
  assign lockcfg_word = lockcfg_stored ^ LOCKCFG_RESET;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ctrl_stored    <= '0;
      band_stored    <= '0;
      fine_stored    <= '0;
      gain_stored    <= '0;
      lockcfg_stored <= '0;
      gain_written   <= 1'b0;
      bypass         <= 1'b0;
      restart        <= 1'b0;
      lost_clear     <= 1'b0;
    end else begin
      restart    <= write && paddr == CTRL &&
                    (pwdata[1] || control[0] != enable || control[6:4] != n_div);
      lost_clear <= write && paddr == STATUS && pwdata[4];

      if (write)
        case (paddr)
          CTRL: begin
            ctrl_stored <= control ^ CTRL_RESET;
            bypass      <= control[3:2] == BYPASS;
          end
          BAND:    band_stored    <= (pwdata & BAND_MASK) ^ BAND_RESET;
          FINE:    fine_stored    <= pwdata ^ FINE_RESET;
          GAIN: begin
            gain_stored  <= pwdata;
            gain_written <= 1'b1;
          end
          LOCKCFG: lockcfg_stored <= pwdata ^ LOCKCFG_RESET;
          default: ;
        endcase
    end

  // fields
  assign enable        = ctrl_word[0];
  assign mode          = ctrl_word[3:2];
  assign n_div         = ctrl_word[6:4];
  assign skip_cal      = ctrl_word[7];
  assign dither        = ctrl_word[8];
  assign band_override = band_word[15];
  assign band_field    = band_word[3:0];
  assign fine_override = fine_word[15];
  assign fine_field    = fine_word[14:0];
  assign gain_kp       = gain_stored[7:0];
  assign gain_ki       = gain_stored[15:8];
  assign lock_window   = lockcfg_word[3:0];
  assign lock_count    = lockcfg_word[9:4];
  assign lock_bound    = lockcfg_word[15:10];

  // read
  logic [15:0] read_word;

  always_comb
    case (paddr)
      CTRL:    read_word = ctrl_word;
      STATUS:  read_word = {8'd0, search_fail, cal_fail, cal_done, lost, locked, state};
      BAND:    read_word = {band_override, 11'd0, band_in_use};
      FINE:    read_word = {fine_override, fine_in_use};
      GAIN:    read_word = {ki_in_use, kp_in_use};
      CALRES:  read_word = calres;
      LOCKCFG: read_word = lockcfg_word;
      default: read_word = ID_VALUE;
    endcase

  assign prdata = (psel && !pwrite) ? read_word : '0;
  assign pready = 1'b1;

endmodule
