// ============================================================================
// lo_ctrl_window.sv  Count window timer and result handshake
// ============================================================================

`timescale 1ns / 1ps

module lo_ctrl_window #(
  parameter int WINDOW      = 4035,
  parameter int COUNT_WIDTH = 13
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   abort,
  input  logic                   busy,
  input  logic [COUNT_WIDTH-1:0] count_div,
  output logic                   gate,
  output logic                   done,
  output logic                   fail,
  output logic [COUNT_WIDTH-1:0] count
);

  // div at its slowest answers in a few ref cycles, so 32 cycles without
  // an answer means the prescaler has stopped.
  localparam int DRAIN_LIMIT = 32;
  localparam int TIMER_WIDTH = $clog2(WINDOW > DRAIN_LIMIT ? WINDOW : DRAIN_LIMIT);

  typedef enum logic [1:0] {IDLE, ARM, RUN, DRAIN} state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   seen;

  // ----------------------------------------------------------------------------
  // Handshake synchronizer
  // ----------------------------------------------------------------------------

  logic busy_meta;
  logic busy_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy_meta <= 1'b0;
      busy_sync <= 1'b0;
    end else begin
      busy_meta <= busy;
      busy_sync <= busy_meta;
    end
  end

  // ----------------------------------------------------------------------------
  // Window sequence
  // ----------------------------------------------------------------------------

  // count_div needs no synchronizer of its own. It is sampled only after
  // busy has fallen through busy_sync, and stays frozen until gate rises.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      seen  <= 1'b0;
      gate  <= 1'b0;
      done  <= 1'b0;
      fail  <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      if (abort) begin
        state <= IDLE;
        gate  <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              state <= ARM;
              timer <= '0;
            end
          end

          // wait for the counter to drop busy from any earlier window
          ARM: begin
            if (!busy_sync) begin
              state <= RUN;
              gate  <= 1'b1;
              timer <= '0;
              seen  <= 1'b0;
            end else if (timer == TIMER_WIDTH'(DRAIN_LIMIT - 1)) begin
              state <= IDLE;
              done  <= 1'b1;
              fail  <= 1'b1;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          RUN: begin
            seen <= seen | busy_sync;
            if (timer == TIMER_WIDTH'(WINDOW - 1)) begin
              state <= DRAIN;
              gate  <= 1'b0;
              timer <= '0;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          DRAIN: begin
            seen <= seen | busy_sync;
            if (!busy_sync) begin
              state <= IDLE;
              done  <= 1'b1;
              fail  <= !seen;
              count <= count_div;
            end else if (timer == TIMER_WIDTH'(DRAIN_LIMIT - 1)) begin
              state <= IDLE;
              done  <= 1'b1;
              fail  <= 1'b1;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
