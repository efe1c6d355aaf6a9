// Register block on clk_word, 8-bit address and 32-bit data
//
// The whole register bus is taken into flops at the pins. Writes act a clock later, and the read
// multiplexer runs from the address flops into reg_rdata's flops, so read data follows the address
// by two clocks. The core's pins have no hold margin of their own, and hold buffers in front of the
// write decode or the read multiplexer left too little of the word clock.
module culvo_regs #(parameter int LANES = 16) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [7:0]        reg_addr,
  input  logic [31:0]       reg_wdata,
  input  logic              reg_write,
  output logic [31:0]       reg_rdata,

  // control
  output logic              start,
  output logic              count_clear,
  output logic              oe_enable,
  output logic [1:0]        slew,
  output logic [1:0]        idle_pattern,
  output logic              tx_prbs,
  output logic              override_enable,
  output logic [3:0]        lane_select,
  output logic              lane_set,
  output logic [6:0]        lane_set_trim,
  output logic [3:0]        lane_set_slip,

  // overrides
  output logic [5:0]        override_vref,
  output logic [3:0]        override_coarse,
  output logic [2:0]        override_fine,
  output logic              override_swap,
  output logic              override_strobe_en,
  output logic              override_des_rst_n,
  output logic              override_cal,
  output logic              override_cal_stb,

  // waits in word clocks
  output logic [7:0]        read_latency,
  output logic [7:0]        gate_words,
  output logic [7:0]        vref_settle,

  // status
  input  logic [2:0]        phase,
  input  logic              busy,
  input  logic              train_done,
  input  logic              train_fail,
  input  logic [3:0]        fail_code,
  input  logic              vref_out_of_range,
  input  logic [LANES-1:0]  fail_lanes,
  input  logic [19:0]       train_clocks,
  input  logic [5:0]        vref_code,
  input  logic [3:0]        dly_coarse,
  input  logic [2:0]        dly_fine,
  input  logic [6:0]        strobe_trim,
  input  logic [6:0]        left_edge,
  input  logic [6:0]        right_edge,
  input  logic [5:0]        vref_low,
  input  logic [5:0]        vref_high,
  input  logic [6:0]        lane_trim,
  input  logic [3:0]        lane_slip,
  input  logic [15:0]       lane_errors,
  input  logic [LANES-1:0]  error_lanes
);

  localparam logic [7:0] ADDR_CTRL         = 8'h00;
  localparam logic [7:0] ADDR_STATUS       = 8'h04;
  localparam logic [7:0] ADDR_RESULT       = 8'h08;
  localparam logic [7:0] ADDR_MARGIN       = 8'h0C;
  localparam logic [7:0] ADDR_OVERRIDE     = 8'h10;
  localparam logic [7:0] ADDR_WAITS        = 8'h14;
  localparam logic [7:0] ADDR_FAIL_LANES   = 8'h18;
  localparam logic [7:0] ADDR_TRAIN_CLOCKS = 8'h1C;
  localparam logic [7:0] ADDR_LANE         = 8'h20;
  localparam logic [7:0] ADDR_ERROR_LANES  = 8'h24;

  logic [20:0] override_bits;
  logic [7:0]  addr;
  logic [23:0] wdata;
  logic        write;
  logic        unused_wdata;

  assign unused_wdata = ^reg_wdata[31:24];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      addr  <= '0;
      wdata <= '0;
      write <= 1'b0;
    end else begin
      addr  <= reg_addr;
      wdata <= reg_wdata[23:0];
      write <= reg_write;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start         <= 1'b0;
      count_clear   <= 1'b0;
      lane_set      <= 1'b0;
      lane_set_trim <= 7'd64;
      lane_set_slip <= '0;
      oe_enable     <= 1'b0;
      slew          <= 2'd2;
      idle_pattern  <= 2'd0;
      tx_prbs       <= 1'b0;
      override_enable      <= 1'b0;
      lane_select   <= '0;
      override_bits <= {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 3'd0, 4'd0, 2'd0, 6'd32};
      read_latency  <= 8'd6;
      gate_words    <= 8'd0;
      vref_settle   <= 8'd50;
    end else begin
      start       <= 1'b0;
      count_clear <= 1'b0;
      lane_set    <= 1'b0;
      if (write)
        case (addr)
          ADDR_CTRL: begin
            start        <= wdata[0];
            oe_enable    <= wdata[1];
            slew         <= wdata[3:2];
            idle_pattern <= wdata[5:4];
            tx_prbs      <= wdata[6];
            override_enable     <= wdata[7];
            count_clear  <= wdata[8];
            lane_select  <= wdata[15:12];
          end
          ADDR_OVERRIDE:
            override_bits <= wdata[20:0];
          ADDR_WAITS: begin
            read_latency <= wdata[7:0];
            gate_words   <= wdata[15:8];
            vref_settle  <= wdata[23:16];
          end
          ADDR_LANE: begin
            lane_set      <= 1'b1;
            lane_set_trim <= wdata[6:0];
            lane_set_slip <= wdata[11:8];
          end
          default: ;
        endcase
    end

  assign override_vref      = override_bits[5:0];
  assign override_coarse    = override_bits[11:8];
  assign override_fine      = override_bits[14:12];
  assign override_swap      = override_bits[16];
  assign override_strobe_en = override_bits[17];
  assign override_des_rst_n = override_bits[18];
  assign override_cal       = override_bits[19];
  assign override_cal_stb   = override_bits[20];

  logic [6:0]  eye_width;
  logic [31:0] read_word;
  assign eye_width = right_edge - left_edge;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= read_word;

  always_comb begin
    read_word = '0;
    case (addr)
      ADDR_CTRL:
        read_word = {16'd0, lane_select, 3'd0, 1'b0, override_enable, tx_prbs, idle_pattern, slew, oe_enable, 1'b0};
      ADDR_STATUS:
        read_word = {17'd0, phase, 3'd0, vref_out_of_range, fail_code, 1'b0, train_fail, train_done, busy};
      ADDR_RESULT:
        read_word = {1'b0, eye_width, 1'b0, strobe_trim, 1'b0, dly_fine, dly_coarse, 2'd0, vref_code};
      ADDR_MARGIN:
        read_word = {2'd0, vref_high, 2'd0, vref_low, 1'b0, right_edge, 1'b0, left_edge};
      ADDR_OVERRIDE:
        read_word = {11'd0, override_bits};
      ADDR_WAITS:
        read_word = {8'd0, vref_settle, gate_words, read_latency};
      ADDR_FAIL_LANES:
        read_word = 32'(fail_lanes);
      ADDR_TRAIN_CLOCKS:
        read_word = {12'd0, train_clocks};
      ADDR_LANE:
        read_word = {lane_errors, 4'd0, lane_slip, 1'b0, lane_trim};
      ADDR_ERROR_LANES:
        read_word = 32'(error_lanes);
      default: ;
    endcase
  end

endmodule
