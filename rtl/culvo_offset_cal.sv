// Offset calibration by binary search of the 7-bit trim
//
// With cal asserted the slicers of a channel see equal inputs, so their outputs give the sign of the
// residual offset. From the MSB down, each trim bit is tried set, the outputs are voted over 32
// samples, and the bit is cleared again when the majority is 1, because a larger trim moves the
// output towards 1. A channel fails when every vote of its search came out the same way.
module culvo_offset_cal #(
  parameter int CHANNELS = 16,
  parameter int SAMPLES = 4
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         start,
  input  logic                         halt,
  input  logic [7:0]                   settle_words,
  input  logic [CHANNELS*SAMPLES-1:0]  sample,
  input  logic                         sample_valid,
  input  logic                         set_enable,
  input  logic [4:0]                   set_channel,
  input  logic [6:0]                   set_trim,
  output logic [CHANNELS*7-1:0]        trim,
  output logic                         done,
  output logic [CHANNELS-1:0]          fail
);

  localparam int VOTES = 32;
  localparam int VOTE_WORDS = VOTES / SAMPLES;

  typedef enum logic [1:0] {IDLE, SETTLE, VOTE} state_t;

  state_t                    state;
  logic [6:0]                trial_bit;
  logic [7:0]                wait_count;
  logic [5:0]                word_count;
  logic [CHANNELS-1:0][5:0]  ones;
  logic [CHANNELS-1:0]       seen_high;
  logic [CHANNELS-1:0]       seen_low;
  logic [CHANNELS-1:0]       vote_high;
  logic [CHANNELS-1:0][5:0]  word_ones;

  always_comb
    for (int k = 0; k < CHANNELS; k++) begin
      vote_high[k] = ones[k] > 6'(VOTES / 2);
      word_ones[k] = '0;
      for (int s = 0; s < SAMPLES; s++)
        word_ones[k] = word_ones[k] + 6'(sample[k*SAMPLES + s]);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      trial_bit  <= '0;
      wait_count <= '0;
      word_count <= '0;
      ones       <= '0;
      seen_high  <= '0;
      seen_low   <= '0;
      trim       <= {CHANNELS{7'd64}};
      done       <= 1'b0;
      fail       <= '0;
    end else begin
      done <= 1'b0;
      if (halt)
        state <= IDLE;
      else case (state)
        IDLE:
          if (start) begin
            trim       <= {CHANNELS{7'd64}};
            trial_bit  <= 7'b1000000;
            wait_count <= settle_words;
            seen_high  <= '0;
            seen_low   <= '0;
            fail       <= '0;
            state      <= SETTLE;
          end else if (set_enable) begin
            for (int k = 0; k < CHANNELS; k++)
              if (set_channel == 5'(k))
                trim[7*k +: 7] <= set_trim;
          end

        SETTLE:
          if (wait_count != 0)
            wait_count <= wait_count - 8'd1;
          else begin
            ones       <= '0;
            word_count <= '0;
            state      <= VOTE;
          end

        VOTE:
          if (word_count == 6'(VOTE_WORDS)) begin
            // decide this bit, then try the next one
            for (int k = 0; k < CHANNELS; k++) begin
              trim[7*k +: 7] <= (trim[7*k +: 7] & ~(vote_high[k] ? trial_bit : 7'd0)) | (trial_bit >> 1);
              if (vote_high[k]) seen_high[k] <= 1'b1;
              else              seen_low[k] <= 1'b1;
            end
            trial_bit <= trial_bit >> 1;
            if (!trial_bit[0]) begin
              wait_count <= settle_words;
              state      <= SETTLE;
            end else begin
              for (int k = 0; k < CHANNELS; k++)
                fail[k] <= !((seen_high[k] || vote_high[k]) && (seen_low[k] || !vote_high[k]));
              done  <= 1'b1;
              state <= IDLE;
            end
          end else if (sample_valid) begin
            word_count <= word_count + 6'd1;
            for (int k = 0; k < CHANNELS; k++)
              ones[k] <= ones[k] + word_ones[k];
          end

        default:
          state <= IDLE;
      endcase
    end

endmodule
