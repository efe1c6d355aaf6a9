// Behavioural lane model of the testbench: sixteen analog slices and the memory end
//
// Each lane has an eye centre in delay-line picoseconds, a width, a crossing level against VREF, an
// offset on each slicer against its trim, a skew and a dead-lane switch. A sample within half the
// eye's closure of a transition's crossing comes out random, and one taken before the crossing reads
// the bit before it. Samples are taken every UI while the gated strobe runs and leave through a DES
// model whose divider loads its first byte after two strobe cycles, so that byte still holds bits
// from before the gate. des_tag carries the time of the oldest sample in the byte on des_q.
`timescale 1ps / 1ps

module culvo_lane_model #(parameter int LANES = 16) (
  input  logic                clk_word,
  input  logic                strobe_en,
  input  logic                des_rst_n,
  input  logic [5:0]          vref_code,
  input  logic [3:0]          dly_coarse,
  input  logic [2:0]          dly_fine,
  input  logic                dly_swap,
  input  logic [LANES*7-1:0]  trim,
  input  logic [6:0]          strobe_trim,
  input  logic                cal,
  input  logic                cal_stb,
  input  logic [1:0]          mem_pattern,
  output logic                ck250_rx,
  output logic [LANES*8-1:0]  des_q,
  output logic                stb_level
);

  localparam int UI = 500;
  localparam real VREF_LOW = 795.6;
  localparam real VREF_STEP = (1004.4 - 795.6) / 63.0;
  localparam real TRIM_STEP = 1.0;
  localparam logic [15:0] KNOWN_WORD = 16'h0B3D;
  localparam int PRBS_BITS = 127;
  localparam int WORD_BITS = 16;

  // lane and delay-line settings, written by the testbench and taken up by refresh()
  real    tap_ps;
  real    fine_ps;
  real    centre_ps;
  real    width_ps;
  real    cross_mv;
  real    slope_mv_per_ps;
  real    isi_ps;
  real    skew_ps [LANES];
  real    amp_offset_mv [LANES];
  real    rise_offset_mv [LANES];
  real    fall_offset_mv [LANES];
  real    strobe_offset_mv;
  integer dead [LANES];
  integer word_phase [LANES];

  // PRBS7 of the memory end, the same recurrence as prbs7() in the measurement library
  logic prbs [PRBS_BITS];

  // one bit as the memory end sent it, n >= 0
  logic [1:0] old_pattern;
  logic [1:0] new_pattern;
  int         switch_bit;

  initial begin
    old_pattern = 2'd0;
    new_pattern = 2'd0;
    switch_bit = 0;
  end

  function logic sent_bit(input int lane, input int n);
    logic [1:0] pattern;
    pattern = (n >= switch_bit) ? new_pattern : old_pattern;
    if (dead[lane] != 0 || pattern == 2'd0) return 1'b0;
    if (pattern == 2'd1) return prbs[(n + PRBS_BITS * 16 - 8 * lane) % PRBS_BITS];
    return KNOWN_WORD[(n + word_phase[lane]) % WORD_BITS];
  endfunction

  // Where each lane's bits n-2 .. n+1 form the pattern w, in one period of the PRBS7 (n modulo 127)
  // and of the known word before its phase is applied, with w[3] the latest bit.
  logic [PRBS_BITS-1:0] prbs_windows [LANES*16];
  logic [WORD_BITS-1:0] word_windows [16];

  initial begin : mark_windows
    logic [6:0]           state;
    logic [PRBS_BITS-1:0] lane_bits;
    logic [3:0]           window;
    state = 7'h7F;
    for (int i = 0; i < PRBS_BITS; i++) begin
      prbs[i] = state[6] ^ state[5];
      state = {state[5:0], prbs[i]};
    end

    for (int i = 0; i < LANES * 16; i++) prbs_windows[i] = '0;
    for (int w = 0; w < 16; w++) word_windows[w] = '0;
    for (int l = 0; l < LANES; l++) begin
      for (int j = 0; j < PRBS_BITS; j++)
        lane_bits[j] = prbs[(j + PRBS_BITS * 16 - 8 * l) % PRBS_BITS];
      for (int j = 0; j < PRBS_BITS; j++) begin
        window = {lane_bits[(j + 1) % PRBS_BITS], lane_bits[j], lane_bits[(j + PRBS_BITS - 1) % PRBS_BITS],
                  lane_bits[(j + PRBS_BITS - 2) % PRBS_BITS]};
        prbs_windows[16 * l + window][j] = 1'b1;
      end
    end
    for (int j = 0; j < WORD_BITS; j++) begin
      window = {KNOWN_WORD[(j + 1) % WORD_BITS], KNOWN_WORD[j], KNOWN_WORD[(j + WORD_BITS - 1) % WORD_BITS],
                KNOWN_WORD[(j + WORD_BITS - 2) % WORD_BITS]};
      word_windows[window][j] = 1'b1;
    end
  end

  // Outcome of each lane's sample for every bit of one pattern period (PRBS7 by n modulo 127, the
  // known word by n modulo 16), with the first seven repeated at the end so a byte is one slice.
  logic [PRBS_BITS+6:0] prbs_one [LANES];
  logic [PRBS_BITS+6:0] prbs_random [LANES];
  logic [WORD_BITS+6:0] word_one [LANES];
  logic [WORD_BITS+6:0] word_random [LANES];
  logic [1:0]           streams_stale;
  logic [31:0]          prbs_built [LANES];
  logic [35:0]          word_built [LANES];

  initial begin
    streams_stale = 2'b11;
    for (int l = 0; l < LANES; l++) begin
      prbs_built[l] = 'x;
      word_built[l] = 'x;
    end
  end

  // data samples waiting to be resolved, taken at k = pending_first onwards
  int pending;
  int pending_first;

  initial pending = 0;

  // Sliding window of bits n-2 .. n+1 for the sample-by-sample path. After a batch the window is
  // only noted as the fresh bits around the last sample, and written out before anything it depends
  // on changes.
  int         window_n [LANES];
  logic [3:0] window [LANES];
  int         last_data_k;
  logic       window_n_due;
  logic       window_bits_due;

  initial begin
    for (int l = 0; l < LANES; l++) begin
      window_n[l] = -10;
      window[l] = '0;
    end
    window_n_due = 1'b0;
    window_bits_due = 1'b0;
  end

  // per lane and code: bit offset, and what a sample reads for each pattern w of the bits around it
  int          lane_shift [LANES];
  int          shift_min;
  logic [15:0] reads_one [LANES];
  logic [15:0] reads_random [LANES];
  logic        codes_changed;

  initial codes_changed = 1'b1;

  always @(vref_code or dly_coarse or dly_fine or dly_swap)
    codes_changed = 1'b1;

  task automatic refresh();
    real        delay, vref, x, phase, margin, shift;
    longint     r;
    logic       left_miss [4];
    logic       left_before [4];
    logic       right_early [4];
    logic       right_after [4];
    logic [1:0] kind_in, kind_out;
    logic [3:0] w;
    resolve();
    place_windows();
    codes_changed = 1'b0;
    streams_stale = 2'b11;

    delay = tap_ps * real'(dly_coarse) + fine_ps * real'(dly_fine) + (dly_swap ? real'(UI) : 0.0);
    vref = VREF_LOW + VREF_STEP * real'(vref_code);
    margin = (UI - width_ps) / 2.0;
    shift_min = 1 << 20;
    for (int l = 0; l < LANES; l++) begin
      x = delay - centre_ps - skew_ps[l];
      r = longint'($floor((x + UI / 2.0) / UI));
      phase = x - real'(r * UI);
      lane_shift[l] = int'(r);
      if (int'(r) < shift_min) shift_min = int'(r);

      // for each kind of transition into the bit whether the sample falls inside its crossing or
      // still before it, and for each kind out of the bit whether it falls inside or already after;
      // kinds are {rising, after a run}
      for (int kind = 0; kind < 4; kind++) begin
        shift = (vref - cross_mv) / slope_mv_per_ps;
        if (kind < 2) shift = -shift;
        shift = shift + ((kind % 2 == 1) ? isi_ps : -isi_ps);
        left_before[kind] = phase < -UI / 2.0 - margin + shift;
        left_miss[kind] = !left_before[kind] && phase < -UI / 2.0 + margin + shift;
        right_after[kind] = phase > UI / 2.0 + margin + shift;
        right_early[kind] = !right_after[kind] && phase > UI / 2.0 - margin + shift;
      end

      // Inside a transition the slicer resolves either way. A crossing that lies more than half the
      // closure from the bit boundary leaves the samples next to the boundary on its far side, so
      // they read the neighbouring bit.
      for (int i = 0; i < 16; i++) begin
        w = 4'(i);
        kind_in = {w[2], w[0] == w[1]};
        kind_out = {w[3], w[1] == w[2]};
        reads_one[l][i] = w[2];
        reads_random[l][i] = 1'b0;
        if (w[1] != w[2] && left_before[kind_in])
          reads_one[l][i] = w[1];
        else if (w[3] != w[2] && right_after[kind_out])
          reads_one[l][i] = w[3];
        else if ((w[1] != w[2] && left_miss[kind_in]) || (w[3] != w[2] && right_early[kind_out])) begin
          reads_one[l][i] = 1'b0;
          reads_random[l][i] = 1'b1;
        end
      end
    end
  endtask

  task automatic build_prbs_streams();
    logic [PRBS_BITS-1:0] one, random;
    for (int l = 0; l < LANES; l++)
      if (prbs_built[l] !== {reads_one[l], reads_random[l]}) begin
        one = '0;
        random = '0;
        for (int w = 0; w < 16; w++) begin
          if (reads_one[l][w]) one = one | prbs_windows[16 * l + w];
          if (reads_random[l][w]) random = random | prbs_windows[16 * l + w];
        end
        prbs_one[l] = {one[6:0], one};
        prbs_random[l] = {random[6:0], random};
        prbs_built[l] = {reads_one[l], reads_random[l]};
      end
    streams_stale[0] = 1'b0;
  endtask

  task automatic build_word_streams();
    logic [WORD_BITS-1:0] one, random;
    int phase;
    for (int l = 0; l < LANES; l++) begin
      phase = word_phase[l] % WORD_BITS;
      if (word_built[l] !== {4'(phase), reads_one[l], reads_random[l]}) begin
        one = '0;
        random = '0;
        for (int w = 0; w < 16; w++) begin
          if (reads_one[l][w]) one = one | word_windows[w];
          if (reads_random[l][w]) random = random | word_windows[w];
        end
        one = 16'((one >> phase) | (one << (WORD_BITS - phase)));
        random = 16'((random >> phase) | (random << (WORD_BITS - phase)));
        word_one[l] = {one[6:0], one};
        word_random[l] = {random[6:0], random};
        word_built[l] = {4'(phase), reads_one[l], reads_random[l]};
      end
    end
    streams_stale[1] = 1'b0;
  endtask

  // strobe gate retimed on the strobe, DES with a divider loading every four cycles
  logic               gate_seen;
  logic               running;
  integer             load_countdown;
  integer             dither;
  longint             sample_time [8];
  int                 oldest;
  logic [LANES*8-1:0] history;
  longint             byte_tag;
  longint             des_tag;

  initial begin
    gate_seen = 1'b0;
    running = 1'b0;
    load_countdown = 2;
    dither = 1;
    ck250_rx = 1'b0;
    des_q = '0;
    byte_tag = 0;
    des_tag = 0;
    for (int i = 0; i < 8; i++) sample_time[i] = 0;
    oldest = 0;
    history = '0;
  end

  always @(negedge des_rst_n) begin
    load_countdown = 2;
    ck250_rx <= 1'b0;
  end

  task automatic place_windows();
    if (window_n_due)
      for (int l = 0; l < LANES; l++)
        window_n[l] = last_data_k + lane_shift[l];
    window_n_due = 1'b0;
  endtask

  task automatic fill_windows();
    int n;
    place_windows();
    if (window_bits_due)
      for (int l = 0; l < LANES; l++) begin
        n = window_n[l];
        window[l] = {sent_bit(l, n + 1), sent_bit(l, n), sent_bit(l, n - 1), sent_bit(l, n - 2)};
      end
    window_bits_due = 1'b0;
  endtask

  // Data samples wait until a byte is due or something they depend on changes, and are then resolved
  // together from each lane's outcome over a pattern period. A batch needs every bit around its
  // samples on one side of the pattern switch and no window bit left from before it, otherwise the
  // samples go one at a time.
  task automatic resolve();
    if (pending == 0) return;
    if (pending_first - switch_bit < 3 || pending_first + shift_min - 2 < switch_bit)
      resolve_each();
    else
      resolve_batch();
    pending = 0;
  endtask

  task automatic resolve_batch();
    logic [LANES*8-1:0] fresh;
    logic [7:0]         random [LANES];
    logic [LANES-1:0]   random_lanes;
    logic [7:0]         mask;
    int                 n;

    mask = 8'hFF >> (8 - pending);
    fresh = '0;
    random_lanes = '0;
    if (new_pattern == 2'd1 && streams_stale[0]) build_prbs_streams();
    if (new_pattern[1] && streams_stale[1]) build_word_streams();

    // one slice of the lane's outcome
    if (new_pattern != 2'd0)
      for (int l = 0; l < LANES; l++)
        if (dead[l] == 0) begin
          n = pending_first + lane_shift[l];
          if (new_pattern == 2'd1) begin
            fresh[8*l +: 8] = prbs_one[l][n % PRBS_BITS +: 8] & mask;
            random[l] = prbs_random[l][n % PRBS_BITS +: 8] & mask;
          end else begin
            fresh[8*l +: 8] = word_one[l][n % WORD_BITS +: 8] & mask;
            random[l] = word_random[l][n % WORD_BITS +: 8] & mask;
          end
          random_lanes[l] = random[l] != 0;
        end

    // Random samples draw in the order of the one-at-a-time path (by sample, then by lane), so both
    // paths give the same bits.
    if (random_lanes != 0)
      for (int s = 0; s < pending; s++)
        for (int l = 0; l < LANES; l++)
          if (random_lanes[l] && random[l][s]) begin
            dither = (dither * 1103515245 + 12345) & 32'h7FFFFFFF;
            fresh[8*l + s] = dither[16];
          end

    history = ((history >> pending) & {LANES{8'hFF >> pending}}) | (fresh << (8 - pending));
    last_data_k = pending_first + pending - 1;
    window_n_due = 1'b1;
    window_bits_due = 1'b1;
  endtask

  task automatic resolve_each();
    int         n;
    logic [3:0] w;
    fill_windows();
    for (int s = 0; s < pending; s++) begin
      history = (history >> 1) & {LANES{8'h7F}};
      for (int l = 0; l < LANES; l++) begin
        n = pending_first + s + lane_shift[l];
        if (n == window_n[l] + 1)
          w = {sent_bit(l, n + 1), window[l][3:1]};
        else
          w = {sent_bit(l, n + 1), sent_bit(l, n), sent_bit(l, n - 1), sent_bit(l, n - 2)};
        window[l] = w;
        window_n[l] = n;
        if (reads_random[l][w]) begin
          dither = (dither * 1103515245 + 12345) & 32'h7FFFFFFF;
          history[8*l + 7] = dither[16];
        end else
          history[8*l + 7] = reads_one[l][w];
      end
    end
  endtask

  // memory end pattern, answered from the next word on
  always @(posedge clk_word)
    if (mem_pattern != new_pattern) begin
      resolve();
      fill_windows();
      old_pattern = new_pattern;
      new_pattern = mem_pattern;
      switch_bit = int'($time / UI) + 1001;
    end

  initial begin : strobe
    int   k;
    real  offset;
    k = 1000;
    forever begin
      #(UI);
      k = k + 1;

      // rising strobe edge: gate, then the divider
      if (k % 2 == 0) begin
        running = gate_seen;
        gate_seen = strobe_en;
        if (!running && pending != 0) resolve();
        if (running && des_rst_n) begin
          if (load_countdown == 0) begin
            resolve();
            byte_tag = sample_time[oldest];
            des_tag <= #200 byte_tag;
            des_q <= #200 history;
            ck250_rx <= #200 1'b1;
            ck250_rx <= #2200 1'b0;
            load_countdown = 3;
          end else
            load_countdown = load_countdown - 1;
        end
      end

      // both slicers of every lane, even samples on the rising edge
      if (running) begin
        sample_time[oldest] = $time;
        oldest = (oldest + 1) % 8;
        if (cal) begin
          if (pending != 0) resolve();
          history = (history >> 1) & {LANES{8'h7F}};
          for (int l = 0; l < LANES; l++) begin
            dither = (dither * 1103515245 + 12345) & 32'h7FFFFFFF;
            offset = amp_offset_mv[l] + ((k % 2 == 0) ? rise_offset_mv[l] : fall_offset_mv[l])
                   + TRIM_STEP * (real'(trim[7*l +: 7]) - 64.0) + 0.3 * (real'(dither % 1000) / 500.0 - 1.0);
            history[8*l + 7] = offset > 0.0;
          end
        end else begin
          if (codes_changed) refresh();
          if (pending == 0) pending_first = k;
          pending = pending + 1;
          if (pending == 8) resolve();
        end
      end
    end
  end

  // strobe copy with its inputs on VREF, a few ns through culvo_c2c
  always @(strobe_trim or cal_stb)
    stb_level <= #3000 cal_stb && (strobe_offset_mv + TRIM_STEP * (real'(strobe_trim) - 64.0) > 0.0);

  initial stb_level = 1'b0;

endmodule
