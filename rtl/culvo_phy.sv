// Culvo PHY logic for sixteen data-pin slices
//
// The gearbox carries words between clk_word and the slices' 250 MHz clocks, and the sequencer runs
// training through the offset calibrations and the eye search. Codes to the analog slice leave from
// flops, and the register block can take them over when training is idle.
module culvo_phy #(parameter int LANES = 16) (
  // core side, 125 MHz
  input  logic                 clk_word,
  input  logic                 rst_n,
  input  logic [7:0]           reg_addr,
  input  logic [31:0]          reg_wdata,
  input  logic                 reg_write,
  output logic [31:0]          reg_rdata,
  input  logic [LANES*16-1:0]  tx_word,
  output logic [LANES*16-1:0]  rx_word,
  output logic                 rx_valid,
  // write path
  input  logic                 ck250_tx,
  output logic [LANES*8-1:0]   ser_d,
  // read path
  input  logic                 ck250_rx,
  input  logic [LANES*8-1:0]   des_q,
  output logic                 des_rst_n,
  // static codes to the analog slice
  output logic [5:0]           vref_code,
  output logic [3:0]           dly_coarse,
  output logic [2:0]           dly_fine,
  output logic                 dly_swap,
  output logic                 strobe_en,
  output logic [LANES*7-1:0]   trim,
  output logic [6:0]           strobe_trim,
  output logic                 cal,
  output logic                 cal_stb,
  input  logic                 stb_level,
  output logic [1:0]           slew,
  output logic                 oe,
  // memory-end pattern
  output logic [1:0]           mem_pattern,
  // status
  output logic                 train_done,
  output logic                 train_fail,
  output logic [3:0]           fail_code,
  output logic                 vref_out_of_range
);


  localparam int LANE_BITS = 4;

  // reset, asserted at once and released on clk_word
  logic [1:0] reset_sync;
  logic       rst_word_n;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_word_n = reset_sync[1];

  // strobe copy level, asynchronous while cal_stb is high
  logic [1:0] stb_sync;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) stb_sync <= '0;
    else             stb_sync <= {stb_sync[0], stb_level};

  // registers
  logic                 start;
  logic                 count_clear;
  logic                 oe_enable;
  logic [1:0]           slew_code;
  logic [1:0]           idle_pattern;
  logic                 tx_prbs;
  logic                 override_enable;
  logic [LANE_BITS-1:0] lane_select;
  logic                 lane_set;
  logic [6:0]           lane_set_trim;
  logic [3:0]           lane_set_slip;
  logic [5:0]           override_vref;
  logic [3:0]           override_coarse;
  logic [2:0]           override_fine;
  logic                 override_swap;
  logic                 override_strobe_en;
  logic                 override_des_rst_n;
  logic                 override_cal;
  logic                 override_cal_stb;
  logic [7:0]           read_latency;
  logic [7:0]           gate_words;
  logic [7:0]           vref_settle;

  // sequencer and training
  logic [2:0]           phase;
  logic                 busy;
  logic                 seq_cal;
  logic                 seq_cal_stb;
  logic                 seq_strobe_en;
  logic                 seq_des_rst_n;
  logic [1:0]           seq_pattern;
  logic                 seq_done;
  logic                 seq_fail;
  logic [3:0]           seq_fail_code;
  logic [LANES-1:0]     fail_lanes;
  logic [19:0]          train_clocks;
  logic [LANES*4-1:0]   slip;
  logic                 strobe_cal_start;
  logic                 strobe_cal_done;
  logic                 strobe_cal_fail;
  logic                 lane_cal_start;
  logic                 lane_cal_done;
  logic [LANES-1:0]     lane_cal_fail;
  logic                 cal_halt;
  logic                 eye_start;
  logic                 eye_halt;
  logic                 eye_done;
  logic                 eye_fail;
  logic [1:0]           eye_fail_reason;
  logic [LANES-1:0]     eye_fail_lanes;
  logic                 eye_strobe_en;
  logic                 eye_des_rst_n;
  logic                 eye_out_of_range;
  logic [5:0]           eye_vref;
  logic [3:0]           eye_coarse;
  logic [2:0]           eye_fine;
  logic [6:0]           left_edge;
  logic [6:0]           right_edge;
  logic [5:0]           vref_low;
  logic [5:0]           vref_high;

  // read path
  logic [LANES*16-1:0]  raw_word;
  logic                 raw_valid;
  logic                 read_restart;
  logic [LANES*16-1:0]  tx_source;
  logic [LANES*16-1:0]  prbs_word;
  logic [LANES-1:0]     lane_error;
  logic [15:0]          lane_errors;
  logic [LANES-1:0]     error_lanes;
  logic [LANES*4-1:0]   cal_samples;
  logic [LANES*7-1:0]   lane_trim;

  culvo_regs #(.LANES(LANES)) u_regs (
    .clk                (clk_word),
    .rst_n              (rst_word_n),
    .reg_addr           (reg_addr),
    .reg_wdata          (reg_wdata),
    .reg_write          (reg_write),
    .reg_rdata          (reg_rdata),
    .start              (start),
    .count_clear        (count_clear),
    .oe_enable          (oe_enable),
    .slew               (slew_code),
    .idle_pattern       (idle_pattern),
    .tx_prbs            (tx_prbs),
    .override_enable    (override_enable),
    .lane_select        (lane_select),
    .lane_set           (lane_set),
    .lane_set_trim      (lane_set_trim),
    .lane_set_slip      (lane_set_slip),
    .override_vref      (override_vref),
    .override_coarse    (override_coarse),
    .override_fine      (override_fine),
    .override_swap      (override_swap),
    .override_strobe_en (override_strobe_en),
    .override_des_rst_n (override_des_rst_n),
    .override_cal       (override_cal),
    .override_cal_stb   (override_cal_stb),
    .read_latency       (read_latency),
    .gate_words         (gate_words),
    .vref_settle        (vref_settle),
    .phase              (phase),
    .busy               (busy),
    .train_done         (seq_done),
    .train_fail         (seq_fail),
    .fail_code          (seq_fail_code),
    .vref_out_of_range  (eye_out_of_range),
    .fail_lanes         (fail_lanes),
    .train_clocks       (train_clocks),
    .vref_code          (eye_vref),
    .dly_coarse         (eye_coarse),
    .dly_fine           (eye_fine),
    .strobe_trim        (strobe_trim),
    .left_edge          (left_edge),
    .right_edge         (right_edge),
    .vref_low           (vref_low),
    .vref_high          (vref_high),
    .lane_trim          (lane_trim[7*lane_select +: 7]),
    .lane_slip          (slip[4*lane_select +: 4]),
    .lane_errors        (lane_errors),
    .error_lanes        (error_lanes)
  );

  culvo_sequencer #(.LANES(LANES)) u_sequencer (
    .clk              (clk_word),
    .rst_n            (rst_word_n),
    .start            (start),
    .read_latency     (read_latency),
    .idle_pattern     (idle_pattern),
    .strobe_cal_start (strobe_cal_start),
    .strobe_cal_done  (strobe_cal_done),
    .strobe_cal_fail  (strobe_cal_fail),
    .lane_cal_start   (lane_cal_start),
    .lane_cal_done    (lane_cal_done),
    .lane_cal_fail    (lane_cal_fail),
    .cal_halt         (cal_halt),
    .eye_start        (eye_start),
    .eye_halt         (eye_halt),
    .eye_done         (eye_done),
    .eye_fail         (eye_fail),
    .eye_fail_reason  (eye_fail_reason),
    .eye_fail_lanes   (eye_fail_lanes),
    .eye_strobe_en    (eye_strobe_en),
    .eye_des_rst_n    (eye_des_rst_n),
    .rx_word          (rx_word),
    .rx_valid         (rx_valid),
    .slip_set         (lane_set),
    .slip_lane        (lane_select),
    .slip_value       (lane_set_slip),
    .slip             (slip),
    .phase            (phase),
    .busy             (busy),
    .cal              (seq_cal),
    .cal_stb          (seq_cal_stb),
    .strobe_en        (seq_strobe_en),
    .des_rst_n        (seq_des_rst_n),
    .mem_pattern      (seq_pattern),
    .train_done       (seq_done),
    .train_fail       (seq_fail),
    .fail_code        (seq_fail_code),
    .fail_lanes       (fail_lanes),
    .train_clocks     (train_clocks)
  );

  // strobe copy, one vote a word
  logic [0:0] strobe_cal_failed;

  culvo_offset_cal #(.CHANNELS(1), .SAMPLES(1)) u_strobe_cal (
    .clk          (clk_word),
    .rst_n        (rst_word_n),
    .start        (strobe_cal_start),
    .halt         (cal_halt),
    .settle_words (8'd4),
    .sample       (stb_sync[1]),
    .sample_valid (1'b1),
    .set_enable   (1'b0),
    .set_channel  (5'd0),
    .set_trim     (7'd64),
    .trim         (strobe_trim),
    .done         (strobe_cal_done),
    .fail         (strobe_cal_failed)
  );

  assign strobe_cal_fail = strobe_cal_failed[0];

  // data lanes vote on q0 and q1 of both bytes, two outputs of each slicer a word
  for (genvar k = 0; k < LANES; k++) begin : g_cal_samples
    assign cal_samples[4*k +: 4] = {raw_word[16*k + 9], raw_word[16*k + 8], raw_word[16*k + 1], raw_word[16*k]};
  end

  culvo_offset_cal #(.CHANNELS(LANES), .SAMPLES(4)) u_lane_cal (
    .clk          (clk_word),
    .rst_n        (rst_word_n),
    .start        (lane_cal_start),
    .halt         (cal_halt),
    .settle_words (read_latency + 8'd3),
    .sample       (cal_samples),
    .sample_valid (raw_valid),
    .set_enable   (lane_set & ~busy),
    .set_channel  (5'(lane_select)),
    .set_trim     (lane_set_trim),
    .trim         (lane_trim),
    .done         (lane_cal_done),
    .fail         (lane_cal_fail)
  );

  culvo_eye_train #(.LANES(LANES)) u_eye_train (
    .clk          (clk_word),
    .rst_n        (rst_word_n),
    .start        (eye_start),
    .halt         (eye_halt),
    .gate_words   (gate_words),
    .read_latency (read_latency),
    .vref_settle  (vref_settle),
    .word_valid   (raw_valid),
    .raw_word     (raw_word),
    .lane_error   (lane_error),
    .vref_code    (eye_vref),
    .dly_coarse   (eye_coarse),
    .dly_fine     (eye_fine),
    .strobe_en    (eye_strobe_en),
    .des_rst_n    (eye_des_rst_n),
    .done         (eye_done),
    .fail         (eye_fail),
    .fail_reason  (eye_fail_reason),
    .fail_lanes   (eye_fail_lanes),
    .out_of_range (eye_out_of_range),
    .left_edge    (left_edge),
    .right_edge   (right_edge),
    .vref_low     (vref_low),
    .vref_high    (vref_high)
  );

  // PRBS7 a lane, lane k sent 8k bits after lane 0
  function automatic logic [6:0] lane_seed(input int lane);
    logic [6:0] state;
    state = 7'h7F;
    for (int i = 0; i < (127 - (8 * lane) % 127) % 127; i++)
      state = {state[5:0], state[6] ^ state[5]};
    return state;
  endfunction

  for (genvar k = 0; k < LANES; k++) begin : g_lane
    logic unused_count;

    culvo_prbs7 #(.SEED(lane_seed(k)), .COUNTER(1'b0), .COUNT_BITS(1)) u_prbs (
      .clk         (clk_word),
      .rst_n       (rst_word_n),
      .gen_word    (prbs_word[16*k +: 16]),
      .check_word  (raw_word[16*k +: 16]),
      .check_valid (raw_valid),
      .count_clear (1'b0),
      .word_error  (lane_error[k]),
      .error_count (unused_count)
    );

    always_ff @(posedge clk_word or negedge rst_word_n)
      if (!rst_word_n)      error_lanes[k] <= 1'b0;
      else if (count_clear) error_lanes[k] <= 1'b0;
      else if (raw_valid && lane_error[k]) error_lanes[k] <= 1'b1;
  end

  // bit errors of the lane picked in CTRL; reselecting costs a few false counts, so clear after it
  logic [15:0] unused_gen_word;
  logic        unused_flags;
  logic [15:0] select_word;
  logic        select_valid;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      select_word  <= '0;
      select_valid <= 1'b0;
    end else begin
      select_word  <= raw_word[16*lane_select +: 16];
      select_valid <= raw_valid;
    end

  culvo_prbs7 #(.COUNTER(1'b1), .COUNT_BITS(16)) u_prbs_count (
    .clk         (clk_word),
    .rst_n       (rst_word_n),
    .gen_word    (unused_gen_word),
    .check_word  (select_word),
    .check_valid (select_valid),
    .count_clear (count_clear),
    .word_error  (unused_flags),
    .error_count (lane_errors)
  );

  assign tx_source = tx_prbs ? prbs_word : tx_word;

  culvo_gearbox #(.LANES(LANES)) u_gearbox (
    .clk_word     (clk_word),
    .rst_n        (rst_word_n),
    .ck250_tx     (ck250_tx),
    .tx_word      (tx_source),
    .ser_d        (ser_d),
    .ck250_rx     (ck250_rx),
    .des_q        (des_q),
    .des_rst_n    (des_rst_n),
    .read_restart (read_restart),
    .slip         (slip),
    .raw_word     (raw_word),
    .raw_valid    (raw_valid),
    .rx_word      (rx_word),
    .rx_valid     (rx_valid)
  );

  // codes to the slice leave from flops
  logic manual;
  logic des_request;
  logic des_released;
  logic des_next;

  assign manual = override_enable & ~busy;
  assign des_request = manual ? override_des_rst_n : seq_des_rst_n;
  assign des_next = des_request & (des_released | ~strobe_en);

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      vref_code    <= 6'd32;
      dly_coarse   <= '0;
      dly_fine     <= '0;
      dly_swap     <= 1'b0;
      strobe_en    <= 1'b0;
      des_rst_n    <= 1'b0;
      des_released <= 1'b0;
      read_restart <= 1'b1;
      cal          <= 1'b0;
      cal_stb      <= 1'b0;
      mem_pattern  <= 2'd0;
      slew         <= 2'd2;
      oe           <= 1'b0;
    end else begin
      vref_code   <= manual ? override_vref : eye_vref;
      dly_coarse  <= manual ? override_coarse : eye_coarse;
      dly_fine    <= manual ? override_fine : eye_fine;
      dly_swap    <= manual & override_swap;
      strobe_en   <= manual ? override_strobe_en : seq_strobe_en;
      cal         <= manual ? override_cal : seq_cal;
      cal_stb     <= manual ? override_cal_stb : seq_cal_stb;
      mem_pattern <= seq_pattern;
      slew        <= slew_code;
      oe          <= oe_enable & ~busy;
      // the DES divider may leave reset only while the strobe is gated
      des_rst_n    <= des_next;
      des_released <= des_next;
      read_restart <= ~des_next;
    end

  assign trim = lane_trim;
  assign train_done = seq_done;
  assign train_fail = seq_fail;
  assign fail_code = seq_fail_code;
  assign vref_out_of_range = eye_out_of_range;

endmodule
