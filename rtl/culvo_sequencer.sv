// Training sequencer
//
// After CTRL.start we calibrate the strobe copy, then the data lanes, then train the eye, and last
// set each lane's bit slip on the known word from the memory end. Each phase has its own word-clock
// time-out, and training ends in done or in one of the named fails below. The word read and the
// known-word match are each registered, so the alignment waits are two words longer.
module culvo_sequencer #(parameter int LANES = 16) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic [7:0]           read_latency,
  input  logic [1:0]           idle_pattern,

  output logic                 strobe_cal_start,
  input  logic                 strobe_cal_done,
  input  logic                 strobe_cal_fail,
  output logic                 lane_cal_start,
  input  logic                 lane_cal_done,
  input  logic [LANES-1:0]     lane_cal_fail,
  output logic                 cal_halt,

  output logic                 eye_start,
  output logic                 eye_halt,
  input  logic                 eye_done,
  input  logic                 eye_fail,
  input  logic [1:0]           eye_fail_reason,
  input  logic [LANES-1:0]     eye_fail_lanes,
  input  logic                 eye_strobe_en,
  input  logic                 eye_des_rst_n,

  input  logic [LANES*16-1:0]  rx_word,
  input  logic                 rx_valid,
  input  logic                 slip_set,
  input  logic [3:0]           slip_lane,
  input  logic [3:0]           slip_value,
  output logic [LANES*4-1:0]   slip,

  output logic [2:0]           phase,
  output logic                 busy,
  output logic                 cal,
  output logic                 cal_stb,
  output logic                 strobe_en,
  output logic                 des_rst_n,
  output logic [1:0]           mem_pattern,
  output logic                 train_done,
  output logic                 train_fail,
  output logic [3:0]           fail_code,
  output logic [LANES-1:0]     fail_lanes,
  output logic [19:0]          train_clocks
);

  // named fails
  localparam logic [3:0] FAIL_STROBE_CAL         = 4'd1;
  localparam logic [3:0] FAIL_LANE_CAL           = 4'd2;
  localparam logic [3:0] FAIL_DEAD_LANE          = 4'd3;
  localparam logic [3:0] FAIL_NO_EYE             = 4'd4;
  localparam logic [3:0] FAIL_ALIGN              = 4'd5;
  localparam logic [3:0] FAIL_NO_READ_CLOCK      = 4'd6;
  localparam logic [3:0] FAIL_TIMEOUT_STROBE_CAL = 4'd7;
  localparam logic [3:0] FAIL_TIMEOUT_LANE_CAL   = 4'd8;
  localparam logic [3:0] FAIL_TIMEOUT_EYE        = 4'd9;
  localparam logic [3:0] FAIL_TIMEOUT_ALIGN      = 4'd10;

  // phase time-outs in word clocks
  localparam int LIMIT_STROBE_CAL = 1024;
  localparam int LIMIT_LANE_CAL   = 1024;
  localparam int LIMIT_EYE        = 32768;
  localparam int LIMIT_ALIGN      = 512;

  localparam logic [15:0] KNOWN_WORD = 16'h0B3D;

  localparam logic [2:0] PHASE_IDLE       = 3'd0;
  localparam logic [2:0] PHASE_STROBE_CAL = 3'd1;
  localparam logic [2:0] PHASE_LANE_CAL   = 3'd2;
  localparam logic [2:0] PHASE_EYE        = 3'd3;
  localparam logic [2:0] PHASE_ALIGN      = 3'd4;
  localparam logic [2:0] PHASE_DONE       = 3'd5;
  localparam logic [2:0] PHASE_FAIL       = 3'd6;

  logic [15:0]      phase_left;
  logic             left_zero;
  logic [7:0]       step_count;
  logic [3:0]       slip_try;
  logic [1:0]       match_words;
  logic [LANES-1:0] locked;
  logic [LANES-1:0] matching;
  logic [LANES-1:0] lane_match;
  logic             match_valid;
  logic             timed_out;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lane_match  <= '0;
      match_valid <= 1'b0;
    end else begin
      for (int k = 0; k < LANES; k++)
        lane_match[k] <= rx_word[16*k +: 16] == KNOWN_WORD;
      match_valid <= rx_valid;
    end

  // Word clocks left in the phase, loaded as each timed phase begins. left_zero holds
  // phase_left == 0 in a flop, because the time-out halts most of the logic and a compare in front
  // of that fanout was too slow.
  assign timed_out = phase >= PHASE_STROBE_CAL && phase <= PHASE_ALIGN && left_zero;

  assign busy = (phase != PHASE_IDLE) && (phase != PHASE_DONE) && (phase != PHASE_FAIL);
  assign train_done = (phase == PHASE_DONE);
  assign train_fail = (phase == PHASE_FAIL);
  assign cal_halt = timed_out;
  assign eye_halt = timed_out;

  always_comb begin
    strobe_en = 1'b0;
    des_rst_n = 1'b0;
    case (phase)
      PHASE_LANE_CAL: begin
        des_rst_n = step_count > 8'd4;
        strobe_en = step_count > 8'd5;
      end
      PHASE_EYE, PHASE_ALIGN, PHASE_DONE: begin
        strobe_en = eye_strobe_en;
        des_rst_n = eye_des_rst_n;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase            <= PHASE_IDLE;
      phase_left       <= '0;
      left_zero        <= 1'b1;
      step_count       <= '0;
      slip_try         <= '0;
      match_words      <= '0;
      locked           <= '0;
      matching         <= '0;
      slip             <= '0;
      cal              <= 1'b0;
      cal_stb          <= 1'b0;
      mem_pattern      <= 2'd0;
      fail_code        <= '0;
      fail_lanes       <= '0;
      train_clocks     <= '0;
      strobe_cal_start <= 1'b0;
      lane_cal_start   <= 1'b0;
      eye_start        <= 1'b0;
    end else begin
      strobe_cal_start <= 1'b0;
      lane_cal_start   <= 1'b0;
      eye_start        <= 1'b0;
      phase_left       <= phase_left - 16'd1;
      left_zero        <= phase_left == 16'd1;
      if (busy && train_clocks != '1)
        train_clocks <= train_clocks + 20'd1;

      if (start && !busy) begin
        phase            <= PHASE_STROBE_CAL;
        phase_left       <= 16'(LIMIT_STROBE_CAL);
        left_zero        <= 1'b0;
        train_clocks     <= '0;
        fail_code        <= '0;
        fail_lanes       <= '0;
        cal_stb          <= 1'b1;
        cal              <= 1'b0;
        mem_pattern      <= 2'd0;
        strobe_cal_start <= 1'b1;
      end else if (timed_out) begin
        phase     <= PHASE_FAIL;
        cal       <= 1'b0;
        cal_stb   <= 1'b0;
        case (phase)
          PHASE_STROBE_CAL: fail_code <= FAIL_TIMEOUT_STROBE_CAL;
          PHASE_LANE_CAL:   fail_code <= FAIL_TIMEOUT_LANE_CAL;
          PHASE_EYE:        fail_code <= FAIL_TIMEOUT_EYE;
          default:          fail_code <= FAIL_TIMEOUT_ALIGN;
        endcase
      end else case (phase)
        PHASE_STROBE_CAL:
          if (strobe_cal_done) begin
            if (strobe_cal_fail) begin
              phase     <= PHASE_FAIL;
              fail_code <= FAIL_STROBE_CAL;
              cal_stb   <= 1'b0;
            end else begin
              phase       <= PHASE_LANE_CAL;
              phase_left  <= 16'(LIMIT_LANE_CAL);
              left_zero   <= 1'b0;
              step_count  <= '0;
              cal_stb     <= 1'b0;
              cal         <= 1'b1;
              mem_pattern <= 2'd1;
            end
          end

        // start the read path with cal asserted, then search every lane's trim
        PHASE_LANE_CAL:
          if (step_count != 8'd7) begin
            step_count     <= step_count + 8'd1;
            lane_cal_start <= (step_count == 8'd6);
          end else if (lane_cal_done) begin
            cal <= 1'b0;
            if (|lane_cal_fail) begin
              phase      <= PHASE_FAIL;
              fail_code  <= FAIL_LANE_CAL;
              fail_lanes <= lane_cal_fail;
            end else begin
              phase       <= PHASE_EYE;
              phase_left  <= 16'(LIMIT_EYE);
              left_zero   <= 1'b0;
              eye_start   <= 1'b1;
            end
          end

        PHASE_EYE:
          if (eye_done) begin
            phase       <= PHASE_ALIGN;
            phase_left  <= 16'(LIMIT_ALIGN);
            left_zero   <= 1'b0;
            mem_pattern <= 2'd2;
            step_count  <= read_latency + 8'd10;
            slip_try    <= '0;
            locked      <= '0;
            slip        <= '0;
            match_words <= '0;
          end else if (eye_fail) begin
            phase      <= PHASE_FAIL;
            fail_lanes <= eye_fail_lanes;
            case (eye_fail_reason)
              2'd1:    fail_code <= FAIL_DEAD_LANE;
              2'd2:    fail_code <= FAIL_NO_EYE;
              default: fail_code <= FAIL_NO_READ_CLOCK;
            endcase
          end

        // try every slip on the lanes not yet locked, two matching words lock a lane
        PHASE_ALIGN:
          if (step_count != 0) begin
            step_count  <= step_count - 8'd1;
            matching    <= '1;
            match_words <= '0;
          end else if (match_valid) begin
            matching    <= matching & lane_match;
            match_words <= match_words + 2'd1;
            if (match_words == 2'd1) begin
              if (&(locked | (matching & lane_match))) begin
                phase       <= PHASE_DONE;
                mem_pattern <= idle_pattern;
              end else if (slip_try == 4'd15) begin
                phase      <= PHASE_FAIL;
                fail_code  <= FAIL_ALIGN;
                fail_lanes <= ~(locked | (matching & lane_match));
              end else begin
                locked     <= locked | (matching & lane_match);
                slip_try   <= slip_try + 4'd1;
                step_count <= 8'd4;
                for (int k = 0; k < LANES; k++)
                  if (!(locked[k] || (matching[k] && lane_match[k])))
                    slip[4*k +: 4] <= slip_try + 4'd1;
              end
            end
          end

        PHASE_IDLE, PHASE_DONE, PHASE_FAIL: begin
          mem_pattern <= idle_pattern;
          if (slip_set)
            for (int k = 0; k < LANES; k++)
              if (slip_lane == 4'(k))
                slip[4*k +: 4] <= slip_value;
        end

        default:
          phase <= PHASE_IDLE;
      endcase
    end

endmodule
