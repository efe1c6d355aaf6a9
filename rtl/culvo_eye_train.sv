// Eye training of the shared VREF and strobe delay
//
// Every point gates the strobe, sets the codes with the DES divider in reset, re-enables the strobe
// and checks 4 words of every lane after the read latency plus two words. The delay points are the
// taps at fine codes 0 to 6, one fine step apart, and an eye counts only when a failing point lies
// next to each of its edges. The first level with an open eye is scanned at every point, and later
// levels walk out from the edges found before. VREF codes 0, 9 ... 63 come first, then single codes
// around the widest, and the final VREF is the middle of the run of codes within one fine step of
// the widest width. The searches over the pass map and the widths take a point or a code a clock.
module culvo_eye_train #(parameter int LANES = 16) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              halt,
  input  logic [7:0]        gate_words,
  input  logic [7:0]        read_latency,
  input  logic [7:0]        vref_settle,

  input  logic              word_valid,
  input  logic [LANES*16-1:0] raw_word,
  input  logic [LANES-1:0]  lane_error,

  output logic [5:0]        vref_code,
  output logic [3:0]        dly_coarse,
  output logic [2:0]        dly_fine,
  output logic              strobe_en,
  output logic              des_rst_n,

  output logic              done,
  output logic              fail,
  output logic [1:0]        fail_reason,
  output logic [LANES-1:0]  fail_lanes,
  output logic              out_of_range,
  output logic [6:0]        left_edge,
  output logic [6:0]        right_edge,
  output logic [5:0]        vref_low,
  output logic [5:0]        vref_high
);

  localparam logic [1:0] REASON_DEAD_LANE = 2'd1;
  localparam logic [1:0] REASON_NO_EYE    = 2'd2;
  localparam logic [1:0] REASON_NO_CLOCK  = 2'd3;

  localparam int CHECK_WORDS = 4;
  localparam int ORDER_WORDS = 16;
  localparam int ORDER_POINTS = 14;
  localparam int STALL_LIMIT = 63;
  localparam int WALK_LIMIT = 15;
  localparam int WINDOW = 4;
  localparam int ORDER_MARGIN = 128;
  localparam int PERIOD_ONES = 64;
  localparam logic [6:0] LAST_POINT = 7'd111;

  typedef enum logic [4:0] {
    IDLE, LEVEL_START, GATE, SET_CODE, RELEASE, WAIT, CHECK, ADVANCE, FIND, FIND_END,
    TALLY, LEVEL_DONE, GRID_DONE, NEXT_WINDOW, RUN_START, RUN_DOWN, RUN_UP, RUN_END
  } state_t;

  typedef enum logic [2:0] {COARSE, FINE, LEFT, RIGHT, INSIDE, ORDER, CENTRE} sweep_t;
  typedef enum logic [1:0] {GRID, SINGLE, FINAL} stage_t;

  state_t      state;
  sweep_t      sweep;
  stage_t      stage;

  logic [7:0]  count;
  logic [5:0]  stall;
  logic [4:0]  words;
  logic [4:0]  last_word;
  logic [5:0]  target_vref;
  logic [6:0]  target;
  logic [LANES-1:0] lane_failed;
  logic [LANES-1:0] lane_passed;

  // one level
  logic [5:0]  level_vref;
  logic [111:0] pass_map;
  logic        any_pass;
  logic [6:0]  scan_index;
  logic        in_run;
  logic [6:0]  run_start;
  logic [6:0]  run_width;
  logic [6:0]  found_width;
  logic        eye_found;
  logic [6:0]  level_left;
  logic [6:0]  level_right;
  logic        walk_first;
  logic        walk_pass;
  logic [3:0]  walk_steps;
  logic [15:0] ones_sent;
  logic [15:0] ones_seen;

  // eye followed from level to level
  logic        tracked;
  logic [6:0]  track_left;
  logic [6:0]  track_right;

  // search over levels
  logic [2:0]       grid_index;
  logic [7:0][6:0]  grid_width;
  logic [3:0]       window_index;
  logic [2*WINDOW:0][6:0] window_width;
  logic [2*WINDOW:0] window_measured;
  logic [2:0]       grid_best;
  logic [6:0]       grid_best_width;
  logic [3:0]       window_best;
  logic [6:0]       window_best_width;
  logic [5:0]       best_code;
  logic [1:0]       order_low;
  logic [1:0]       order_high;
  logic [6:0]       walk_code;
  logic [7:0]       walk_slot;
  logic             walk_looked;
  logic             walk_measured;
  logic [6:0]       walk_width;
  logic [6:0]       run_max;
  logic [1:0]       tally_wait;

  // point result
  logic        point_pass;

  assign point_pass = ~|lane_failed;

  // Fine code 7 is left out because it reaches past the next tap by up to 0.3 taps, which would put
  // the points out of order at every tap boundary.
  logic [3:0] target_coarse;
  logic [2:0] target_fine;
  assign target_coarse = 4'(target / 7'd7);
  assign target_fine   = 3'(target % 7'd7);

  // walk direction and end
  logic walk_down;
  logic walk_edge;
  logic walk_lost;
  assign walk_down = (sweep == LEFT) == (walk_first ? point_pass : walk_pass);
  assign walk_edge = !walk_first && point_pass != walk_pass;
  assign walk_lost = walk_steps == 4'(WALK_LIMIT) || (walk_down ? target == 7'd0 : target == LAST_POINT);

  // first tap inside the eye, checked at fine code 0
  logic [6:0] inside_first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) inside_first <= '0;
    else        inside_first <= 7'(7'd7 * (7'(level_left / 7'd7) + 7'd1));

  // width of the level just measured
  logic [6:0] level_width;
  assign level_width = eye_found ? level_right - level_left : 7'd0;

  logic [7:0] level_sum;
  logic [6:0] level_centre;
  assign level_sum = {1'b0, level_left} + {1'b0, level_right};
  assign level_centre = 7'(level_sum >> 1);

  // Width at the next code of the run walk: window, grid or not measured. It is registered, so each
  // step of the walk takes two clocks.
  logic [6:0] walk_next;
  logic [7:0] walk_next_slot;
  logic       next_in_window;
  logic       next_on_grid;
  logic [2:0] next_grid;

  assign walk_next = (state == RUN_DOWN) ? walk_code - 7'd1 : walk_code + 7'd1;
  assign walk_next_slot = (state == RUN_DOWN) ? walk_slot - 8'd1 : walk_slot + 8'd1;
  assign next_in_window = walk_next_slot <= 8'(2*WINDOW) && window_measured[walk_next_slot[3:0]];

  always_comb begin
    next_on_grid = 1'b0;
    next_grid = '0;
    for (int i = 0; i < 8; i++)
      if (walk_next == 7'(9 * i)) begin
        next_on_grid = 1'b1;
        next_grid = 3'(i);
      end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      walk_measured <= 1'b0;
      walk_width    <= '0;
    end else begin
      walk_measured <= next_in_window || next_on_grid;
      walk_width    <= next_in_window ? window_width[walk_next_slot[3:0]] : grid_width[next_grid];
    end

  // VREF code of a window slot, which may fall outside 0..63
  logic [7:0] window_code;
  assign window_code = 8'(best_code) + 8'(window_index) - 8'(WINDOW);

  // words checked at this point, more where the crossing order is counted
  logic counting;
  assign counting = stage == GRID && (level_vref == 6'd0 || level_vref == 6'd63) && sweep == ORDER;
  assign last_word = counting ? 5'(ORDER_WORDS - 1) : 5'(CHECK_WORDS - 1);

  // Ones received at the order points. The last word of a point drops its two latest bits, so every
  // lane counts 254 bits, two whole PRBS7 periods with exactly 128 ones when nothing is missed. Each
  // lane's count is registered, then four sums of four lanes, then the word's total, for timing.
  logic        trim_top;
  logic [LANES-1:0][4:0] lane_ones;
  logic [3:0][6:0] quad_ones;
  logic [8:0]  word_ones;
  logic [2:0]  ones_valid;

  // the mask acts on the sum of the top pair, so it is off the first adder level
  function automatic logic [4:0] ones_in(input logic [15:0] bits, input logic drop_top);
    logic [1:0] pairs [8];
    logic [2:0] quads [4];
    for (int i = 0; i < 8; i++)
      pairs[i] = 2'(bits[2*i]) + 2'(bits[2*i + 1]);
    for (int i = 0; i < 4; i++)
      quads[i] = 3'(pairs[2*i]) + 3'(drop_top && i == 3 ? 2'd0 : pairs[2*i + 1]);
    return (5'(quads[0]) + 5'(quads[1])) + (5'(quads[2]) + 5'(quads[3]));
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lane_ones  <= '0;
      quad_ones  <= '0;
      word_ones  <= '0;
      ones_valid <= '0;
    end else begin
      ones_valid <= {ones_valid[1:0],
                     state == CHECK && counting && word_valid && stall != 6'(STALL_LIMIT) && !halt};
      for (int k = 0; k < LANES; k++)
        lane_ones[k] <= ones_in(raw_word[16*k +: 16], trim_top);
      for (int q = 0; q < 4; q++)
        quad_ones[q] <= (7'(lane_ones[4*q]) + 7'(lane_ones[4*q + 1]))
                      + (7'(lane_ones[4*q + 2]) + 7'(lane_ones[4*q + 3]));
      word_ones <= (9'(quad_ones[0]) + 9'(quad_ones[1])) + (9'(quad_ones[2]) + 9'(quad_ones[3]));
    end

  logic walk_qualifies;
  assign walk_qualifies = ({1'b0, walk_width} + 8'd1) >= {1'b0, run_max};

  // Out-of-range flag: at VREF 0 and 63 we sweep the points of the two taps before the left edge with
  // 16 words a point and compare the ones received with the ones sent. A 1 read as 0 is a rising edge
  // that crossed VREF late or a falling one that crossed early, so too few ones means the rising
  // crossing is the later one and too many means the falling one. Unlike the checker's flags, this
  // still gives a direction where a point misses every edge of one kind. The same order at both codes
  // puts the crossing level outside the VREF range. Totals within ORDER_MARGIN bits (two lanes that
  // miss every edge of one kind at one point) give no order, so that random misses can't flag a
  // channel whose crossing level sits at the very end of the range.
  function automatic logic [1:0] crossing_order(input logic [15:0] sent, input logic [15:0] seen);
    if ({1'b0, sent} > {1'b0, seen} + 17'(ORDER_MARGIN))      return 2'b01;
    else if ({1'b0, seen} > {1'b0, sent} + 17'(ORDER_MARGIN)) return 2'b10;
    else                                                    return 2'b00;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      sweep           <= COARSE;
      stage           <= GRID;
      count           <= '0;
      stall           <= '0;
      words           <= '0;
      target_vref     <= 6'd32;
      target          <= '0;
      lane_failed     <= '0;
      lane_passed     <= '0;
      level_vref      <= '0;
      pass_map        <= '0;
      any_pass        <= 1'b0;
      scan_index      <= '0;
      in_run          <= 1'b0;
      run_start       <= '0;
      run_width       <= '0;
      found_width     <= '0;
      eye_found       <= 1'b0;
      level_left      <= '0;
      level_right     <= '0;
      walk_first      <= 1'b0;
      walk_pass       <= 1'b0;
      walk_steps      <= '0;
      ones_sent       <= '0;
      ones_seen       <= '0;
      tracked         <= 1'b0;
      track_left      <= '0;
      track_right     <= '0;
      grid_index      <= '0;
      grid_width      <= '0;
      window_index    <= '0;
      window_width    <= '0;
      window_measured <= '0;
      grid_best       <= '0;
      grid_best_width <= '0;
      window_best     <= '0;
      window_best_width <= '0;
      best_code       <= '0;
      order_low       <= '0;
      order_high      <= '0;
      walk_code       <= '0;
      walk_slot       <= '0;
      walk_looked     <= 1'b0;
      run_max         <= '0;
      tally_wait      <= '0;
      trim_top        <= 1'b0;
      vref_code       <= 6'd32;
      dly_coarse      <= '0;
      dly_fine        <= '0;
      strobe_en       <= 1'b0;
      des_rst_n       <= 1'b0;
      done            <= 1'b0;
      fail            <= 1'b0;
      fail_reason     <= '0;
      fail_lanes      <= '0;
      out_of_range    <= 1'b0;
      left_edge       <= '0;
      right_edge      <= '0;
      vref_low        <= '0;
      vref_high       <= '0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      if (ones_valid[2])
        ones_seen <= ones_seen + 16'(word_ones);

      if (halt)
        state <= IDLE;
      else case (state)
        IDLE:
          if (start) begin
            stage           <= GRID;
            grid_index      <= '0;
            level_vref      <= '0;
            tracked         <= 1'b0;
            lane_passed     <= '0;
            order_low       <= '0;
            order_high      <= '0;
            window_measured <= '0;
            out_of_range    <= 1'b0;
            fail_reason     <= '0;
            fail_lanes      <= '0;
            state           <= LEVEL_START;
          end

        // follow the last eye, or scan the line
        LEVEL_START: begin
          ones_sent   <= '0;
          ones_seen   <= '0;
          eye_found   <= 1'b0;
          target_vref <= level_vref;
          walk_first  <= 1'b1;
          walk_steps  <= '0;
          any_pass    <= 1'b0;
          target      <= tracked ? track_left : 7'd0;
          count       <= gate_words;
          strobe_en   <= 1'b0;
          state       <= GATE;
          if (tracked)
            sweep <= LEFT;
          else
            sweep <= COARSE;
        end

        // one point: gate, set the codes with the divider in reset, release, enable, wait, check
        GATE:
          if (count != 0)
            count <= count - 8'd1;
          else begin
            count      <= (target_vref != vref_code) ? vref_settle : 8'd0;
            vref_code  <= target_vref;
            dly_coarse <= target_coarse;
            dly_fine   <= target_fine;
            des_rst_n  <= 1'b0;
            state      <= SET_CODE;
          end

        SET_CODE:
          if (count != 0)
            count <= count - 8'd1;
          else begin
            des_rst_n <= 1'b1;
            state     <= RELEASE;
          end

        RELEASE: begin
          strobe_en <= 1'b1;
          count     <= read_latency + 8'd2;
          stall     <= '0;
          state     <= WAIT;
        end

        WAIT, CHECK: begin
          stall <= word_valid ? 6'd0 : stall + 6'd1;
          if (stall == 6'(STALL_LIMIT)) begin
            fail        <= 1'b1;
            fail_reason <= REASON_NO_CLOCK;
            state       <= IDLE;
          end else if (state == WAIT) begin
            if (count != 0)
              count <= count - 8'd1;
            else begin
              words       <= '0;
              trim_top    <= 1'b0;
              lane_failed <= '0;
              state       <= CHECK;
            end
          end else if (word_valid) begin
            lane_failed <= lane_failed | lane_error;
            words       <= words + 5'd1;
            trim_top    <= words + 5'd1 == last_word;
            if (words == last_word)
              state <= ADVANCE;
          end
        end

        ADVANCE: begin
          lane_passed <= lane_passed | ~lane_failed;
          if (counting)
            ones_sent <= ones_sent + 16'(LANES * 2 * PERIOD_ONES);

          // Leave the strobe running after the centre point, because the bit slip reads through it.
          if (sweep != CENTRE) begin
            count     <= gate_words;
            strobe_en <= 1'b0;
            state     <= GATE;
          end

          case (sweep)
            // Taps at fine code 0 come first, so that a level where nothing passes ends after 16 points.
            COARSE: begin
              pass_map[target] <= point_pass;
              any_pass         <= any_pass | point_pass;
              if (target != 7'd105)
                target <= target + 7'd7;
              else if (any_pass || point_pass) begin
                sweep  <= FINE;
                target <= 7'd1;
              end else
                state <= LEVEL_DONE;
            end

            FINE: begin
              pass_map[target] <= point_pass;
              if (target != LAST_POINT)
                target <= (target_fine == 3'd6) ? target + 7'd2 : target + 7'd1;
              else begin
                scan_index <= '0;
                in_run     <= 1'b0;
                state      <= FIND;
              end
            end

            // first pass after a fail
            LEFT: begin
              walk_first <= 1'b0;
              walk_steps <= walk_steps + 4'd1;
              if (walk_first)
                walk_pass <= point_pass;
              if (walk_edge) begin
                level_left <= walk_pass ? target + 7'd1 : target;
                sweep      <= RIGHT;
                target     <= track_right;
                walk_first <= 1'b1;
                walk_steps <= '0;
              end else if (walk_lost) begin
                sweep  <= COARSE;
                target <= '0;
              end else
                target <= walk_down ? target - 7'd1 : target + 7'd1;
            end

            // last pass before a fail
            RIGHT: begin
              walk_first <= 1'b0;
              walk_steps <= walk_steps + 4'd1;
              if (walk_first)
                walk_pass <= point_pass;
              if (walk_edge) begin
                eye_found   <= 1'b1;
                level_right <= walk_pass ? target - 7'd1 : target;
                if (inside_first < (walk_pass ? target - 7'd1 : target)) begin
                  sweep  <= INSIDE;
                  target <= inside_first;
                end else
                  state <= FIND_END;
              end else if (walk_lost || (walk_down && target == level_left)) begin
                sweep  <= COARSE;
                target <= '0;
              end else
                target <= walk_down ? target - 7'd1 : target + 7'd1;
            end

            // taps inside, rescan on a fail
            INSIDE:
              if (!point_pass) begin
                eye_found <= 1'b0;
                sweep     <= COARSE;
                target    <= '0;
              end else if (target + 7'd7 < level_right)
                target <= target + 7'd7;
              else
                state <= FIND_END;

            ORDER:
              if (target + 7'd1 != level_left)
                target <= target + 7'd1;
              else begin
                tally_wait <= 2'd1;
                state      <= TALLY;
              end

            default: begin
              state <= IDLE;
              if (point_pass)
                done <= 1'b1;
              else begin
                fail        <= 1'b1;
                fail_reason <= REASON_NO_EYE;
              end
            end
          endcase
        end

        // Widest run of passes between two fails. The map shifts down a point a clock, and
        // run_width holds the current run's last index less its first.
        FIND: begin
          pass_map <= pass_map >> 1;
          if (pass_map[0]) begin
            if (!in_run) begin
              in_run    <= 1'b1;
              run_start <= scan_index;
              run_width <= '0;
            end else
              run_width <= run_width + 7'd1;
          end else if (in_run) begin
            in_run <= 1'b0;
            if (run_start != 0 && (!eye_found || run_width > found_width)) begin
              eye_found   <= 1'b1;
              level_left  <= run_start;
              level_right <= scan_index - 7'd1;
              found_width <= run_width;
            end
          end
          scan_index <= scan_index + 7'd1;
          if (scan_index == LAST_POINT)
            state <= FIND_END;
        end

        // accept, then sort the crossings at codes 0 and 63
        FIND_END:
          if (!eye_found)
            state <= LEVEL_DONE;
          else begin
            tracked     <= 1'b1;
            track_left  <= level_left;
            track_right <= level_right;
            if (stage == GRID && (level_vref == 6'd0 || level_vref == 6'd63)) begin
              sweep     <= ORDER;
              target    <= (level_left >= 7'(ORDER_POINTS)) ? level_left - 7'(ORDER_POINTS) : 7'd0;
              count     <= gate_words;
              strobe_en <= 1'b0;
              state     <= GATE;
            end else
              state <= LEVEL_DONE;
          end

        // the last order words leave the ones pipeline
        TALLY:
          if (tally_wait != 0)
            tally_wait <= tally_wait - 2'd1;
          else
            state <= LEVEL_DONE;

        LEVEL_DONE: begin
          case (stage)
            GRID: begin
              grid_width[grid_index] <= level_width;
              if (grid_index == 0 || level_width > grid_best_width) begin
                grid_best       <= grid_index;
                grid_best_width <= level_width;
              end
              if (level_vref == 6'd0)
                order_low <= eye_found ? crossing_order(ones_sent, ones_seen) : 2'b00;
              if (level_vref == 6'd63)
                order_high <= eye_found ? crossing_order(ones_sent, ones_seen) : 2'b00;
              if (grid_index != 3'd7) begin
                grid_index <= grid_index + 3'd1;
                level_vref <= level_vref + 6'd9;
                state      <= LEVEL_START;
              end else
                state <= GRID_DONE;
            end

            SINGLE: begin
              if (level_width > window_best_width) begin
                window_best       <= window_index;
                window_best_width <= level_width;
              end
              window_width[window_index]    <= level_width;
              window_measured[window_index] <= 1'b1;
              window_index                  <= window_index + 4'd1;
              state                         <= NEXT_WINDOW;
            end

            default:
              if (!eye_found) begin
                fail        <= 1'b1;
                fail_reason <= REASON_NO_EYE;
                state       <= IDLE;
              end else begin
                left_edge  <= level_left;
                right_edge <= level_right;
                sweep      <= CENTRE;
                target     <= level_centre;
                count      <= gate_words;
                strobe_en  <= 1'b0;
                state      <= GATE;
              end
          endcase
        end

        GRID_DONE:
          if (grid_best_width == 0) begin
            fail        <= 1'b1;
            fail_reason <= (&lane_passed) ? REASON_NO_EYE : REASON_DEAD_LANE;
            fail_lanes  <= ~lane_passed;
            state       <= IDLE;
          end else begin
            out_of_range            <= (order_low == order_high) && (order_low != 2'b00);
            best_code               <= 6'(9 * grid_best);
            window_width[WINDOW]    <= grid_best_width;
            window_measured[WINDOW] <= 1'b1;
            window_best             <= 4'(WINDOW);
            window_best_width       <= grid_best_width;
            window_index            <= '0;
            stage                   <= SINGLE;
            state                   <= NEXT_WINDOW;
          end

        // single codes around the widest grid level
        NEXT_WINDOW:
          if (window_index > 4'(2*WINDOW))
            state <= RUN_START;
          else if (window_index == 4'(WINDOW) || window_code > 8'd63)
            window_index <= window_index + 4'd1;
          else begin
            level_vref <= window_code[5:0];
            state      <= LEVEL_START;
          end

        // run of codes within one fine step of the widest, a lookup and a step each
        RUN_START: begin
          run_max     <= window_best_width;
          walk_code   <= 7'(best_code) + 7'(window_best) - 7'(WINDOW);
          walk_slot   <= 8'(window_best);
          walk_looked <= 1'b0;
          vref_low    <= 6'(7'(best_code) + 7'(window_best) - 7'(WINDOW));
          vref_high   <= 6'(7'(best_code) + 7'(window_best) - 7'(WINDOW));
          state       <= RUN_DOWN;
        end

        RUN_DOWN:
          if (!walk_looked)
            walk_looked <= 1'b1;
          else if (walk_code == 7'd0 || (walk_measured && !walk_qualifies)) begin
            walk_code   <= 7'(vref_high);
            walk_slot   <= 8'(vref_high) - 8'(best_code) + 8'(WINDOW);
            walk_looked <= 1'b0;
            state       <= RUN_UP;
          end else begin
            walk_code   <= walk_next;
            walk_slot   <= walk_next_slot;
            walk_looked <= 1'b0;
            if (walk_measured)
              vref_low <= walk_next[5:0];
          end

        RUN_UP:
          if (!walk_looked)
            walk_looked <= 1'b1;
          else if (walk_code == 7'd63 || (walk_measured && !walk_qualifies))
            state <= RUN_END;
          else begin
            walk_code   <= walk_next;
            walk_slot   <= walk_next_slot;
            walk_looked <= 1'b0;
            if (walk_measured)
              vref_high <= walk_next[5:0];
          end

        RUN_END: begin
          level_vref <= 6'((7'(vref_low) + 7'(vref_high)) >> 1);
          stage      <= FINAL;
          state      <= LEVEL_START;
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
