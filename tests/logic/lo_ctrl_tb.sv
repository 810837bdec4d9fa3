// ============================================================================
// lo_ctrl_tb.sv  Self-checking bench of lo_ctrl around the LO model
// ============================================================================

`timescale 1ns / 1ps

module lo_ctrl_tb;

  localparam realtime REF_HALF   = 39.651;
  localparam int      WINDOW     = 4035;
  localparam int      TOLERANCE  = 2;
  localparam int      WAKE_DELAY = 8;
  localparam int      LOCK_TIME  = 32;
  localparam real     TARGET_MHZ = 403.52;
  localparam real     ERROR_MHZ  = 0.3;
  localparam real     SEARCH_MS  = 3.5;
  localparam int      LOG_SIZE   = 64;

  // ----------------------------------------------------------------------------
  // Design and model
  // ----------------------------------------------------------------------------

  logic        ref_clk     = 1'b0;
  logic        rst_n       = 1'b0;
  logic        cal_start   = 1'b0;
  logic        wake        = 1'b0;
  logic        sleep       = 1'b0;
  logic        manual      = 1'b0;
  logic        track       = 1'b0;
  logic [9:0]  code_manual = '0;
  logic        div;
  logic [9:0]  code;
  logic        cal_done;
  logic        cal_fail;
  logic        en;
  logic        inj_en;
  logic        ready;
  logic [14:0] dac_t;
  logic [5:0]  dac_b;

  real         vdda = 1.8;
  real         temp = 27.0;
  real         f_free_mhz;
  real         phase_deg;
  logic        locked;
  logic        model_div;

  always #(REF_HALF) ref_clk = ~ref_clk;

  lo_ctrl dut (.*);

  ilro8_model model (
    .en         (en),
    .inj_en     (inj_en),
    .ref_clk    (ref_clk),
    .dac_t      (dac_t),
    .dac_b      (dac_b),
    .vdda       (vdda),
    .temp       (temp),
    .div        (model_div),
    .f_free_mhz (f_free_mhz),
    .phase_deg  (phase_deg),
    .locked     (locked)
  );

  // ----------------------------------------------------------------------------
  // Exact div generator
  // ----------------------------------------------------------------------------

  // A window gets exactly plan[n] rising edges, spread evenly and half a
  // period clear of both gate edges, so the count cannot depend on a race.
  // Between windows div toggles on the falling edge of ref, where the gate
  // never moves. A plan entry of 0 stops div for the rest of the case.
  logic    use_generator = 1'b0;
  logic    generator_div = 1'b0;
  logic    in_window     = 1'b0;
  int      plan [16];
  int      plan_next     = 0;
  realtime gate_rise;
  realtime period;

  assign div = use_generator ? generator_div : model_div;

  always @(negedge ref_clk)
    if (use_generator && !in_window) generator_div <= ~generator_div;

  always @(posedge dut.gate) begin
    if (use_generator) begin
      in_window     = 1'b1;
      gate_rise     = $realtime;
      generator_div = 1'b0;
      if (plan[plan_next] == 0) begin
        @(negedge dut.gate);
      end else begin
        period = WINDOW * 2.0 * REF_HALF / plan[plan_next];
        for (int n = 0; n < plan[plan_next]; n++) begin
          #(gate_rise + (n + 0.5) * period - $realtime) generator_div = 1'b1;
          #(gate_rise + (n + 1.0) * period - $realtime) generator_div = 1'b0;
        end
        in_window = 1'b0;
      end
      plan_next = plan_next + 1;
    end
  end

  // ----------------------------------------------------------------------------
  // Cycle count and window log
  // ----------------------------------------------------------------------------

  // The log reads the values before each edge, as the sequencer does.
  int   cycle = 0;
  int   windows;
  int   searches;
  int   corrections;
  int   window_count  [LOG_SIZE];
  int   window_code   [LOG_SIZE];
  int   window_cycle  [LOG_SIZE];
  logic window_failed [LOG_SIZE];
  logic window_search [LOG_SIZE];
  logic window_inj    [LOG_SIZE];

  always @(posedge ref_clk) begin
    cycle = cycle + 1;
    if (dut.window_done && windows < LOG_SIZE) begin
      window_count[windows]  = dut.count;
      window_code[windows]   = dut.code;
      window_cycle[windows]  = cycle;
      window_failed[windows] = dut.window_fail;
      window_search[windows] = dut.sequencer.searching;
      window_inj[windows]    = inj_en;
      windows                = windows + 1;
    end
    if (dut.search_start)  searches    = searches + 1;
    if (dut.correct_start) corrections = corrections + 1;
  end

  int en_rise;
  int en_fall;
  int inj_rise;
  int ready_rise;

  always @(posedge en)     en_rise    = cycle;
  always @(negedge en)     en_fall    = cycle;
  always @(posedge inj_en) inj_rise   = cycle;
  always @(posedge ready)  ready_rise = cycle;

  // manual code watch, every edge
  logic       watch_manual = 1'b0;
  int         manual_misses;
  logic [9:0] manual_code;

  always @(posedge ref_clk)
    if (watch_manual && (code !== manual_code || dac_t !== thermometer(manual_code[9:6]) ||
                         dac_b !== manual_code[5:0]))
      manual_misses = manual_misses + 1;

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int    failures = 0;
  int    case_start_failures;
  string case_name;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures = failures + 1;
      $display("miss %s: %s", case_name, what);
    end
  endtask

  function automatic logic [14:0] thermometer(input logic [3:0] msb);
    thermometer = 15'((32'd1 << msb) - 1);
  endfunction

  function automatic logic near_target(input real f_mhz);
    near_target = f_mhz >= TARGET_MHZ - ERROR_MHZ && f_mhz <= TARGET_MHZ + ERROR_MHZ;
  endfunction

  // ----------------------------------------------------------------------------
  // Model fits
  // ----------------------------------------------------------------------------

  // The model reads its fit once at time 0, so the bench keeps the typical
  // part's values and sets each case's fit in the model itself.
  string case_dir;
  real   typical_i0;
  real   typical_wt [15];
  real   typical_wb [6];
  real   typical_g0;
  real   typical_g1;
  real   typical_g2;
  real   typical_sv;
  real   typical_st;
  real   typical_vdda;
  real   typical_temp;
  real   typical_lock;

  task automatic keep_typical;
    typical_i0   = model.i0_ua;
    typical_g0   = model.g0_mhz;
    typical_g1   = model.g1_mhz_per_ua;
    typical_g2   = model.g2_mhz_per_ua2;
    typical_sv   = model.sv_mhz_per_mv;
    typical_st   = model.st_mhz_per_c;
    typical_vdda = model.vdda_fit;
    typical_temp = model.temp_fit;
    typical_lock = model.lock_mhz;
    for (int j = 0; j < 15; j++) typical_wt[j] = model.wt_ua[j];
    for (int k = 0; k < 6; k++)  typical_wb[k] = model.wb_ua[k];
  endtask

  task automatic load_fit(input string fit);
    string  path;
    string  name;
    integer fd;
    integer fields;
    integer index;
    real    value;

    model.i0_ua          = typical_i0;
    model.g0_mhz         = typical_g0;
    model.g1_mhz_per_ua  = typical_g1;
    model.g2_mhz_per_ua2 = typical_g2;
    model.sv_mhz_per_mv  = typical_sv;
    model.st_mhz_per_c   = typical_st;
    model.vdda_fit       = typical_vdda;
    model.temp_fit       = typical_temp;
    model.lock_mhz       = typical_lock;
    for (int j = 0; j < 15; j++) model.wt_ua[j] = typical_wt[j];
    for (int k = 0; k < 6; k++)  model.wb_ua[k] = typical_wb[k];

    if (fit != "") begin
      path = {case_dir, "/", fit};
      fd   = $fopen(path, "r");
      if (fd == 0) $fatal(1, "lo_ctrl_tb: cannot open %s", path);
      while (!$feof(fd)) begin
        fields = $fscanf(fd, "%s %f\n", name, value);
        if (fields != 2) begin
          if (!$feof(fd)) $fatal(1, "lo_ctrl_tb: unreadable line in %s", path);
        end
        else if (name == "i0_ua")          model.i0_ua          = value;
        else if (name == "g0_mhz")         model.g0_mhz         = value;
        else if (name == "g1_mhz_per_ua")  model.g1_mhz_per_ua  = value;
        else if (name == "g2_mhz_per_ua2") model.g2_mhz_per_ua2 = value;
        else if (name == "sv_mhz_per_mv")  model.sv_mhz_per_mv  = value;
        else if (name == "st_mhz_per_c")   model.st_mhz_per_c   = value;
        else if (name == "vdda_fit")       model.vdda_fit       = value;
        else if (name == "temp_fit")       model.temp_fit       = value;
        else if (name == "lock_mhz")       model.lock_mhz       = value;
        else if ($sscanf(name, "wt%d_ua", index) == 1 && index >= 0 && index < 15)
          model.wt_ua[index] = value;
        else if ($sscanf(name, "wb%d_ua", index) == 1 && index >= 0 && index < 6)
          model.wb_ua[index] = value;
        else $fatal(1, "lo_ctrl_tb: parameter %s in %s is not set by the bench", name, path);
      end
      $fclose(fd);
    end

    vdda = model.vdda_fit;
    temp = model.temp_fit;
  endtask

  // ----------------------------------------------------------------------------
  // Sequences
  // ----------------------------------------------------------------------------

  task automatic clear_log;
    windows     = 0;
    searches    = 0;
    corrections = 0;
    en_rise     = -1;
    en_fall     = -1;
    inj_rise    = -1;
    ready_rise  = -1;
  endtask

  // Inputs move on the falling edge of ref, half a period from its sampling.
  task automatic start_case(input string name, input string fit);
    case_name           = name;
    case_start_failures = failures;
    use_generator       = 1'b0;
    in_window           = 1'b0;
    plan_next           = 0;
    watch_manual        = 1'b0;
    load_fit(fit);

    @(negedge ref_clk);
    rst_n       = 1'b0;
    cal_start   = 1'b0;
    wake        = 1'b0;
    sleep       = 1'b0;
    manual      = 1'b0;
    track       = 1'b0;
    code_manual = '0;
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    clear_log();
  endtask

  task automatic end_case(input string result);
    $display("case %s: %s, %0d misses", case_name, result, failures - case_start_failures);
  endtask

  // from cal_start to cal_done or cal_fail
  task automatic calibrate(output real search_ms);
    realtime start;
    @(negedge ref_clk);
    cal_start = 1'b1;
    start     = $realtime;
    repeat (4) @(negedge ref_clk);
    cal_start = 1'b0;
    while (!(cal_done || cal_fail) && $realtime - start < 5.0e6) @(negedge ref_clk);
    search_ms = ($realtime - start) * 1e-6;
    check(cal_done || cal_fail, "neither cal_done nor cal_fail within 5 ms");
    repeat (2) @(negedge ref_clk);
  endtask

  task automatic wait_ready(input int limit);
    for (int n = 0; n < limit && !ready; n++) @(negedge ref_clk);
    @(negedge ref_clk);
  endtask

  // injection, ready and the model's lock after a search or a wake
  task automatic check_lock;
    wait_ready(200);
    check(inj_en, "inj_en low");
    check(ready, "ready low 200 cycles after the end");
    check(ready_rise - inj_rise == LOCK_TIME,
          $sformatf("ready %0d reference periods after inj_en, not %0d", ready_rise - inj_rise, LOCK_TIME));
    check(locked, $sformatf("model not locked when ready rose (phase %0.2f deg)", phase_deg));
  endtask

  // ----------------------------------------------------------------------------
  // Cases with the exact generator
  // ----------------------------------------------------------------------------

  // Each window must count its planned edges, and each decision must keep
  // the bit up to a count of WINDOW and clear it above.
  task automatic run_plan(input string name, input logic expect_fail);
    real search_ms;
    int  trial;
    int  expect_code;
    int  planned;

    start_case(name, "");
    use_generator = 1'b1;
    calibrate(search_ms);

    planned = 10;
    for (int n = 9; n >= 0; n--) if (plan[n] == 0) planned = n + 1;
    check(windows == planned, $sformatf("%0d windows, %0d planned", windows, planned));

    trial       = 512;
    expect_code = 512;
    for (int n = 0; n < planned && n < windows; n++) begin
      check(window_code[n] == expect_code,
            $sformatf("window %0d at code %0d, expected %0d", n + 1, window_code[n], expect_code));
      if (plan[n] == 0) begin
        check(window_failed[n], $sformatf("window %0d had no div edge and did not fail", n + 1));
      end else begin
        check(!window_failed[n], $sformatf("window %0d failed", n + 1));
        check(window_count[n] == plan[n],
              $sformatf("window %0d counted %0d edges of %0d", n + 1, window_count[n], plan[n]));
        if (plan[n] > WINDOW) expect_code = expect_code & ~trial;
        trial       = trial >> 1;
        expect_code = expect_code | trial;
      end
    end

    repeat (4) @(negedge ref_clk);
    check(code == expect_code, $sformatf("code %0d at the end, expected %0d", code, expect_code));
    check(dac_t == thermometer(code[9:6]) && dac_b == code[5:0], "DAC outputs differ from code");
    check(cal_fail == expect_fail, $sformatf("cal_fail %b, expected %b", cal_fail, expect_fail));
    check(cal_done == !expect_fail, $sformatf("cal_done %b, expected %b", cal_done, !expect_fail));
    check(inj_en == !expect_fail, $sformatf("inj_en %b after the search", inj_en));
    check(search_ms <= SEARCH_MS, $sformatf("search took %0.3f ms", search_ms));
    end_case($sformatf("code %0d, cal_done %b, cal_fail %b, %0.3f ms", code, cal_done, cal_fail, search_ms));
  endtask

  // ----------------------------------------------------------------------------
  // Cases with the model
  // ----------------------------------------------------------------------------

  // expect_code below 0 takes any code
  task automatic run_model(input string name, input string fit, input logic expect_fail,
                           input int expect_code);
    real search_ms;
    real f_low;
    real f_high;

    start_case(name, fit);
    f_low  = model.code_mhz(0);
    f_high = model.code_mhz(1023);
    calibrate(search_ms);

    check(search_ms <= SEARCH_MS, $sformatf("search took %0.3f ms", search_ms));
    check(windows == 10, $sformatf("%0d windows", windows));
    if (expect_code >= 0)
      check(code == expect_code, $sformatf("code %0d, expected %0d", code, expect_code));
    check(cal_fail == expect_fail, $sformatf("cal_fail %b, expected %b", cal_fail, expect_fail));
    check(cal_done == !expect_fail, $sformatf("cal_done %b, expected %b", cal_done, !expect_fail));
    if (expect_fail) begin
      repeat (40) @(negedge ref_clk);
      check(!inj_en && !ready, "inj_en or ready raised on a failed search");
      check(en, "en low after a failed search");
    end else begin
      check(near_target(f_free_mhz), $sformatf("free-running %0.3f MHz after the search", f_free_mhz));
      check_lock();
    end
    end_case($sformatf("f(0) %0.2f MHz, f(1023) %0.2f MHz, code %0d, %0.3f MHz, cal_fail %b, %0.3f ms",
                       f_low, f_high, code, f_free_mhz, cal_fail, search_ms));
  endtask

  // Calibrate, sleep, move vdda and wake with track high. A tracking window
  // that misses by more than TOLERANCE is corrected; the fourth miss
  // starts a full search.
  task automatic run_tracking(input string name, input string fit, input real shift_mv,
                              input logic expect_search);
    real search_ms;
    real f_before;
    int  track_windows;
    int  last;

    start_case(name, fit);
    calibrate(search_ms);
    check(cal_done && !cal_fail, "first calibration failed");
    wait_ready(200);

    @(negedge ref_clk);
    sleep = 1'b1;
    repeat (8) @(negedge ref_clk);
    check(!en, "en high in sleep");
    vdda  = vdda + shift_mv * 1e-3;
    sleep = 1'b0;
    track = 1'b1;
    repeat (4) @(negedge ref_clk);
    f_before = model.ring_mhz(model.dac_ua(dac_t, dac_b), vdda, temp);
    clear_log();
    @(negedge ref_clk);
    wake = 1'b1;
    repeat (4) @(negedge ref_clk);
    wake = 1'b0;
    for (int n = 0; n < 80000 && !ready; n++) @(negedge ref_clk);
    @(negedge ref_clk);
    track = 1'b0;

    track_windows = 0;
    while (track_windows < windows && !window_search[track_windows]) track_windows++;
    last = windows - 1;
    check(windows > 0, "no window after the wake");
    for (int n = 0; n < windows; n++)
      check(!window_failed[n], $sformatf("window %0d after the wake failed", n + 1));

    for (int n = 0; n < track_windows - 1; n++)
      check(window_count[n] < WINDOW - TOLERANCE || window_count[n] > WINDOW + TOLERANCE,
            $sformatf("window %0d counted %0d and tracking went on", n + 1, window_count[n]));
    for (int n = 0; n < windows; n++)
      check(!window_inj[n], $sformatf("inj_en high during window %0d", n + 1));

    if (expect_search) begin
      check(track_windows == 4, $sformatf("%0d tracking windows before the search, not 4", track_windows));
      check(corrections == 3, $sformatf("%0d corrections, not 3", corrections));
      check(searches == 1, $sformatf("%0d searches, not 1", searches));
      check(windows == 14, $sformatf("%0d windows, not 4 and 10", windows));
      check(track_windows < 4 || (window_count[3] < WINDOW - TOLERANCE || window_count[3] > WINDOW + TOLERANCE),
            "fourth tracking window within tolerance and the search still ran");
      check(cal_done && !cal_fail, $sformatf("cal_done %b, cal_fail %b after the search", cal_done, cal_fail));
    end else begin
      check(searches == 0, $sformatf("%0d searches, none expected", searches));
      check(corrections >= 2, $sformatf("%0d corrections, the shift needs at least 2", corrections));
      check(corrections == windows - 1, $sformatf("%0d corrections for %0d windows", corrections, windows));
      check(window_count[last] >= WINDOW - TOLERANCE && window_count[last] <= WINDOW + TOLERANCE,
            $sformatf("last tracking window counted %0d", window_count[last]));
    end

    check(inj_rise >= window_cycle[last], "inj_en rose before the last window ended");
    check(inj_rise - en_rise >= WAKE_DELAY, "inj_en less than 8 cycles after en");
    check(near_target(f_free_mhz), $sformatf("free-running %0.3f MHz after tracking", f_free_mhz));
    check_lock();
    end_case($sformatf("%0.3f MHz at the wake, %0d tracking windows, counts %0d to %0d, %0d searches, %0.3f MHz",
                       f_before, track_windows, window_count[0], window_count[last], searches, f_free_mhz));
  endtask

  task automatic run_sleep_wake(input string name);
    real        search_ms;
    logic [9:0] held;
    int         sleep_cycle;
    int         wake_cycle;

    start_case(name, "");
    calibrate(search_ms);
    wait_ready(200);
    held = code;

    @(negedge ref_clk);
    sleep       = 1'b1;
    sleep_cycle = cycle;
    repeat (4) @(negedge ref_clk);
    check(!en && !inj_en && !ready, "en, inj_en or ready high 4 cycles into sleep");
    check(en_fall - sleep_cycle <= 4, $sformatf("en fell %0d cycles after sleep", en_fall - sleep_cycle));
    repeat (200) @(negedge ref_clk);
    check(!en, "en high in sleep");
    check(code == held, $sformatf("code %0d in sleep, held %0d", code, held));
    check(f_free_mhz == 0.0, "model ring running in sleep");
    sleep = 1'b0;
    repeat (4) @(negedge ref_clk);

    clear_log();
    @(negedge ref_clk);
    wake       = 1'b1;
    wake_cycle = cycle;
    repeat (4) @(negedge ref_clk);
    wake = 1'b0;
    wait_ready(200);

    check(en_rise > 0 && en_rise - wake_cycle <= 4, $sformatf("en rose %0d cycles after wake", en_rise - wake_cycle));
    check(inj_rise - en_rise == WAKE_DELAY,
          $sformatf("inj_en %0d cycles after en, not %0d", inj_rise - en_rise, WAKE_DELAY));
    check(windows == 0, $sformatf("%0d windows in a wake without track", windows));
    check(code == held, $sformatf("code %0d after the wake, held %0d", code, held));
    check_lock();
    end_case($sformatf("code %0d held, inj_en %0d and ready %0d cycles after en", held,
                       inj_rise - en_rise, ready_rise - en_rise));
  endtask

  task automatic run_manual(input string name);
    real search_ms;
    int  sweep_misses;
    int  first_bad;

    start_case(name, "");
    @(negedge ref_clk);
    manual      = 1'b1;
    code_manual = 10'd717;
    manual_code = 10'd717;
    repeat (5) @(negedge ref_clk);
    check(code == 717 && dac_t == 15'h07ff && dac_b == 6'd13,
          $sformatf("code %0d, dac_t %h, dac_b %0d for code_manual 717", code, dac_t, dac_b));

    manual_misses = 0;
    watch_manual  = 1'b1;
    calibrate(search_ms);
    watch_manual  = 1'b0;
    check(windows == 10, $sformatf("%0d windows in the search under manual", windows));
    check(manual_misses == 0, $sformatf("code or DAC outputs left code_manual in %0d cycles of the search",
                                        manual_misses));

    sweep_misses = 0;
    first_bad    = -1;
    for (int c = 0; c < 1024; c++) begin
      @(negedge ref_clk);
      code_manual = 10'(c);
      repeat (2) @(negedge ref_clk);
      if (code !== 10'(c) || dac_t !== thermometer(4'(c >> 6)) || dac_b !== 6'(c)) begin
        sweep_misses = sweep_misses + 1;
        if (first_bad < 0) first_bad = c;
      end
    end
    check(sweep_misses == 0, $sformatf("%0d codes of 1024 wrong at code or the DAC, first %0d",
                                       sweep_misses, first_bad));

    @(negedge ref_clk);
    manual = 1'b0;
    repeat (5) @(negedge ref_clk);
    check(code == dut.search_code, "code did not return to the search result after manual");
    end_case($sformatf("search result %0d kept off the DAC", dut.search_code));
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("cases=%s", case_dir)) case_dir = "tests/cases/logic";
    @(negedge ref_clk);
    keep_typical();

    // counts at a decision
    for (int n = 0; n < 16; n++) plan[n] = (n % 2 == 0) ? 4035 : 4036;
    run_plan("count_4035_then_4036", 1'b0);
    for (int n = 0; n < 16; n++) plan[n] = (n % 2 == 0) ? 4036 : 4035;
    run_plan("count_4036_then_4035", 1'b0);
    for (int n = 0; n < 16; n++) plan[n] = (n == 0) ? 4800 : 4035;
    run_plan("count_above_4095", 1'b0);
    for (int n = 0; n < 16; n++) plan[n] = (n % 2 == 0) ? 4035 : 4036;
    plan[2] = 0;
    run_plan("missing_div", 1'b1);

    // end of the search at a rail
    for (int n = 0; n < 16; n++) plan[n] = WINDOW - 4;
    run_plan("rail_1023_count_4031", 1'b1);
    for (int n = 0; n < 16; n++) plan[n] = WINDOW - 3;
    run_plan("rail_1023_count_4032", 1'b0);
    for (int n = 0; n < 16; n++) plan[n] = WINDOW + 7;
    run_plan("rail_0_count_4042", 1'b1);
    for (int n = 0; n < 16; n++) plan[n] = WINDOW + 6;
    run_plan("rail_0_count_4041", 1'b0);
    run_model("target_above_range", "above_range.fit", 1'b1, 1023);
    run_model("target_below_range", "below_range.fit", 1'b1, 0);
    run_model("target_just_below_f1023", "high_edge.fit", 1'b0, 1023);
    run_model("target_just_above_f0", "low_edge.fit", 1'b0, 0);

    // calibration against the model
    run_model("calibrate_typical", "", 1'b0, -1);
    run_model("calibrate_slow", "slow.fit", 1'b0, -1);
    run_model("calibrate_fast", "fast.fit", 1'b0, -1);

    // modes
    run_tracking("track_corrects", "", 20.0, 1'b0);
    run_tracking("track_falls_back_to_search", "slow_tracking.fit", 20.0, 1'b1);
    run_sleep_wake("sleep_wake");
    run_manual("manual");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
