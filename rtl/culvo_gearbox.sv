// Gearboxes between clk_word and the 250 MHz clocks of culvo_ser and culvo_des
//
// Each write word is held on clk_word and sent low byte first, the low byte on the ck250_tx edge
// halfway through the word and the high byte on the next one. Read bytes are captured on the
// falling edge of ck250_rx, paired and written to a 4-word FIFO. The reader starts as soon as a
// word shows through the pointer synchroniser, about two words behind the writer, and read_restart
// with every des_rst_n pulse re-centres it that way. The word read is registered before the
// checkers.
module culvo_gearbox #(parameter int LANES = 16) (
  input  logic                  clk_word,
  input  logic                  rst_n,

  input  logic                  ck250_tx,
  input  logic [LANES*16-1:0]   tx_word,
  output logic [LANES*8-1:0]    ser_d,

  input  logic                  ck250_rx,
  input  logic [LANES*8-1:0]    des_q,
  input  logic                  des_rst_n,
  input  logic                  read_restart,
  input  logic [LANES*4-1:0]    slip,
  output logic [LANES*16-1:0]   raw_word,
  output logic                  raw_valid,
  output logic [LANES*16-1:0]   rx_word,
  output logic                  rx_valid
);

  // write side
  logic       word_toggle;
  logic [1:0] tx_reset_sync;
  logic       tx_rst_n;
  logic       toggle_seen;
  logic       mid_word;
  logic       mid_seen;
  logic [LANES*16-1:0] tx_hold;
  logic [LANES*8-1:0]  tx_low;
  logic [LANES*8-1:0]  tx_high;

  for (genvar k = 0; k < LANES; k++) begin : g_tx
    assign tx_low[8*k +: 8]  = tx_hold[16*k +: 8];
    assign tx_high[8*k +: 8] = tx_hold[16*k + 8 +: 8];
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      word_toggle <= 1'b0;
      tx_hold     <= '0;
    end else begin
      word_toggle <= ~word_toggle;
      tx_hold     <= tx_word;
    end

  always_ff @(posedge ck250_tx or negedge rst_n)
    if (!rst_n) tx_reset_sync <= '0;
    else        tx_reset_sync <= {tx_reset_sync[0], 1'b1};

  assign tx_rst_n = tx_reset_sync[1];
  assign mid_word = word_toggle ^ toggle_seen;

  always_ff @(posedge ck250_tx or negedge tx_rst_n)
    if (!tx_rst_n) begin
      toggle_seen <= 1'b0;
      mid_seen    <= 1'b0;
    end else begin
      toggle_seen <= word_toggle;
      mid_seen    <= mid_word;
    end

  // The byte select is mid_word of the edge before, inverted, because mid_word itself comes from
  // the clk_word tree and was late for 128 selects at the slow corner. The high byte is taken on
  // the edge where tx_hold changes, so it is the byte of the held word. ser_d has no reset, which
  // would slow its clock-to-output, and reads the zeroed tx_hold while in reset.
  always_ff @(posedge ck250_tx)
    ser_d <= mid_seen ? tx_high : tx_low;

  // read capture, FIFO write
  // The slot enables are flops set a half word ahead, because a decoded pointer reaching 1024
  // enables within one ck250_rx period was too slow at the slow corner.
  logic               byte_phase;
  logic [LANES*8-1:0] low_bytes;
  logic [2:0]         write_ptr;
  logic [2:0]         write_gray;
  logic [3:0]         slot_write;
  logic [LANES*16-1:0] fifo [4];
  logic [LANES*16-1:0] byte_pair;

  for (genvar k = 0; k < LANES; k++) begin : g_pair
    assign byte_pair[16*k +: 16] = {des_q[8*k +: 8], low_bytes[8*k +: 8]};
  end

  always_ff @(negedge ck250_rx or negedge des_rst_n)
    if (!des_rst_n) begin
      byte_phase <= 1'b0;
      low_bytes  <= '0;
      write_ptr  <= '0;
      write_gray <= '0;
      slot_write <= '0;
    end else begin
      byte_phase <= ~byte_phase;
      slot_write <= byte_phase ? 4'd0 : 4'd1 << write_ptr[1:0];
      // every byte passes through low_bytes, and a slot takes it on the edge after a low byte
      low_bytes  <= des_q;
      if (byte_phase) begin
        write_ptr  <= write_ptr + 3'd1;
        write_gray <= (write_ptr + 3'd1) ^ ((write_ptr + 3'd1) >> 1);
      end
    end

  for (genvar i = 0; i < 4; i++) begin : g_slot
    always_ff @(negedge ck250_rx)
      if (slot_write[i])
        fifo[i] <= byte_pair;
  end

  // FIFO read, a word on raw_word for every clk_word cycle once started
  logic [2:0] gray_meta;
  logic [2:0] gray_sync;
  logic [2:0] write_seen;
  logic [2:0] read_ptr;
  logic       reading;
  logic       word_ready;

  assign write_seen = {gray_sync[2], ^gray_sync[2:1], ^gray_sync};
  assign word_ready = reading | (write_seen != read_ptr);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      read_ptr  <= '0;
      reading   <= 1'b0;
    end else if (read_restart) begin
      gray_meta <= '0;
      gray_sync <= '0;
      read_ptr  <= '0;
      reading   <= 1'b0;
    end else begin
      gray_meta <= write_gray;
      gray_sync <= gray_meta;
      if (word_ready) begin
        reading  <= 1'b1;
        read_ptr <= read_ptr + 3'd1;
      end
    end

  // read register; slots are not reset, so nothing leaves before the first word
  logic read_restart_seen;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      raw_word          <= '0;
      raw_valid         <= 1'b0;
      read_restart_seen <= 1'b1;
    end else begin
      raw_word          <= word_ready ? fifo[read_ptr[1:0]] : '0;
      raw_valid         <= word_ready;
      read_restart_seen <= read_restart;
    end

  // bit slip over the last two words, bit 0 earliest
  function automatic logic [15:0] slip_window(input logic [30:0] pair, input logic [3:0] amount);
    logic [22:0] by8;
    logic [18:0] by4;
    logic [16:0] by2;
    by8 = amount[3] ? pair[30:8] : pair[22:0];
    by4 = amount[2] ? by8[22:4] : by8[18:0];
    by2 = amount[1] ? by4[18:2] : by4[16:0];
    return amount[0] ? by2[16:1] : by2[15:0];
  endfunction

  logic [LANES*16-1:0] last_word;
  logic                last_valid;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      last_word  <= '0;
      last_valid <= 1'b0;
    end else if (read_restart_seen) begin
      last_valid <= 1'b0;
    end else begin
      if (raw_valid)
        last_word <= raw_word;
      last_valid <= raw_valid;
    end

  for (genvar k = 0; k < LANES; k++) begin : g_slip
    assign rx_word[16*k +: 16] = slip_window({raw_word[16*k +: 15], last_word[16*k +: 16]}, slip[4*k +: 4]);
  end

  assign rx_valid = raw_valid & last_valid;

endmodule
