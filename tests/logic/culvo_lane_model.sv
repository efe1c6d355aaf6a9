// Behavioural lane model of the testbench: sixteen analog slices and the memory end
//
// Each lane has an eye centre in delay-line picoseconds, a width, a crossing level against VREF, an
// offset on each slicer against its trim, a skew and a dead-lane switch. A sample within half the
// eye's closure of a transition's crossing comes out random, and one taken before the crossing reads
// the bit before it. Samples are taken every UI
// while the gated strobe runs and leave through a DES model whose divider loads its first byte after
// two strobe cycles, so that byte still holds bits from before the gate. des_tag carries the time of
// the oldest sample in the byte on des_q.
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

  // lane and delay-line settings, written by the testbench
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
  logic prbs [127];
  initial begin : fill_prbs
    logic [6:0] state;
    state = 7'h7F;
    for (int i = 0; i < 127; i++) begin
      prbs[i] = state[6] ^ state[5];
      state = {state[5:0], prbs[i]};
    end
  end

  // memory end pattern, answered from the next word on
  logic [1:0] old_pattern;
  logic [1:0] new_pattern;
  int         switch_bit;

  initial begin
    old_pattern = 2'd0;
    new_pattern = 2'd0;
    switch_bit = 0;
  end

  always @(posedge clk_word)
    if (mem_pattern != new_pattern) begin
      old_pattern = new_pattern;
      new_pattern = mem_pattern;
      switch_bit = int'($time / UI) + 1001;
    end

  // per lane and code: bit offset, and for each kind of transition into the bit whether the sample
  // falls inside its crossing or still before it, and for each kind out of the bit whether the sample
  // falls inside its crossing or already after it; kinds are {rising, after a run}
  longint lane_shift [LANES];
  logic   left_miss [LANES][4];
  logic   left_before [LANES][4];
  logic   right_early [LANES][4];
  logic   right_after [LANES][4];

  task automatic refresh();
    real    delay, vref, x, phase, margin, shift;
    longint r;
    delay = tap_ps * real'(dly_coarse) + fine_ps * real'(dly_fine) + (dly_swap ? real'(UI) : 0.0);
    vref = VREF_LOW + VREF_STEP * real'(vref_code);
    margin = (UI - width_ps) / 2.0;
    for (int l = 0; l < LANES; l++) begin
      x = delay - centre_ps - skew_ps[l];
      r = longint'($floor((x + UI / 2.0) / UI));
      phase = x - real'(r * UI);
      lane_shift[l] = r;
      for (int kind = 0; kind < 4; kind++) begin
        shift = (vref - cross_mv) / slope_mv_per_ps;
        if (kind < 2) shift = -shift;
        shift = shift + ((kind % 2 == 1) ? isi_ps : -isi_ps);
        left_before[l][kind] = phase < -UI / 2.0 - margin + shift;
        left_miss[l][kind] = !left_before[l][kind] && phase < -UI / 2.0 + margin + shift;
        right_after[l][kind] = phase > UI / 2.0 + margin + shift;
        right_early[l][kind] = !right_after[l][kind] && phase > UI / 2.0 - margin + shift;
      end
    end
  endtask

  always @(vref_code or dly_coarse or dly_fine or dly_swap)
    refresh();

  // strobe gate retimed on the strobe, DES with a divider loading every four cycles
  logic        gate_seen;
  logic        running;
  integer      load_countdown;
  integer      dither;
  longint      sample_time [8];
  logic [7:0]  history [LANES];
  longint      byte_tag;
  longint      des_tag;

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
    for (int l = 0; l < LANES; l++) history[l] = '0;
  end

  always @(negedge des_rst_n) begin
    load_countdown = 2;
    ck250_rx <= 1'b0;
  end

  // one bit as the memory end sent it, n >= 0
  function logic sent_bit(input int lane, input int n);
    logic [1:0] pattern;
    pattern = (n >= switch_bit) ? new_pattern : old_pattern;
    if (dead[lane] != 0 || pattern == 2'd0) return 1'b0;
    if (pattern == 2'd1) return prbs[(n + 127 * 16 - 8 * lane) % 127];
    return KNOWN_WORD[(n + word_phase[lane]) % 16];
  endfunction

  // bits n-2 .. n+1 of each lane around its current sample, slid along while the strobe runs
  int         window_n [LANES];
  logic [3:0] window [LANES];

  initial
    for (int l = 0; l < LANES; l++) begin
      window_n[l] = -10;
      window[l] = '0;
    end

  initial begin : strobe
    int   k, n;
    logic value;
    real  offset;
    k = 1000;
    forever begin
      #(UI);
      k = k + 1;

      // rising strobe edge: gate, then the divider
      if (k % 2 == 0) begin
        running = gate_seen;
        gate_seen = strobe_en;
        if (running && des_rst_n) begin
          if (load_countdown == 0) begin
            byte_tag = sample_time[0];
            des_tag <= #200 byte_tag;
            for (int l = 0; l < LANES; l++)
              des_q[8*l +: 8] <= #200 history[l];
            ck250_rx <= #200 1'b1;
            ck250_rx <= #2200 1'b0;
            load_countdown = 3;
          end else
            load_countdown = load_countdown - 1;
        end
      end

      // both slicers of every lane, even samples on the rising edge
      if (running) begin
        for (int i = 0; i < 7; i++) sample_time[i] = sample_time[i + 1];
        sample_time[7] = $time;
        for (int l = 0; l < LANES; l++) begin
          if (cal) begin
            dither = (dither * 1103515245 + 12345) & 32'h7FFFFFFF;
            offset = amp_offset_mv[l] + ((k % 2 == 0) ? rise_offset_mv[l] : fall_offset_mv[l])
                   + TRIM_STEP * (real'(trim[7*l +: 7]) - 64.0) + 0.3 * (real'(dither % 1000) / 500.0 - 1.0);
            value = offset > 0.0;
          end else begin
            n = k + int'(lane_shift[l]);
            if (n == window_n[l] + 1)
              window[l] = {sent_bit(l, n + 1), window[l][3:1]};
            else
              window[l] = {sent_bit(l, n + 1), sent_bit(l, n), sent_bit(l, n - 1), sent_bit(l, n - 2)};
            window_n[l] = n;
            // Inside a transition the slicer resolves either way. A crossing that lies more than half
            // the closure from the bit boundary leaves the samples next to the boundary on its far
            // side, so they read the neighbouring bit.
            if (window[l][1] != window[l][2] && left_before[l][{window[l][2], window[l][0] == window[l][1]}])
              value = window[l][1];
            else if (window[l][3] != window[l][2] && right_after[l][{window[l][3], window[l][1] == window[l][2]}])
              value = window[l][3];
            else if ((window[l][1] != window[l][2] && left_miss[l][{window[l][2], window[l][0] == window[l][1]}]) ||
                     (window[l][3] != window[l][2] && right_early[l][{window[l][3], window[l][1] == window[l][2]}])) begin
              dither = (dither * 1103515245 + 12345) & 32'h7FFFFFFF;
              value = dither[16];
            end else
              value = window[l][2];
          end
          history[l] = {value, history[l][7:1]};
        end
      end
    end
  end

  // strobe copy with its inputs on VREF, a few ns through culvo_c2c
  always @(strobe_trim or cal_stb)
    stb_level <= #3000 cal_stb && (strobe_offset_mv + TRIM_STEP * (real'(strobe_trim) - 64.0) > 0.0);

  initial stb_level = 1'b0;

endmodule
