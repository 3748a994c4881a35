module cauvet_seq (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [1:0]  mode,
  input  logic        skip_cal,
  input  logic        restart,
  input  logic        lost_clear,
  input  logic        band_override,
  input  logic [3:0]  band_field,
  input  logic        fine_override,
  input  logic [14:0] fine_field,
  input  logic [5:0]  size,
  input  logic [17:0] integrator,
  input  logic [5:0]  window_count,
  input  logic        cal_load,
  input  logic [17:0] cal_value,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [7:0]  cal_kp,
  input  logic [7:0]  cal_ki,
  input  logic        loss,
  input  logic [7:0]  kp_design,
  input  logic [7:0]  ki_design,
  output logic [2:0]  state,
  output logic        bias_en,
  output logic        en,
  output logic        clr,
  output logic [3:0]  band,
  output logic [3:0]  t,
  output logic [3:0]  base,
  output logic        mark,
  output logic        valid,
  output logic        acquiring,
  output logic        end_held,
  output logic        load,
  output logic        keep_gear,
  output logic [17:0] load_value,
  output logic [7:0]  kp,
  output logic [7:0]  ki,
  output logic        lost,
  output logic        search_fail,
  output logic        done_flag,
  output logic        fail_flag
);

  localparam logic [2:0]  OFF       = 3'd0;
  localparam logic [2:0]  POWER_UP  = 3'd1;
  localparam logic [2:0]  SEARCH    = 3'd2;
  localparam logic [2:0]  ACQUIRE   = 3'd3;
  localparam logic [2:0]  CALIBRATE = 3'd4;
  localparam logic [2:0]  TRACK     = 3'd5;
  localparam logic [2:0]  HOLD      = 3'd6;

  localparam logic [1:0]  HOLD_MODE = 2'd1;

  // sample counts
  localparam logic [4:0]  POWER    = 5'd20;
  localparam logic [4:0]  SETTLE   = 5'd3;
  localparam logic [4:0]  WINDOW   = 5'd16;
  localparam logic [4:0]  RESTART  = 5'd31;
  localparam logic [3:0]  RUN      = 4'd15;
  localparam logic [3:0]  END_HOLD = 4'd15;

  localparam logic [5:0]  NEAR      = 6'd4;
  localparam logic [5:0]  FULL      = 6'd32;
  localparam logic [3:0]  TOP_BAND  = 4'd15;

  // integrator words in 2^-12 codes, the calibration window 5.25 to 57.75 codes
  localparam logic [17:0] CENTRE    = 18'd131072;
  localparam logic [17:0] BAND_STEP = 18'd178176;
  localparam logic [17:0] TOP_WORD  = 18'd262143;
  localparam logic [17:0] LOW_WORD  = 18'd21504;
  localparam logic [17:0] HIGH_WORD = 18'd236544;
  // In track the band steps with en high once the integrator passes 61.5 or 2 codes,
  // and lands 42.5 codes inward, 19 or 44.5 codes, far from the other threshold. 42.5
  // codes lies between the band steps of the corners' plants (41.3 to 43.3 codes), where
  // acquisition's 43.5 would leave up to 2.2 codes of frequency error to the loop.
  localparam logic [17:0] STEP_HIGH   = 18'd251904;
  localparam logic [17:0] STEP_LOW    = 18'd8192;
  localparam logic [17:0] TRACK_SHIFT = 18'd174080;
  // samples after a track step before en may drop, while the dith side takes the step
  localparam logic [1:0]  SETTLE_STEP = 2'd3;

  localparam logic [15:0] GAIN_RESET = {8'd4, 8'd33};

  // Flops with ones in their reset value hold the xor with it, because the kit has
  // no flop with an asynchronous set. band_n is the band inverted for the same reason.
  logic [3:0]  band_n;
  logic        released;
  logic [4:0]  count;
  // kept out of fsm recoding, whose one-hot reset state would need a flop with a set
  (* fsm_encoding = "none" *) logic [1:0] move;
  logic [3:0]  near_count;
  logic [3:0]  end_count;
  logic        end_top;
  logic [15:0] gain_stored;
  logic [1:0]  settle;

  assign clr = ~released;
  assign band = ~band_n;
  // the coarse lines take band - t plus t as the dith side has it, modulo 16
  assign base = band - t;
  assign valid = released && !fine_override;
  assign acquiring = state == ACQUIRE;
  assign {ki, kp} = gain_stored ^ GAIN_RESET;

  // events
  logic restart_now;
  logic steady;
  logic opening;
  logic counting;
  logic top;
  logic bottom;
  logic same_end;
  logic near;
  logic acquired;
  logic can_up;
  logic can_down;
  logic move_up;
  logic move_down;
  logic override_move;
  logic override_now;
  logic finish;
  logic lose;
  logic settling;
  logic track_up;
  logic track_down;

  // a restart that comes while a track step settles waits for it in restart_held
  logic restart_held;
  assign restart_now = (restart || restart_held) && state != OFF && state != POWER_UP;
  assign steady      = enable && !restart_now;
  assign opening     = state == OFF || state == POWER_UP || state == SEARCH;

  // The end test reads the integrator, never y, because in acquisition the widened
  // proportional kick alone can hold y at an end.
  assign counting = valid && move == 2'd0 && (state == ACQUIRE || state == TRACK);
  assign top      = integrator == TOP_WORD;
  assign bottom   = integrator == '0;
  assign same_end = end_count != 4'd0 && (end_top ? top : bottom);
  assign end_held = counting && same_end && end_count == END_HOLD;
  assign near     = counting && state == ACQUIRE && size <= NEAR;
  assign acquired = near && near_count == RUN;

  assign can_up   = !band_override && band != TOP_BAND;
  assign can_down = !band_override && band != 4'd0;

  // band moves, from an integrator held at an end or acquired outside the calibration window
  always_comb begin
    move_up   = 1'b0;
    move_down = 1'b0;
    if (steady && state == ACQUIRE && move == 2'd0) begin
      if (end_held) begin
        move_up   = end_top && can_up;
        move_down = !end_top && can_down;
      end else if (acquired) begin
        move_up   = integrator > HIGH_WORD && can_up;
        move_down = integrator < LOW_WORD && can_down;
      end
    end
  end

  // A new override band takes the same en-low sequence as a band move and sends the loop
  // back to acquire. With the DCO off it is taken at once, but not on the sample that
  // raises en.
  assign override_move = steady && band_override && band_field != band && move == 2'd0 &&
                         state != OFF && state != POWER_UP;
  assign override_now  = band_override && !settling && (!enable || state == OFF ||
                                           (state == POWER_UP && count != POWER - 5'd1));

  assign finish = steady && state == CALIBRATE && cal_done;
  assign lose   = steady && state == TRACK && loss;

  // Track band steps: the DCO keeps running and the loop stays locked, so a drift of the
  // ring with temperature or supply is followed past a band's end. t counts the steps
  // modulo 16 and travels with y to the dith side, where the coarse lines take it. While
  // a step settles, en is not dropped, so the hold words that a restart reads carry t.
  assign settling   = settle != 2'd0;
  assign track_up   = steady && state == TRACK && counting && !settling && integrator >= STEP_HIGH && can_up;
  assign track_down = steady && state == TRACK && counting && !settling && integrator <= STEP_LOW && can_down;
  assign keep_gear  = track_up || track_down;

  // filter loads
  // Every load restarts the gear window. A band move shifts the integrator as this
  // sample leaves it, after the sample's own update.
  always_comb begin
    load = fine_override || !enable || opening || move_up || move_down || track_up || track_down ||
           (steady && state == CALIBRATE && cal_load);
    if (fine_override)
      load_value = {fine_field, 3'd0};
    else if (!enable || opening)
      load_value = CENTRE;
    else if (move_up)
      load_value = (integrator > BAND_STEP) ? integrator - BAND_STEP : '0;
    else if (move_down)
      load_value = (integrator < TOP_WORD - BAND_STEP) ? integrator + BAND_STEP : TOP_WORD;
    else if (track_up)
      load_value = integrator - TRACK_SHIFT;
    else if (track_down)
      load_value = integrator + TRACK_SHIFT;
    else
      load_value = cal_value;
  end

  assign mark = state == SEARCH && count == SETTLE - 5'd1;

  // state
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state    <= OFF;
      bias_en  <= 1'b0;
      en       <= 1'b0;
      released <= 1'b0;
      band_n   <= '0;
      count    <= '0;
      move     <= '0;
    end else begin
      if (!enable && !settling) begin
        state    <= OFF;
        bias_en  <= 1'b0;
        en       <= 1'b0;
        released <= 1'b0;
        band_n   <= '0;
        count    <= '0;
        move     <= '0;
      end else if (restart_now && !settling) begin
        // en drops for one sample before the search, as at a band change
        state    <= SEARCH;
        en       <= 1'b0;
        released <= 1'b0;
        band_n   <= '0;
        count    <= RESTART;
        move     <= '0;
      end else if (override_move && !settling) begin
        state    <= ACQUIRE;
        en       <= 1'b0;
        released <= 1'b0;
        band_n   <= ~band_field;
        move     <= 2'd1;
      end else
        case (state)
          OFF: begin
            state   <= POWER_UP;
            bias_en <= 1'b1;
            count   <= '0;
          end

          POWER_UP:
            if (count == POWER - 5'd1) begin
              state <= SEARCH;
              en    <= 1'b1;
              count <= '0;
            end else
              count <= count + 5'd1;

          SEARCH:
            if (count == RESTART) begin
              en    <= 1'b1;
              count <= '0;
            end else if (band_override || (count == SETTLE + WINDOW - 5'd1 &&
                                           (window_count >= 6'(WINDOW) || band == 4'd0))) begin
              state    <= ACQUIRE;
              released <= 1'b1;
            end else if (count == SETTLE + WINDOW - 5'd1) begin
              en     <= 1'b0;
              band_n <= band_n + 4'd1;
              count  <= RESTART;
            end else
              count <= count + 5'd1;

          ACQUIRE:
            if (move == 2'd1) begin
              en   <= 1'b1;
              move <= 2'd2;
            end else if (move == 2'd2) begin
              released <= 1'b1;
              move     <= 2'd0;
            end else if (move_up || move_down) begin
              en       <= 1'b0;
              released <= 1'b0;
              band_n   <= move_up ? band_n - 4'd1 : band_n + 4'd1;
              move     <= 2'd1;
            end else if (acquired && !end_held)
              state <= skip_cal ? TRACK : CALIBRATE;

          CALIBRATE:
            if (cal_done)
              state <= TRACK;

          TRACK:
            if (loss)
              state <= ACQUIRE;
            else if (mode == HOLD_MODE)
              state <= HOLD;

          HOLD:
            if (mode != HOLD_MODE)
              state <= TRACK;

          default: state <= OFF;
        endcase

      if (override_now)
        band_n <= ~band_field;
      else if (track_up)
        band_n <= band_n - 4'd1;
      else if (track_down)
        band_n <= band_n + 4'd1;
    end

  // track steps
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      t            <= '0;
      settle       <= '0;
      restart_held <= 1'b0;
    end else begin
      restart_held <= (restart || restart_held) && settling;
      if (track_up)
        t <= t + 4'd1;
      else if (track_down)
        t <= t - 4'd1;
      if (track_up || track_down)
        settle <= SETTLE_STEP;
      else if (settling)
        settle <= settle - 2'd1;
    end

  // runs near zero and at an end
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      near_count <= '0;
      end_count  <= '0;
      end_top    <= 1'b0;
    end else begin
      if (!steady || !near || acquired || move_up || move_down)
        near_count <= '0;
      else
        near_count <= near_count + 4'd1;

      if (!steady || !counting || !(top || bottom) || end_held || acquired || lose)
        end_count <= '0;
      else
        end_count <= same_end ? end_count + 4'd1 : 4'd1;
      end_top <= top;
    end

  // gains and flags
  logic start_cal;

  assign start_cal = steady && state == ACQUIRE && acquired && !end_held && !move_up && !move_down &&
                     !skip_cal;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gain_stored <= '0;
      lost        <= 1'b0;
      search_fail <= 1'b0;
      done_flag   <= 1'b0;
      fail_flag   <= 1'b0;
    end else begin
      if (!steady || opening || lose)
        gain_stored <= {ki_design, kp_design} ^ GAIN_RESET;
      else if (finish && !cal_fail)
        gain_stored <= {cal_ki, cal_kp} ^ GAIN_RESET;

      if (lose)
        lost <= 1'b1;
      else if (lost_clear)
        lost <= 1'b0;

      if (!steady || state == OFF || state == POWER_UP)
        search_fail <= 1'b0;
      else if (state == ACQUIRE && end_held && (end_top ? band == TOP_BAND : band == 4'd0))
        search_fail <= 1'b1;

      if (!steady || opening || start_cal) begin
        done_flag <= 1'b0;
        fail_flag <= 1'b0;
      end else if (finish) begin
        done_flag <= 1'b1;
        fail_flag <= cal_fail;
      end
    end

endmodule
