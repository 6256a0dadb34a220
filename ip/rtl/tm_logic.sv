`timescale 1ns / 1ps

module tm_logic #(
  // W = 127 / (4 * sigma_df * 1 us) with sigma_df = 2.58 MHz, the spread of fr - ff over 20 fast_hot
  // mismatch samples with both inputs at VREF (make window, model/window_samples.txt): 12.3 cycles
  parameter int W = 12,
  parameter int CW = 14
) (
  input  logic clk,
  input  logic en,
  input  logic tm,
  input  logic vco_r,
  input  logic vco_f,
  output logic sdo,
  output logic sdv
);

  localparam logic [2:0] IDLE = 3'd0, SETTLE = 3'd1, WINDOW = 3'd2, STOP = 3'd3, SHIFT = 3'd4,
                         DONE = 3'd5;

  logic          arst_n;
  logic [1:0]    start_sync;
  logic [2:0]    state;
  logic [7:0]    timer;
  logic          win;
  logic [1:0]    ack_r_sync, ack_f_sync;
  logic          en_r, en_f;
  logic [CW-1:0] count_r, count_f;
  logic [7:0]    shift;
  logic [7:0]    code;
  logic signed [CW:0] diff;

  assign arst_n = en & tm;

  // tm into the clk domain
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) start_sync <= 2'b00;
    else         start_sync <= {start_sync[0], 1'b1};

  // window enable into each vco domain
  tm_logic_count #(.CW(CW)) count_rise (
    .clk(vco_r), .arst_n(arst_n), .win(win), .en_sync(en_r), .count(count_r)
  );

  tm_logic_count #(.CW(CW)) count_fall (
    .clk(vco_f), .arst_n(arst_n), .win(win), .en_sync(en_f), .count(count_f)
  );

  // enables back into the clk domain
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      ack_r_sync <= 2'b00;
      ack_f_sync <= 2'b00;
    end else begin
      ack_r_sync <= {ack_r_sync[0], en_r};
      ack_f_sync <= {ack_f_sync[0], en_f};
    end

  // saturated difference
  // The counts cross into the clk domain as buses. They are sampled only in STOP, after both
  // enables are seen low, so they no longer move.
  assign diff = $signed({1'b0, count_r}) - $signed({1'b0, count_f});
  assign code = (diff > 127) ? 8'h7f : (diff < -128) ? 8'h80 : diff[7:0];

  // sequence
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      state <= IDLE;
      timer <= 8'd0;
      win   <= 1'b0;
      shift <= 8'd0;
      sdv   <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start_sync[1]) begin
            state <= SETTLE;
            timer <= 8'd3;
          end
        SETTLE:
          if (timer == 8'd0) begin
            state <= WINDOW;
            timer <= 8'(W - 1);
            win   <= 1'b1;
          end else
            timer <= timer - 8'd1;
        WINDOW:
          if (timer == 8'd0) begin
            state <= STOP;
            win   <= 1'b0;
          end else
            timer <= timer - 8'd1;
        STOP:
          if (!ack_r_sync[1] && !ack_f_sync[1]) begin
            state <= SHIFT;
            timer <= 8'd7;
            shift <= code;
            sdv   <= 1'b1;
          end
        SHIFT:
          if (timer == 8'd0) begin
            state <= DONE;
            shift <= 8'd0;
            sdv   <= 1'b0;
          end else begin
            timer <= timer - 8'd1;
            shift <= {shift[6:0], 1'b0};
          end
        default:
          state <= DONE;
      endcase
    end

  assign sdo = shift[7];

endmodule

module tm_logic_count #(
  parameter int CW = 14
) (
  input  logic          clk,
  input  logic          arst_n,
  input  logic          win,
  output logic          en_sync,
  output logic [CW-1:0] count
);

  logic [1:0] win_sync;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) win_sync <= 2'b00;
    else         win_sync <= {win_sync[0], win};

  assign en_sync = win_sync[1];

  // hold at full scale rather than wrap
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)                       count <= '0;
    else if (en_sync && count != '1)   count <= count + 1'b1;

endmodule
