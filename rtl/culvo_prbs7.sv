// PRBS7 (x^7 + x^6 + 1) word generator and self-synchronising checker
module culvo_prbs7 #(
  parameter logic [6:0] SEED = 7'h7F,
  parameter bit COUNTER = 1'b1,
  parameter int COUNT_BITS = 24
) (
  input  logic                  clk,
  input  logic                  rst_n,

  output logic [15:0]           gen_word,

  input  logic [15:0]           check_word,
  input  logic                  check_valid,
  input  logic                  count_clear,
  output logic                  word_error,
  output logic                  rise_miss,
  output logic                  fall_miss,
  output logic [COUNT_BITS-1:0] error_count
);

  // generator, bit 0 is sent first
  function automatic logic [22:0] prbs_step(input logic [6:0] state);
    logic [6:0]  next;
    logic [15:0] bits;
    next = state;
    for (int i = 0; i < 16; i++) begin
      bits[i] = next[6] ^ next[5];
      next = {next[5:0], bits[i]};
    end
    return {next, bits};
  endfunction

  logic [6:0] gen_state;
  logic [6:0] gen_next;

  assign {gen_next, gen_word} = prbs_step(gen_state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gen_state <= SEED;
    else        gen_state <= gen_next;

  // checker: every bit is predicted from the seven received before it
  logic [7:0]  history;
  logic [23:0] stream;
  logic [16:0] expected;
  logic [15:0] error_bits;
  logic [15:0] rise_bits;
  logic [15:0] fall_bits;
  logic        no_transition;

  assign stream = {check_word, history};
  assign expected = stream[16:0] ^ stream[17:1];
  assign error_bits = stream[23:8] ^ expected[16:1];

  // Misses are sorted by the predicted transition, and only the first flag of a word counts. A wrong
  // bit also spoils the predictions 6 and 7 bits later, and those false flags are not shared evenly
  // between rising and falling with x^7 + x^6 + 1. A first flag below bit 7 may come from the word
  // before, so it gives no class.
  logic [15:0] first_flag;

  assign rise_bits = error_bits & ~expected[15:0] & expected[16:1];
  assign fall_bits = error_bits & expected[15:0] & ~expected[16:1];
  assign first_flag = error_bits & (~error_bits + 16'd1) & 16'hFF80;

  // a lane stuck low satisfies the recurrence, so a word without a transition also counts
  assign no_transition = (&stream[23:7]) | ~(|stream[23:7]);
  assign word_error = (|error_bits) | no_transition;
  assign rise_miss = |(first_flag & rise_bits);
  assign fall_miss = |(first_flag & fall_bits);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)           history <= '0;
    else if (check_valid) history <= check_word[15:8];

  // bit error counter, saturating
  if (COUNTER) begin : g_counter
    logic [4:0]          word_count;
    logic [COUNT_BITS:0] count_sum;

    always_comb begin
      word_count = '0;
      for (int i = 0; i < 16; i++)
        word_count = word_count + {4'd0, error_bits[i]};
    end

    assign count_sum = {1'b0, error_count} + (COUNT_BITS + 1)'(word_count);

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)           error_count <= '0;
      else if (count_clear) error_count <= '0;
      else if (check_valid) error_count <= count_sum[COUNT_BITS] ? '1 : count_sum[COUNT_BITS-1:0];
  end else begin : g_no_counter
    logic unused_count;
    assign unused_count = ^{count_clear, error_bits};
    assign error_count = '0;
  end

endmodule
