// ============================================================================
// model_tb.sv  Model figures, SAR calibration and supply-drift wake
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

  localparam real F_REF_MHZ  = 12.61;
  localparam real TARGET_MHZ = 32 * F_REF_MHZ;
  localparam real T_REF_NS   = 1e3 / F_REF_MHZ;
  localparam real SHIFT_V    = 0.020;

  // ----------------------------------------------------------------------------
  // Logic and model
  // ----------------------------------------------------------------------------

  logic        ref_clk   = 1'b0;
  logic        rst_n     = 1'b0;
  logic        cal_start = 1'b0;
  logic        wake      = 1'b0;
  logic        sleep     = 1'b0;
  logic        manual    = 1'b0;
  logic        track     = 1'b0;
  logic [9:0]  code_manual = 10'd0;
  logic        div;
  logic [9:0]  code;
  logic        cal_done, cal_fail, en, inj_en, ready;
  logic [14:0] dac_t;
  logic [5:0]  dac_b;
  real         vdda, temp, f_free_mhz, phase_deg;
  logic        locked;

  always #(T_REF_NS / 2.0) ref_clk = ~ref_clk;

  lo_ctrl controller (.*);

  ilro8_model model (
    .en, .inj_en, .ref_clk, .dac_t, .dac_b, .vdda, .temp,
    .div, .f_free_mhz, .phase_deg, .locked
  );

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  typedef enum {CAL_START, SLEEP, WAKE} pin_t;

  // four reference periods high, from a falling edge
  task automatic pulse(input pin_t pin);
    @(negedge ref_clk);
    case (pin)
      CAL_START: cal_start = 1'b1;
      SLEEP:     sleep     = 1'b1;
      WAKE:      wake      = 1'b1;
    endcase
    repeat (4) @(negedge ref_clk);
    {cal_start, sleep, wake} = 3'b000;
  endtask

  // waits for cal_done or ready, with a limit in reference periods
  task automatic await(input logic for_ready, input int periods, input string what);
    int n;
    for (n = 0; n < periods && !(for_ready ? ready : cal_done); n++) @(posedge ref_clk);
    if (!(for_ready ? ready : cal_done))
      $fatal(1, "model_tb: no %s within %0d reference periods", what, periods);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  string   linearity_path;
  integer  fd;
  real     f_prev, f_code, step, step_min, step_max;
  real     i_prev, i_code, lsb_ua, lsb_min, lsb_max;
  realtime t_start;
  logic    drift_locked;
  int      held_code;

  initial begin
    vdda = model.vdda_fit;
    temp = model.temp_fit;

    // frequency at the check codes, for the comparison with transistors
    $display("model_f_code0_mhz = %.6f",    model.code_mhz(0));
    $display("model_f_code512_mhz = %.6f",  model.code_mhz(512));
    $display("model_f_code1023_mhz = %.6f", model.code_mhz(1023));

    // full linearity, every code
    fd = 0;
    if ($value$plusargs("linearity=%s", linearity_path)) begin
      fd = $fopen(linearity_path, "w");
      if (fd == 0) $fatal(1, "model_tb: cannot write %s", linearity_path);
      $fdisplay(fd, "code,i_ua,f_mhz");
    end
    lsb_ua   = (model.code_ua(1023) - model.code_ua(0)) / 1023.0;
    step_min = 1e9;
    step_max = -1e9;
    lsb_min  = 1e9;
    lsb_max  = -1e9;
    for (int c = 0; c < 1024; c++) begin
      f_code = model.code_mhz(c);
      i_code = model.code_ua(c);
      if (fd != 0) $fdisplay(fd, "%0d,%.6f,%.6f", c, i_code, f_code);
      if (c > 0) begin
        step = f_code - f_prev;
        if (step < step_min) step_min = step;
        if (step > step_max) step_max = step;
        step = (i_code - i_prev) / lsb_ua;
        if (step < lsb_min) lsb_min = step;
        if (step > lsb_max) lsb_max = step;
      end
      f_prev = f_code;
      i_prev = i_code;
    end
    if (fd != 0) $fclose(fd);
    $display("model_step_min_lsb = %.6f", lsb_min);
    $display("model_step_max_lsb = %.6f", lsb_max);
    $display("model_step_min_mhz = %.6f", step_min);
    $display("model_step_max_mhz = %.6f", step_max);
    if ($test$plusargs("linearity_only")) $finish;

    // SAR search from reset
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    t_start = $realtime;
    pulse(CAL_START);
    await(1'b0, 50000, "cal_done");
    if (cal_fail) $fatal(1, "model_tb: cal_fail at code %0d", code);
    $display("cal_ms = %.6f", ($realtime - t_start) * 1e-6);
    $display("cal_code = %0d", code);
    $display("cal_f_mhz = %.6f", f_free_mhz);
    $display("cal_err_mhz = %.6f", f_free_mhz > TARGET_MHZ ? f_free_mhz - TARGET_MHZ : TARGET_MHZ - f_free_mhz);

    // lock after the search
    await(1'b1, 200, "ready after calibration");
    $display("cal_locked = %0d", locked);
    held_code = code;

    // Supply 20 mV up between calibration and wake: first a plain wake,
    // then a wake with tracking.
    pulse(SLEEP);
    repeat (16) @(posedge ref_clk);
    vdda = model.vdda_fit + SHIFT_V;
    pulse(WAKE);
    await(1'b1, 200, "ready after a plain wake");
    repeat (8) @(posedge ref_clk);
    $display("drift_f_mhz = %.6f", f_free_mhz);
    $display("drift_plain_locked = %0d", locked);

    pulse(SLEEP);
    repeat (16) @(posedge ref_clk);
    track = 1'b1;
    pulse(WAKE);
    await(1'b1, 60000, "ready after a tracking wake");
    repeat (8) @(posedge ref_clk);
    track = 1'b0;
    $display("drift_track_code_moved = %0d", int'(code) - held_code);
    $display("drift_track_f_mhz = %.6f", f_free_mhz);
    $display("drift_track_locked = %0d", locked);
    $finish;
  end

endmodule
