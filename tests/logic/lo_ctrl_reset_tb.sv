// ============================================================================
// lo_ctrl_reset_tb.sv  Unknown outputs of lo_ctrl after reset
// ============================================================================

`timescale 1ns / 1ps

module lo_ctrl_reset_tb;

  localparam realtime REF_HALF = 39.651;
  localparam realtime DIV_HALF = 39.7;

  logic        ref_clk     = 1'b0;
  logic        rst_n       = 1'b1;
  logic        cal_start   = 1'b0;
  logic        wake        = 1'b0;
  logic        sleep       = 1'b0;
  logic        manual      = 1'b0;
  logic        track       = 1'b0;
  logic [9:0]  code_manual = 10'd300;
  logic        div         = 1'b0;
  logic [9:0]  code;
  logic        cal_done;
  logic        cal_fail;
  logic        en;
  logic        inj_en;
  logic        ready;
  logic [14:0] dac_t;
  logic [5:0]  dac_b;

  logic        div_running = 1'b1;

  always #(REF_HALF) ref_clk = ~ref_clk;
  always #(DIV_HALF) if (div_running) div = ~div;

  lo_ctrl dut (.*);

  // ----------------------------------------------------------------------------
  // Output check
  // ----------------------------------------------------------------------------

  int reset_unknowns = 0;

  task automatic count_unknowns(input string when);
    logic [35:0] outputs;
    int          unknown;
    outputs = {code, cal_done, cal_fail, en, inj_en, ready, dac_t, dac_b};
    unknown = 0;
    for (int n = 0; n < 36; n++) if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1) unknown++;
    if (unknown != 0) $display("miss %s: %0d unknown output bits, %b", when, unknown, outputs);
    else              $display("pass %s: outputs %b", when, outputs);
    reset_unknowns = reset_unknowns + unknown;
  endtask

  // reset, then the two synchronizer stages and a margin
  task automatic reset_pulse;
    @(negedge ref_clk);
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  initial begin
    // every input driven, from power-up
    reset_pulse();
    count_unknowns("reset with every input driven");

    // div and code_manual unknown through the reset and after it
    div_running = 1'b0;
    div         = 1'bx;
    code_manual = 'x;
    reset_pulse();
    count_unknowns("reset with div and code_manual unknown");
    repeat (100) @(negedge ref_clk);
    count_unknowns("100 cycles later");

    // a search started with div unknown
    @(negedge ref_clk);
    cal_start = 1'b1;
    repeat (4) @(negedge ref_clk);
    cal_start = 1'b0;
    repeat (4200) @(negedge ref_clk);
    count_unknowns("first window with div unknown");

    // reset in the middle of a search, div running again
    div         = 1'b0;
    div_running = 1'b1;
    code_manual = 10'd300;
    @(negedge ref_clk);
    cal_start = 1'b1;
    repeat (4) @(negedge ref_clk);
    cal_start = 1'b0;
    repeat (2000) @(negedge ref_clk);
    reset_pulse();
    count_unknowns("reset during a search");

    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
