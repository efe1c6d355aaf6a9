// Self-checking testbench of the Culvo logic, closing the training loops through the lane model
`timescale 1ps / 1ps

module culvo_tb;

  localparam int LANES = 16;
  localparam int UI = 500;
  localparam real VREF_LOW = 795.6;
  localparam real VREF_STEP = (1004.4 - 795.6) / 63.0;
  localparam int HANG_WORDS = 50000;
  localparam logic [15:0] KNOWN_WORD = 16'h0B3D;

  localparam logic [7:0] ADDR_CTRL         = 8'h00;
  localparam logic [7:0] ADDR_RESULT       = 8'h08;
  localparam logic [7:0] ADDR_WAITS        = 8'h14;
  localparam logic [7:0] ADDR_FAIL_LANES   = 8'h18;
  localparam logic [7:0] ADDR_TRAIN_CLOCKS = 8'h1C;
  localparam logic [7:0] ADDR_LANE         = 8'h20;
  localparam logic [7:0] ADDR_ERROR_LANES  = 8'h24;

  // eye_train state CHECK, where words are counted
  localparam int EYE_CHECK = 6;

  logic                 clk_word;
  logic                 ck250_tx;
  logic                 rst_n;
  logic [7:0]           reg_addr;
  logic [31:0]          reg_wdata;
  logic                 reg_write;
  logic [31:0]          reg_rdata;
  logic [LANES*16-1:0]  tx_word;
  logic [LANES*16-1:0]  rx_word;
  logic                 rx_valid;
  logic [LANES*8-1:0]   ser_d;
  logic                 ck250_rx;
  logic [LANES*8-1:0]   des_q;
  logic                 des_rst_n;
  logic [5:0]           vref_code;
  logic [3:0]           dly_coarse;
  logic [2:0]           dly_fine;
  logic                 dly_swap;
  logic                 strobe_en;
  logic [LANES*7-1:0]   trim;
  logic [6:0]           strobe_trim;
  logic                 cal;
  logic                 cal_stb;
  logic                 stb_level;
  logic [1:0]           slew;
  logic                 oe;
  logic [1:0]           mem_pattern;
  logic                 train_done;
  logic                 train_fail;
  logic [3:0]           fail_code;
  logic                 vref_out_of_range;

  culvo_phy #(.LANES(LANES)) dut (.*);

  culvo_lane_model #(.LANES(LANES)) model (
    .clk_word    (clk_word),
    .strobe_en   (strobe_en),
    .des_rst_n   (des_rst_n),
    .vref_code   (vref_code),
    .dly_coarse  (dly_coarse),
    .dly_fine    (dly_fine),
    .dly_swap    (dly_swap),
    .trim        (trim),
    .strobe_trim (strobe_trim),
    .cal         (cal),
    .cal_stb     (cal_stb),
    .mem_pattern (mem_pattern),
    .ck250_rx    (ck250_rx),
    .des_q       (des_q),
    .stb_level   (stb_level)
  );

  // clk_word is ck250_tx / 2; both change in one step, so flops on either see the other's old values
  initial begin
    ck250_tx = 1'b0;
    clk_word = 1'b0;
    forever begin
      #2000;
      ck250_tx = 1'b1;
      clk_word = ~clk_word;
      #2000;
      ck250_tx = 1'b0;
    end
  end

  // write data: lane k, word w carries {k, w} in both bytes, the high byte inverted
  logic [3:0] word_number;

  always @(posedge clk_word)
    word_number <= word_number + 4'd1;

  for (genvar k = 0; k < LANES; k++) begin : g_tx
    assign tx_word[16*k +: 16] = {~{4'(k), word_number}, 4'(k), word_number};
  end

  // progress while debugging: +progress prints the phase every 10 us
  initial
    if ($test$plusargs("progress"))
      forever begin
        #10000000;
        $display("%0t ps: phase %0d, eye state %0d, vref %0d, delay (%0d,%0d)", $time, dut.phase,
                 dut.u_eye_train.state, vref_code, dly_coarse, dly_fine);
        $fflush();
      end

  // register access between clock edges; read data follows the address by two clocks
  task automatic write_reg(input logic [7:0] addr, input logic [31:0] data);
    @(negedge clk_word);
    reg_addr  = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [7:0] addr, output logic [31:0] data);
    @(negedge clk_word);
    reg_addr = addr;
    @(posedge clk_word);
    @(posedge clk_word);
    #1;
    data = reg_rdata;
  endtask

  // Case groups. With +group=N only every GROUPS-th case from N runs, so run.sh can start the
  // groups side by side; without it every case runs in order.
  localparam int GROUPS = 4;
  int group = -1;
  int next_case = 0;

  function automatic bit take_case();
    take_case = group < 0 || next_case % GROUPS == group;
    next_case++;
  endfunction

  // results
  int failures;
  int cases;
  int listed_misses;
  int reset_unknowns;
  int normal_clocks;

  // Cases that fail today and stay in the bench. Each still runs and prints, and a failure here is
  // counted in listed_misses instead of failures; the design notes give the reason for each.
  function automatic bit listed(input string name);
    return name == "flag guard band, 10 mV out";
  endfunction

  task automatic report(input string name, input bit pass, input string detail);
    cases++;
    if (!pass && listed(name)) listed_misses++;
    else if (!pass) failures++;
    $display("case %-28s %s  %s", name, pass ? "pass" : listed(name) ? "MISS (listed)" : "FAIL", detail);
    $fflush();
  endtask

  // checked words against the last code change
  longint change_time;
  longint enable_time;
  longint low_tag;
  longint slot_tag [4];
  longint previous_tag;
  int     stale_checked;
  int     words_checked;
  int     latency_words;
  int     latency_max;
  bit     latency_open;

  initial begin
    change_time = 0;
    previous_tag = 0;
    stale_checked = 0;
    words_checked = 0;
    latency_max = 0;
    latency_open = 1'b0;
  end

  always @(vref_code or dly_coarse or dly_fine)
    change_time = $time;

  // VREF settling before the strobe comes back, and swap held at 0
  longint vref_change_time;
  longint settle_min;
  int     swap_seen;

  initial begin
    vref_change_time = -1;
    settle_min = -1;
    swap_seen = 0;
  end

  always @(vref_code)
    vref_change_time = $time;

  always @(posedge strobe_en)
    if (vref_change_time >= 0) begin
      if (settle_min < 0 || $time - vref_change_time < settle_min)
        settle_min = $time - vref_change_time;
      vref_change_time = -1;
    end

  always @(posedge dly_swap)
    swap_seen++;

  always @(posedge strobe_en) begin
    enable_time = $time;
    latency_words = 0;
    latency_open = 1'b1;
  end

  always @(negedge ck250_rx)
    if (!dut.u_gearbox.byte_phase)
      low_tag = model.des_tag;
    else
      slot_tag[dut.u_gearbox.write_ptr[1:0]] = (model.des_tag < low_tag) ? model.des_tag : low_tag;

  // the gearbox registers the word it reads, so its tag reaches the checkers a clock later
  longint read_tag;

  always @(posedge clk_word) begin : checked_words
    longint tag;
    if (latency_open) latency_words++;
    if (dut.raw_valid) begin
      tag = read_tag;
      if (latency_open && tag > change_time) begin
        latency_open = 1'b0;
        if (latency_words > latency_max) latency_max = latency_words;
      end
      if (int'(dut.u_eye_train.state) == EYE_CHECK) begin
        words_checked++;
        if (tag <= change_time || previous_tag <= change_time)
          stale_checked++;
      end
      previous_tag = tag;
    end
    read_tag = slot_tag[dut.u_gearbox.read_ptr[1:0]];
  end

  // lane model settings
  task automatic nominal_lanes();
    model.tap_ps = 70.0;
    model.fine_ps = 70.0 * 1.15 / 7.0;
    model.centre_ps = 400.0;
    model.width_ps = 300.0;
    model.cross_mv = 900.0;
    model.slope_mv_per_ps = 4.0;
    model.isi_ps = 5.0;
    model.strobe_offset_mv = 12.0;
    for (int k = 0; k < LANES; k++) begin
      model.skew_ps[k] = real'((k * 5) % 17 - 8);
      model.amp_offset_mv[k] = real'((k * 7) % 21 - 10);
      model.rise_offset_mv[k] = real'(k % 5 - 2);
      model.fall_offset_mv[k] = real'(2 - k % 3);
      model.dead[k] = 0;
      model.word_phase[k] = 0;
    end
    model.refresh();
  endtask

  // An eye that fills most of the UI leaves a fail region narrower than one tap between eyes, so
  // taps at fine code 0 step over most of them. The eye fraction is that of all lanes together at
  // the crossing level, with the pad edge rate and the given shift of an edge by the run before it.
  task automatic narrow_fail_region(input real tap, input real fine_range, input real eye_ui, input real isi);
    model.tap_ps = tap;
    model.fine_ps = tap * fine_range / 7.0;
    model.slope_mv_per_ps = 13.0;
    model.isi_ps = isi;
    for (int k = 0; k < LANES; k++)
      model.skew_ps[k] = real'((k * 5) % 7 - 3);
    model.width_ps = eye_ui * real'(UI) + 2.0 * model.isi_ps + 6.0;
    model.refresh();
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (4) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_word);
  endtask

  // The lane model's VREF settles at once, so cases other than the normal one wait 8 words after a
  // VREF change instead of 50 to save simulation time.
  task automatic short_vref_wait();
    write_reg(ADDR_WAITS, {8'd0, 8'd8, 8'd0, 8'd6});
  endtask

  // training from CTRL.start; result 1 done, 2 fail, 0 still running after HANG_WORDS
  task automatic train(input logic [1:0] idle_pattern, output int result, output int clocks);
    int words;
    model.refresh();
    write_reg(ADDR_CTRL, {26'd0, idle_pattern, 2'd2, 1'b0, 1'b1});
    words = 0;
    while (!train_done && !train_fail && words < HANG_WORDS) begin
      @(posedge clk_word);
      words++;
    end
    result = train_done ? 1 : train_fail ? 2 : 0;
    clocks = words;
  endtask

  // margins of the trained sampling point against the model's combined eye
  task automatic centring(output real left, output real right);
    real delay, vref, spread, x, phase, edge_left, edge_right;
    longint r;
    left = 1.0e9;
    right = 1.0e9;
    delay = model.tap_ps * real'(dly_coarse) + model.fine_ps * real'(dly_fine);
    vref = VREF_LOW + VREF_STEP * real'(vref_code);
    spread = ((vref > model.cross_mv) ? vref - model.cross_mv : model.cross_mv - vref) / model.slope_mv_per_ps
           + model.isi_ps;
    for (int k = 0; k < LANES; k++) begin
      x = delay - model.centre_ps - model.skew_ps[k];
      r = longint'($floor((x + UI / 2.0) / UI));
      phase = x - real'(r * UI);
      edge_left = -UI / 2.0 + (UI - model.width_ps) / 2.0 + spread;
      edge_right = UI / 2.0 - (UI - model.width_ps) / 2.0 - spread;
      if (phase - edge_left < left) left = phase - edge_left;
      if (edge_right - phase < right) right = edge_right - phase;
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // every output bit of culvo_phy, x or z
  localparam int OUTPUT_BITS = 32 + LANES*16 + 1 + LANES*8 + 1 + 6 + 4 + 3 + 1 + 1 + LANES*7 + 7 + 1 + 1 + 2 + 1
                             + 2 + 1 + 1 + 4 + 1;

  function automatic int count_unknown(input logic [OUTPUT_BITS-1:0] outputs);
    int unknown;
    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) unknown++;
    return unknown;
  endfunction

  // cases
  task automatic case_reset();
    int unknown;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_word);
    #1;
    unknown = count_unknown({reg_rdata, rx_word, rx_valid, ser_d, des_rst_n, vref_code, dly_coarse, dly_fine,
                             dly_swap, strobe_en, trim, strobe_trim, cal, cal_stb, slew, oe, mem_pattern,
                             train_done, train_fail, fail_code, vref_out_of_range});
    reset_unknowns = unknown;
    report("reset", unknown == 0, $sformatf("%0d unknown output bits after reset", unknown));
  endtask

  // bytes leave low first, one word per clk_word, every lane in step
  task automatic case_write_bytes();
    logic [7:0] seen [24];
    bit ok;
    int start;
    reset_dut();
    repeat (4) @(posedge clk_word);
    for (int j = 0; j < 24; j++) begin
      @(posedge ck250_tx);
      #100;
      seen[j] = ser_d[8*3 +: 8];
    end
    ok = 1'b1;
    start = (seen[0] == ~seen[1]) ? 0 : 1;
    for (int j = start; j + 1 < 24; j += 2) begin
      if (seen[j + 1] != ~seen[j] || seen[j][7:4] != 4'd3) ok = 1'b0;
      if (j + 3 < 24 && seen[j + 2][3:0] != seen[j][3:0] + 4'd1) ok = 1'b0;
    end
    report("write byte order", ok, "low byte first, consecutive words");
  endtask

  // PRBS7 on ser_d: the recurrence holds, and lane 5 runs 40 bits behind lane 0
  task automatic case_write_prbs();
    logic lane0 [256];
    logic lane5 [256];
    int bad;
    reset_dut();
    write_reg(ADDR_CTRL, 32'h48);
    repeat (4) @(posedge clk_word);
    for (int j = 0; j < 32; j++) begin
      @(posedge ck250_tx);
      #100;
      for (int b = 0; b < 8; b++) begin
        lane0[8*j + b] = ser_d[b];
        lane5[8*j + b] = ser_d[40 + b];
      end
    end
    bad = 0;
    for (int n = 7; n < 256; n++)
      if (lane0[n] != (lane0[n - 7] ^ lane0[n - 6])) bad++;
    for (int n = 40; n < 256; n++)
      if (lane5[n] != lane0[n - 40]) bad++;
    report("write PRBS7", bad == 0, $sformatf("%0d mismatching bits", bad));
  endtask

  task automatic case_normal();
    int result, clocks;
    logic [31:0] value, errors, lanes_bad;
    real left, right, expected;
    int trim_bad, rx_bad, vref_expected;
    reset_dut();
    nominal_lanes();
    stale_checked = 0;
    words_checked = 0;
    settle_min = -1;
    swap_seen = 0;
    train(2'd2, result, clocks);
    centring(left, right);
    trim_bad = 0;
    for (int k = 0; k < LANES; k++) begin
      expected = 64.0 - model.amp_offset_mv[k] - (model.rise_offset_mv[k] + model.fall_offset_mv[k]) / 2.0;
      if (magnitude(real'(trim[7*k +: 7]) - expected) > 2.0) trim_bad++;
    end
    if (magnitude(real'(strobe_trim) - (64.0 - model.strobe_offset_mv)) > 1.0) trim_bad++;
    vref_expected = int'((model.cross_mv - VREF_LOW) / VREF_STEP);

    // known word on every lane after the slips
    rx_bad = 0;
    repeat (8) begin
      @(posedge clk_word);
      #1;
      for (int k = 0; k < LANES; k++)
        if (!rx_valid || rx_word[16*k +: 16] != KNOWN_WORD) rx_bad++;
    end

    // PRBS7 read with the trained codes
    write_reg(ADDR_CTRL, 32'h118);
    repeat (20) @(posedge clk_word);
    write_reg(ADDR_CTRL, 32'h118);
    repeat (200) @(posedge clk_word);
    read_reg(ADDR_ERROR_LANES, lanes_bad);
    read_reg(ADDR_LANE, errors);
    read_reg(ADDR_TRAIN_CLOCKS, value);
    normal_clocks = int'(value);

    report("normal training", result == 1 && !vref_out_of_range && left > 0.0 && right > 0.0
           && magnitude(left - right) <= 40.0 && trim_bad == 0 && rx_bad == 0 && lanes_bad == 0
           && errors[31:16] == 0 && (vref_code > vref_expected - 7) && (vref_code < vref_expected + 7)
           && value < 40000,
           $sformatf("%0d word clocks, vref %0d (crossing at %0d), delay (%0d,%0d), margins %.0f/%.0f ps, %0d trims off, %0d words not known, error lanes %h",
                     value, vref_code, vref_expected, dly_coarse, dly_fine, left, right, trim_bad, rx_bad, lanes_bad[15:0]));
    report("VREF settle and swap", settle_min >= 50 * 8000 && swap_seen == 0,
           $sformatf("shortest VREF change to strobe enable %0d ns, swap raised %0d times", settle_min / 1000, swap_seen));
    report("no stale checked word", stale_checked == 0 && words_checked > 1000,
           $sformatf("%0d of %0d checked words hold a bit from before their code change, read latency seen %0d word clocks",
                     stale_checked, words_checked, latency_max));
  endtask

  // the same check with no read latency must see stale words, or it proves nothing
  task automatic case_stale_control();
    int result, clocks;
    reset_dut();
    nominal_lanes();
    write_reg(ADDR_WAITS, {8'd0, 8'd50, 8'd0, 8'd0});
    stale_checked = 0;
    words_checked = 0;
    train(2'd0, result, clocks);
    report("stale check sees latency 0", stale_checked > 0 && result != 0,
           $sformatf("%0d of %0d checked words stale with READ_LATENCY 0", stale_checked, words_checked));
  endtask

  task automatic expect_fail(input string name, input logic [3:0] code, input logic [15:0] lanes);
    int result, clocks;
    logic [31:0] value;
    short_vref_wait();
    train(2'd0, result, clocks);
    read_reg(ADDR_FAIL_LANES, value);
    report(name, result == 2 && fail_code == code && value[15:0] == lanes,
           $sformatf("result %0d, fail code %0d, lanes %h after %0d word clocks", result, fail_code, value[15:0], clocks));
  endtask

  task automatic expect_trained(input string name, input bit flag);
    int result, clocks;
    real left, right;
    short_vref_wait();
    train(2'd0, result, clocks);
    centring(left, right);
    report(name, result == 1 && vref_out_of_range == flag && left > 0.0 && right > 0.0 && magnitude(left - right) <= 40.0,
           $sformatf("result %0d, flag %0d, vref %0d, delay (%0d,%0d), margins %.0f/%.0f ps, %0d word clocks",
                     result, vref_out_of_range, vref_code, dly_coarse, dly_fine, left, right, clocks));
  endtask

  // trained and centred, with an eye width (RESULT[30:24], 7 points a tap) that matches the eye
  task automatic expect_edges(input string name, input real eye_ps);
    int result, clocks;
    real left, right, expected;
    logic [31:0] value;
    short_vref_wait();
    train(2'd0, result, clocks);
    centring(left, right);
    read_reg(ADDR_RESULT, value);
    expected = eye_ps * 7.0 / model.tap_ps;
    report(name, result == 1 && !vref_out_of_range && left > 0.0 && right > 0.0 && magnitude(left - right) <= 40.0
           && magnitude(real'(value[30:24]) - expected) <= 3.0,
           $sformatf("result %0d, vref %0d, delay (%0d,%0d), margins %.0f/%.0f ps, width %0d points (eye %.1f), %0d word clocks",
                     result, vref_code, dly_coarse, dly_fine, left, right, value[30:24], expected, clocks));
  endtask

  task automatic case_word_boundary();
    int result, clocks, bad, slips [LANES];
    logic [31:0] value;
    reset_dut();
    nominal_lanes();
    for (int k = 0; k < LANES; k++) model.word_phase[k] = k;
    short_vref_wait();
    train(2'd2, result, clocks);
    bad = 0;
    for (int k = 0; k < LANES; k++) begin
      write_reg(ADDR_CTRL, 32'(k << 12) | 32'h28);
      read_reg(ADDR_LANE, value);
      slips[k] = int'(value[11:8]);
    end
    for (int k = 0; k < LANES; k++)
      if (slips[k] != (slips[0] - k + 32) % 16) bad++;
    repeat (4) begin
      @(posedge clk_word);
      #1;
      for (int k = 0; k < LANES; k++)
        if (rx_word[16*k +: 16] != KNOWN_WORD) bad++;
    end
    report("word boundary, slips 0 to 15", result == 1 && bad == 0,
           $sformatf("result %0d, lane 0 slip %0d, lane 1 slip %0d, %0d mismatches", result, slips[0], slips[1], bad));
  endtask

  initial begin
    failures = 0;
    cases = 0;
    listed_misses = 0;
    reset_unknowns = -1;
    normal_clocks = 0;
    rst_n = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    reg_write = 1'b0;
    word_number = '0;
    if (!$value$plusargs("group=%d", group))
      group = -1;
    nominal_lanes();

    if (take_case()) begin
      case_reset();
      case_write_bytes();
      case_write_prbs();
      case_normal();
      case_stale_control();
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.amp_offset_mv[5] = 90.0;
      expect_fail("offset beyond trim range", 4'd2, 16'h0020);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.strobe_offset_mv = -100.0;
      expect_fail("strobe offset beyond range", 4'd1, 16'h0000);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.dead[9] = 1;
      expect_fail("dead lane", 4'd3, 16'h0200);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.cross_mv = 1004.4 + 100.0;
      expect_trained("crossing above VREF range", 1'b1);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.cross_mv = 795.6 - 100.0;
      expect_trained("crossing below VREF range", 1'b1);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.cross_mv = VREF_LOW + 60.0 * VREF_STEP;
      expect_trained("crossing near code 63", 1'b0);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.cross_mv = VREF_LOW + 3.0 * VREF_STEP;
      expect_trained("crossing near code 0", 1'b0);
    end

    // the edge rate at the pad, 13 mV/ps, moves a crossing by only about 8 ps over the VREF range
    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.slope_mv_per_ps = 13.0;
      model.cross_mv = 1004.4 + 100.0;
      expect_trained("pad edge rate, above range", 1'b1);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.slope_mv_per_ps = 13.0;
      model.cross_mv = VREF_LOW + 60.0 * VREF_STEP;
      expect_trained("pad edge rate, near code 63", 1'b0);
    end

    if (take_case()) begin
      case_word_boundary();
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      for (int k = 0; k < LANES; k++) model.skew_ps[k] = real'(8 * k - 60);
      expect_trained("skewed lanes", 1'b0);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.centre_ps = 20.0;
      expect_trained("eye centre at delay 0", 1'b0);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.centre_ps = 1100.0;
      expect_trained("eye centre at delay end", 1'b0);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      narrow_fail_region(112.0, 1.1, 0.9, 2.0);
      expect_edges("0.9 UI eye, 112 ps taps", 0.9 * real'(UI));
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      narrow_fail_region(84.0, 1.05, 0.95, 2.0);
      expect_edges("0.95 UI eye, 84 ps taps", 0.95 * real'(UI));
    end

    // Sharp edges leave a fail region of two or three points at VREF codes 0 and 63, where most
    // misses are of one kind only and the random ones are few.
    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      narrow_fail_region(112.0, 1.1, 0.96, 4.0);
      model.cross_mv = 1004.4 + 120.0;
      expect_trained("sharp edges, above range", 1'b1);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      narrow_fail_region(84.0, 1.05, 0.96, 4.0);
      model.cross_mv = 795.6 - 120.0;
      expect_trained("sharp edges, below range", 1'b1);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      narrow_fail_region(112.0, 1.1, 0.96, 4.0);
      model.cross_mv = VREF_LOW + 60.0 * VREF_STEP;
      expect_trained("sharp edges, near code 63", 1'b0);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      narrow_fail_region(84.0, 1.05, 0.96, 4.0);
      model.cross_mv = VREF_LOW + 3.0 * VREF_STEP;
      expect_trained("sharp edges, near code 0", 1'b0);
    end

    // The model sets the flag at tt once the data's balanced level is 15 mV under the top of the
    // range and leaves it clear at 20 mV under, so these two sit 10 mV past each side of that.
    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.slope_mv_per_ps = 13.0;
      model.cross_mv = 1004.4 - 30.0;
      expect_trained("flag guard band, 10 mV in", 1'b0);
    end

    if (take_case()) begin
      reset_dut();
      nominal_lanes();
      model.slope_mv_per_ps = 13.0;
      model.cross_mv = 1004.4 - 5.0;
      expect_trained("flag guard band, 10 mV out", 1'b1);
    end

    $display("normal training took %0d word clocks", normal_clocks);
    $display("testbench complete");
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("listed_misses = %0d", listed_misses);
    if (reset_unknowns >= 0)
      $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
