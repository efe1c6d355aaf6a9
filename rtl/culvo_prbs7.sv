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
  logic [6:0]  history;
  logic [22:0] stream;
  logic [15:0] expected;
  logic [15:0] error_bits;
  logic        no_transition;

  assign stream = {check_word, history};
  assign expected = stream[15:0] ^ stream[16:1];
  assign error_bits = stream[22:7] ^ expected;

  // a lane stuck low satisfies the recurrence, so a word without a transition also counts
  assign no_transition = (&stream[22:6]) | ~(|stream[22:6]);
  assign word_error = (|error_bits) | no_transition;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)           history <= '0;
    else if (check_valid) history <= check_word[15:9];

  // bit error counter, saturating, with each word's count registered first
  if (COUNTER) begin : g_counter
    logic [4:0]          word_count;
    logic                word_counted;
    logic [COUNT_BITS:0] count_sum;

    function automatic logic [4:0] ones_in(input logic [15:0] bits);
      logic [2:0] nibbles [4];
      for (int i = 0; i < 4; i++)
        nibbles[i] = (3'(bits[4*i]) + 3'(bits[4*i + 1])) + (3'(bits[4*i + 2]) + 3'(bits[4*i + 3]));
      return (5'(nibbles[0]) + 5'(nibbles[1])) + (5'(nibbles[2]) + 5'(nibbles[3]));
    endfunction

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        word_count   <= '0;
        word_counted <= 1'b0;
      end else begin
        word_count   <= ones_in(error_bits);
        word_counted <= check_valid;
      end

    assign count_sum = {1'b0, error_count} + (COUNT_BITS + 1)'(word_count);

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)            error_count <= '0;
      else if (count_clear)  error_count <= '0;
      else if (word_counted) error_count <= count_sum[COUNT_BITS] ? '1 : count_sum[COUNT_BITS-1:0];
  end else begin : g_no_counter
    logic unused_count;
    assign unused_count = ^{count_clear, error_bits};
    assign error_count = '0;
  end

endmodule
