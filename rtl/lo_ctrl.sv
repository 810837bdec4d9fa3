// ============================================================================
// lo_ctrl.sv  Calibration and mode control of the LO
// ============================================================================

`timescale 1ns / 1ps

module lo_ctrl #(
  parameter int WINDOW      = 4035,
  parameter int BIAS_WAIT   = 16,
  parameter int WAKE_DELAY  = 8,
  parameter int LOCK_TIME   = 32,
  parameter int TRACK_TRIES = 4
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic        wake,
  input  logic        sleep,
  input  logic        manual,
  input  logic        track,
  input  logic [9:0]  code_manual,
  input  logic        div,
  output logic [9:0]  code,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        en,
  output logic        inj_en,
  output logic        ready,
  output logic [14:0] dac_t,
  output logic [5:0]  dac_b
);

  localparam int         COUNT_WIDTH = 13;
  localparam logic [9:0] RESET_CODE  = 10'd512;

  // ----------------------------------------------------------------------------
  // Reset synchronizer
  // ----------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       rst_ref_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_ref_n = reset_sync[1];

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  logic                   manual_sync;
  logic                   window_start;
  logic                   window_abort;
  logic                   window_done;
  logic                   window_fail;
  logic [COUNT_WIDTH-1:0] count;
  logic                   search_start;
  logic                   search_decide;
  logic                   search_last;
  logic                   out_of_reach;
  logic                   correct_start;
  logic                   correct_done;

  lo_ctrl_sequencer #(
    .WINDOW      (WINDOW),
    .BIAS_WAIT   (BIAS_WAIT),
    .WAKE_DELAY  (WAKE_DELAY),
    .LOCK_TIME   (LOCK_TIME),
    .TRACK_TRIES (TRACK_TRIES),
    .COUNT_WIDTH (COUNT_WIDTH)
  ) sequencer (
    .clk           (ref_clk),
    .rst_n         (rst_ref_n),
    .cal_start     (cal_start),
    .wake          (wake),
    .sleep         (sleep),
    .manual        (manual),
    .track         (track),
    .manual_sync   (manual_sync),
    .window_start  (window_start),
    .window_abort  (window_abort),
    .window_done   (window_done),
    .window_fail   (window_fail),
    .count         (count),
    .search_start  (search_start),
    .search_decide (search_decide),
    .search_last   (search_last),
    .out_of_reach  (out_of_reach),
    .correct_start (correct_start),
    .correct_done  (correct_done),
    .en            (en),
    .inj_en        (inj_en),
    .ready         (ready),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail)
  );

  // ----------------------------------------------------------------------------
  // Window timer and edge counter
  // ----------------------------------------------------------------------------

  logic                   gate;
  logic                   busy;
  logic [COUNT_WIDTH-1:0] count_div;

  lo_ctrl_window #(
    .WINDOW      (WINDOW),
    .COUNT_WIDTH (COUNT_WIDTH)
  ) window (
    .clk       (ref_clk),
    .rst_n     (rst_ref_n),
    .start     (window_start),
    .abort     (window_abort),
    .busy      (busy),
    .count_div (count_div),
    .gate      (gate),
    .done      (window_done),
    .fail      (window_fail),
    .count     (count)
  );

  lo_ctrl_counter #(
    .WIDTH (COUNT_WIDTH)
  ) counter (
    .div   (div),
    .rst_n (rst_n),
    .gate  (gate),
    .count (count_div),
    .busy  (busy)
  );

  // ----------------------------------------------------------------------------
  // SAR and code output
  // ----------------------------------------------------------------------------

  logic [9:0] search_code;
  logic [9:0] code_next;

  lo_ctrl_sar #(
    .WINDOW      (WINDOW),
    .COUNT_WIDTH (COUNT_WIDTH)
  ) sar (
    .clk           (ref_clk),
    .rst_n         (rst_ref_n),
    .search_start  (search_start),
    .decide        (search_decide),
    .correct_start (correct_start),
    .count         (count),
    .code          (search_code),
    .search_last   (search_last),
    .out_of_reach  (out_of_reach),
    .correct_done  (correct_done)
  );

  // code_manual is a static test setting and is taken without a synchronizer.
  assign code_next = manual_sync ? code_manual : search_code;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) code <= RESET_CODE;
    else            code <= code_next;
  end

  lo_ctrl_decoder #(
    .RESET_CODE (RESET_CODE)
  ) decoder (
    .clk   (ref_clk),
    .rst_n (rst_ref_n),
    .code  (code_next),
    .dac_t (dac_t),
    .dac_b (dac_b)
  );

endmodule
