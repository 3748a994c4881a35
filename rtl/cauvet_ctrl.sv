module cauvet_ctrl (
  input  logic        ref_clk,
  input  logic        dith_clk,
  input  logic        fb,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [2:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  input  logic [31:0] q,
  input  logic        sign,
  output logic        bias_en,
  output logic        en,
  output logic [14:0] c,
  output logic [7:0]  f1a,
  output logic [7:0]  f1b,
  output logic [7:0]  f2,
  output logic [2:0]  n,
  output logic        clr,
  output logic        bypass,
  output logic        locked
);

  localparam logic [2:0]  CALIBRATE = 3'd4;
  localparam logic [2:0]  TRACK     = 3'd5;
  localparam logic [2:0]  HOLD      = 3'd6;

  localparam logic [5:0]  GEAR      = 6'd10;
  localparam logic [5:0]  FULL      = 6'd32;
  localparam logic [15:0] CENTRE    = 16'd32768;

  // design gains and calibration sums at N = 4, 5 and 6
  localparam logic [7:0] KP_4 = 8'd30;
  localparam logic [7:0] KP_5 = 8'd33;
  localparam logic [7:0] KP_6 = 8'd23;
  localparam logic [7:0] KI_4 = 8'd4;
  localparam logic [7:0] KI_5 = 8'd4;
  localparam logic [7:0] KI_6 = 8'd3;
  localparam logic [8:0] G0_4 = 9'd210;
  localparam logic [8:0] G0_5 = 9'd206;
  localparam logic [8:0] G0_6 = 9'd305;

  // registers
  logic        enable;
  logic [1:0]  mode;
  logic [2:0]  n_div;
  logic        skip_cal;
  logic        dither;
  logic        restart;
  logic        lost_clear;
  logic        band_override;
  logic [3:0]  band_field;
  logic        fine_override;
  logic [14:0] fine_field;
  logic        gain_written;
  logic [7:0]  gain_kp;
  logic [7:0]  gain_ki;
  logic [3:0]  lock_window;
  logic [5:0]  lock_count;
  logic [5:0]  lock_bound;

  logic [2:0]  state;
  logic        lost;
  logic        search_fail;
  logic        done_flag;
  logic        fail_flag;
  logic [3:0]  band;
  logic [15:0] y_stored;
  logic [15:0] y_read;
  logic [7:0]  kp;
  logic [7:0]  ki;
  logic [15:0] calres;

  cauvet_regs regs (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .enable        (enable),
    .mode          (mode),
    .n_div         (n_div),
    .skip_cal      (skip_cal),
    .dither        (dither),
    .bypass        (bypass),
    .restart       (restart),
    .lost_clear    (lost_clear),
    .band_override (band_override),
    .band_field    (band_field),
    .fine_override (fine_override),
    .fine_field    (fine_field),
    .gain_written  (gain_written),
    .gain_kp       (gain_kp),
    .gain_ki       (gain_ki),
    .lock_window   (lock_window),
    .lock_count    (lock_count),
    .lock_bound    (lock_bound),
    .state         (state),
    .locked        (locked),
    .lost          (lost),
    .cal_done      (done_flag),
    .cal_fail      (fail_flag),
    .search_fail   (search_fail),
    .band_in_use   (band),
    .fine_in_use   (y_read[15:1]),
    .kp_in_use     (kp),
    .ki_in_use     (ki),
    .calres        (calres)
  );

  assign n = n_div;

  // design values of the ratio, N = 5 for any other n_div
  logic [7:0]  kp_design;
  logic [7:0]  ki_design;
  logic [8:0]  g_design;
  logic [15:0] kp_product;
  logic [15:0] ki_product;

  always_comb
    case (n_div)
      3'd4: begin
        kp_design  = KP_4;
        ki_design  = KI_4;
        g_design   = G0_4;
        kp_product = 16'(KP_4 * G0_4);
        ki_product = 16'(KI_4 * G0_4);
      end
      3'd6: begin
        kp_design  = KP_6;
        ki_design  = KI_6;
        g_design   = G0_6;
        kp_product = 16'(KP_6 * G0_6);
        ki_product = 16'(KI_6 * G0_6);
      end
      default: begin
        kp_design  = KP_5;
        ki_design  = KI_5;
        g_design   = G0_5;
        kp_product = 16'(KP_5 * G0_5);
        ki_product = 16'(KI_5 * G0_5);
      end
    endcase

  // tdc word
  logic signed [6:0] e;
  logic [5:0]        size;

  cauvet_tdc_decode decode (
    .q    (q),
    .sign (sign),
    .e    (e)
  );

  assign size = (e < 0) ? 6'(-e) : 6'(e);

  // band search
  logic       mark;
  logic [5:0] window_count;

  cauvet_search search (
    .fb      (fb),
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .mark    (mark),
    .count   (window_count)
  );

  // sequencer
  logic [15:0] y;
  logic [17:0] integrator;
  logic        valid;
  logic        acquiring;
  logic        end_held;
  logic        load;
  logic [17:0] load_value;
  logic        loss;
  logic [7:0]  auto_kp;
  logic [7:0]  auto_ki;
  logic        cal_load;
  logic [17:0] cal_value;
  logic        cal_done;
  logic        cal_fail;
  logic        cal_hold;
  logic [7:0]  cal_kp;
  logic [7:0]  cal_ki;

  logic [3:0]  track_steps;
  logic [3:0]  band_base;
  logic [3:0]  step;
  logic        keep_gear;

  cauvet_seq seq (
    .ref_clk         (ref_clk),
    .rst_n           (rst_n),
    .enable          (enable),
    .mode            (mode),
    .skip_cal        (skip_cal),
    .restart         (restart),
    .lost_clear      (lost_clear),
    .band_override   (band_override),
    .band_field      (band_field),
    .fine_override   (fine_override),
    .fine_field      (fine_field),
    .size            (size),
    .integrator      (integrator),
    .window_count    (window_count),
    .cal_load        (cal_load),
    .cal_value       (cal_value),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .cal_kp          (cal_kp),
    .cal_ki          (cal_ki),
    .loss            (loss),
    .kp_design       (kp_design),
    .ki_design       (ki_design),
    .state           (state),
    .bias_en         (bias_en),
    .en              (en),
    .clr             (clr),
    .band            (band),
    .t               (track_steps),
    .base            (band_base),
    .mark            (mark),
    .valid           (valid),
    .acquiring       (acquiring),
    .end_held        (end_held),
    .load            (load),
    .keep_gear       (keep_gear),
    .load_value      (load_value),
    .kp              (auto_kp),
    .ki              (auto_ki),
    .lost            (lost),
    .search_fail     (search_fail),
    .done_flag       (done_flag),
    .fail_flag       (fail_flag)
  );

  // gains in use, widened through acquisition and again while the tdc saturates
  function automatic logic [7:0] widened(input logic [7:0] gain, input int shift);
    logic [12:0] product;
    product = {5'd0, gain} << shift;
    return (product > 13'd255) ? 8'd255 : product[7:0];
  endfunction

  logic [7:0] kp_filter;
  logic [7:0] ki_filter;
  logic       saturated;

  assign kp        = gain_written ? gain_kp : auto_kp;
  assign ki        = gain_written ? gain_ki : auto_ki;
  assign saturated = valid && size == FULL;

  always_comb
    if (!acquiring) begin
      kp_filter = kp;
      ki_filter = ki;
    end else if (saturated) begin
      kp_filter = widened(kp, 2);
      ki_filter = widened(ki, 3);
    end else begin
      kp_filter = kp;
      ki_filter = widened(ki, 3);
    end

  // calibration
  logic up_request;
  logic down_request;
  logic clipped;

  cauvet_cal cal (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .run          (state == CALIBRATE),
    .e            (e),
    .size         (size),
    .integrator   (integrator),
    .clipped      (clipped),
    .kp_design    (kp_design),
    .ki_design    (ki_design),
    .g_design     (g_design),
    .kp_product   (kp_product),
    .ki_product   (ki_product),
    .hold         (cal_hold),
    .load         (cal_load),
    .load_value   (cal_value),
    .up_request   (up_request),
    .down_request (down_request),
    .done         (cal_done),
    .fail         (cal_fail),
    .kp           (cal_kp),
    .ki           (cal_ki),
    .result       (calres)
  );

  // lock detection, held in reset through an override as in hold
  cauvet_lockdet lockdet (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .run        (state == TRACK && !fine_override && !band_override),
    .valid      (valid),
    .e          (e),
    .size       (size),
    .end_held   (end_held),
    .window     (lock_window),
    .lock_count (lock_count),
    .bound      (lock_bound),
    .locked     (locked),
    .loss       (loss)
  );

  // filter
  cauvet_filter filter (
    .ref_clk         (ref_clk),
    .rst_n           (rst_n),
    .valid           (valid && !cal_hold && state != HOLD),
    .e               (e),
    .fine_preset     (CENTRE),
    .kp              (kp_filter),
    .ki              (ki_filter),
    .gear_cycles     (GEAR),
    .load            (load),
    .keep_gear       (keep_gear),
    .load_value      (load_value),
    .y               (y),
    .integrator_next (integrator)
  );

  // FINE reads y as the falling edge took it, because y follows q through the rising
  // edge at which APB samples prdata. The flops hold the xor with 32.0 to reset to 0.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      y_stored <= '0;
    else
      y_stored <= y ^ CENTRE;

  assign y_read = y_stored ^ CENTRE;

  // modulator and calibration step
  logic [15:0] word;
  logic [5:0]  modulated;
  logic [5:0]  code;

  assign word = dither ? y : {y[15:10], 10'd0};

  cauvet_sdm sdm (
    .ref_clk     (ref_clk),
    .dith_clk    (dith_clk),
    .rst_n       (rst_n),
    .y           (word),
    .t           (track_steps),
    .fine_preset (CENTRE),
    .code        (modulated),
    .step        (step)
  );

  cauvet_calstep calstep (
    .dith_clk     (dith_clk),
    .rst_n        (rst_n),
    .up_request   (up_request),
    .down_request (down_request),
    .n_div        (n_div),
    .code_in      (modulated),
    .code         (code),
    .clipped      (clipped)
  );

  cauvet_codemap codemap (
    .band (band_base),
    .step (step),
    .fine (code),
    .c    (c),
    .f1a  (f1a),
    .f1b  (f1b),
    .f2   (f2)
  );

endmodule
