module cauvet_cal (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic signed [6:0] e,
  input  logic [5:0]        size,
  input  logic [17:0]       integrator,
  input  logic              clipped,
  input  logic [7:0]        kp_design,
  input  logic [7:0]        ki_design,
  input  logic [8:0]        g_design,
  input  logic [15:0]       kp_product,
  input  logic [15:0]       ki_product,
  output logic              hold,
  output logic              load,
  output logic [17:0]       load_value,
  output logic              up_request,
  output logic              down_request,
  output logic              done,
  output logic              fail,
  output logic [7:0]        kp,
  output logic [7:0]        ki,
  output logic [15:0]       result
);

  // pair of 17 samples, readings at 2, 7 and 12
  localparam logic [2:0]  LAST_PAIR   = 3'd7;
  localparam logic [4:0]  LAST_SAMPLE = 5'd16;
  localparam logic [4:0]  BEFORE      = 5'd2;
  localparam logic [4:0]  UP          = 5'd7;
  localparam logic [4:0]  DOWN        = 5'd12;
  localparam logic [5:0]  FULL        = 6'd32;

  // integrator words in 2^-12 codes, the held offset a quarter code
  localparam logic [17:0] OFFSET = 18'd1024;
  localparam logic [17:0] TOP    = 18'd262143;

  // clip toggle from the dith_clk side
  logic clip_1;
  logic clip_2;
  logic clip_3;
  logic clip_event;

  assign clip_event = clip_2 ^ clip_3;

  // pairs
  logic [4:0]         sample;
  logic [2:0]         pair;
  logic               dividing;
  logic               finished;
  logic               measuring;
  logic               reading;
  logic               last_pair;
  logic signed [6:0]  before_reading;
  logic signed [6:0]  up_reading;
  logic signed [7:0]  rise;
  logic signed [7:0]  fall;
  logic signed [11:0] total;
  logic signed [11:0] drift;
  logic               spoiled;
  logic [20:0]        held_sum;
  logic [17:0]        resume;
  logic [17:0]        offset_word;

  assign measuring = run && !dividing && !finished;
  assign reading   = measuring && (sample == BEFORE || sample == UP || sample == DOWN);
  assign last_pair = measuring && sample == LAST_SAMPLE && pair == LAST_PAIR;
  assign hold      = measuring && sample <= DOWN;
  assign rise      = 8'(e) - 8'(before_reading);
  assign fall      = 8'(up_reading) - 8'(e);

  // held word a quarter code above the integrator in even pairs and below it in odd ones
  always_comb
    if (!pair[0])
      offset_word = (integrator < TOP - OFFSET) ? integrator + OFFSET : TOP;
    else
      offset_word = (integrator > OFFSET) ? integrator - OFFSET : '0;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      clip_1         <= 1'b0;
      clip_2         <= 1'b0;
      clip_3         <= 1'b0;
      sample         <= '0;
      pair           <= '0;
      dividing       <= 1'b0;
      finished       <= 1'b0;
      before_reading <= '0;
      up_reading     <= '0;
      total          <= '0;
      drift          <= '0;
      spoiled        <= 1'b0;
      held_sum       <= '0;
      resume         <= '0;
      up_request     <= 1'b0;
      down_request   <= 1'b0;
      result         <= '0;
    end else begin
      clip_1 <= clipped;
      clip_2 <= clip_1;
      clip_3 <= clip_2;

      if (!run) begin
        sample   <= '0;
        pair     <= '0;
        dividing <= 1'b0;
        finished <= 1'b0;
        total    <= '0;
        drift    <= '0;
        spoiled  <= 1'b0;
        held_sum <= '0;
      end else begin
        if (clip_event || (reading && size == FULL))
          spoiled <= 1'b1;

        if (measuring) begin
          case (sample)
            5'd0: resume <= integrator;
            BEFORE: begin
              before_reading <= e;
              held_sum       <= held_sum + 21'(integrator);
              up_request     <= ~up_request;
            end
            UP: begin
              up_reading   <= e;
              total        <= total + 12'(rise);
              down_request <= ~down_request;
            end
            DOWN: begin
              total <= total + 12'(fall);
              drift <= drift + 12'(8'(e) - 8'(before_reading));
            end
            default: ;
          endcase

          if (sample == LAST_SAMPLE) begin
            sample <= '0;
            pair   <= pair + 3'd1;
          end else
            sample <= sample + 5'd1;
        end

        if (last_pair) begin
          dividing <= 1'b1;
          result   <= 16'(total);
        end

        if (done) begin
          dividing <= 1'b0;
          finished <= 1'b1;
        end
      end
    end

  // range check, 0.4 to 2.5 times G0
  logic signed [15:0] wide;
  logic signed [15:0] target;
  logic               in_range;

  assign wide     = 16'(total);
  assign target   = $signed({7'd0, g_design});
  assign in_range = (wide <<< 2) + wide >= (target <<< 1) && (wide <<< 1) <= (target <<< 2) + target;
  assign fail     = spoiled || !in_range;

  // gains scaled by G0 / G and the held word's offset 8192 D / G, each rounded to the nearest
  logic [15:0] kp_dividend;
  logic [15:0] ki_dividend;
  logic [10:0] drift_size;
  logic [23:0] lock_dividend;
  logic [7:0]  kp_quotient;
  logic [7:0]  ki_quotient;
  logic [15:0] lock_quotient;
  logic        kp_overflow;
  logic        ki_overflow;
  logic        lock_overflow;
  logic        busy;

  assign kp_dividend   = kp_product + 16'(total[11:1]);
  assign ki_dividend   = ki_product + 16'(total[11:1]);
  assign drift_size    = (drift < 0) ? 11'(-drift) : 11'(drift);
  assign lock_dividend = {drift_size, 13'd0} + 24'(total[11:1]);

  cauvet_divide #(.WIDTH(16), .BITS(8)) kp_divide (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .start    (last_pair),
    .dividend (kp_dividend),
    .divisor  (total[9:0]),
    .busy     (),
    .overflow (kp_overflow),
    .quotient (kp_quotient)
  );

  cauvet_divide #(.WIDTH(16), .BITS(8)) ki_divide (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .start    (last_pair),
    .dividend (ki_dividend),
    .divisor  (total[9:0]),
    .busy     (),
    .overflow (ki_overflow),
    .quotient (ki_quotient)
  );

  cauvet_divide #(.WIDTH(24), .BITS(16)) lock_divide (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .start    (last_pair),
    .dividend (lock_dividend),
    .divisor  (total[9:0]),
    .busy     (busy),
    .overflow (lock_overflow),
    .quotient (lock_quotient)
  );

  assign done = dividing && !busy;

  // results, each gain clamped to 1 to 255
  logic [7:0]         kp_scaled;
  logic [7:0]         ki_scaled;
  logic [17:0]        mean;
  logic [15:0]        shift;
  logic signed [19:0] lock_code;
  logic [17:0]        lock_word;

  assign kp_scaled = kp_overflow ? 8'd255 : (kp_quotient == 8'd0) ? 8'd1 : kp_quotient;
  assign ki_scaled = ki_overflow ? 8'd255 : (ki_quotient == 8'd0) ? 8'd1 : ki_quotient;
  assign kp        = fail ? kp_design : kp_scaled;
  assign ki        = fail ? ki_design : ki_scaled;

  assign mean      = held_sum[20:3];
  assign shift     = lock_overflow ? 16'hffff : lock_quotient;
  assign lock_code = (drift < 0) ? $signed({2'd0, mean}) + $signed({4'd0, shift})
                                 : $signed({2'd0, mean}) - $signed({4'd0, shift});
  assign lock_word = (lock_code < 0) ? '0 : (lock_code > $signed({2'd0, TOP})) ? TOP : lock_code[17:0];

  // integrator loads: the held word at sample 0, the integrator back at 12, the lock code at the end
  assign load       = (measuring && (sample == 5'd0 || sample == DOWN)) || done;
  assign load_value = done ? (fail ? mean : lock_word) : (sample == 5'd0) ? offset_word : resume;

endmodule
