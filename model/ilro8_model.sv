// ============================================================================
// ilro8_model.sv  Real-number model of the injection-locked LO
// ============================================================================

`timescale 1ns / 1ps

module ilro8_model #(
  parameter real F_REF_MHZ = 12.61,
  parameter int  HARMONIC  = 32
) (
  input  logic        en,
  input  logic        inj_en,
  input  logic        ref_clk,
  input  logic [14:0] dac_t,
  input  logic [5:0]  dac_b,
  input  real         vdda,
  input  real         temp,
  output logic        div,
  output real         f_free_mhz,
  output real         phase_deg,
  output logic        locked
);

  // ----------------------------------------------------------------------------
  // Parameters, fitted per corner
  // ----------------------------------------------------------------------------

  // Defaults are a typical part, so the logic bench runs without a fit.
  real i0_ua          = 21.05;     // fixed part of the DAC
  real wt_ua [15];                 // thermometer units, 64 LSB each
  real wb_ua [6];                  // binary bits
  real g0_mhz         = 49.3;      // ring: f = g0 + g1 I + g2 I^2
  real g1_mhz_per_ua  = 13.64;
  real g2_mhz_per_ua2 = 0.0;
  real sv_mhz_per_mv  = 0.2;       // supply sensitivity at a fixed code
  real st_mhz_per_c   = 0.0;       // temperature sensitivity at a fixed code
  real vdda_fit       = 1.80;
  real temp_fit       = 27.0;
  real lock_mhz       = 1.88;      // narrower edge of the lock range
  real offset_deg [8];             // step of phase k to k+1 less 45 deg

  initial begin
    for (int j = 0; j < 15; j++) wt_ua[j] = 0.6572;
    for (int k = 0; k < 6; k++)  wb_ua[k] = 0.01027 * (2.0 ** k);
    for (int k = 0; k < 8; k++)  offset_deg[k] = 0.0;
    read_fit();
  end

  // "name value" lines, from +fit=FILE; an unknown name stops the run
  task automatic read_fit;
    string  path, name;
    integer fd, fields, index;
    real    value;
    if (!$value$plusargs("fit=%s", path)) return;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ilro8_model: cannot open %s", path);
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%s %f\n", name, value);
      if (fields != 2) begin
        if (!$feof(fd)) $fatal(1, "ilro8_model: unreadable line in %s", path);
      end
      else if (name == "i0_ua")          i0_ua          = value;
      else if (name == "g0_mhz")         g0_mhz         = value;
      else if (name == "g1_mhz_per_ua")  g1_mhz_per_ua  = value;
      else if (name == "g2_mhz_per_ua2") g2_mhz_per_ua2 = value;
      else if (name == "sv_mhz_per_mv")  sv_mhz_per_mv  = value;
      else if (name == "st_mhz_per_c")   st_mhz_per_c   = value;
      else if (name == "vdda_fit")       vdda_fit       = value;
      else if (name == "temp_fit")       temp_fit       = value;
      else if (name == "lock_mhz")       lock_mhz       = value;
      else if ($sscanf(name, "wt%d_ua", index) == 1 && index >= 0 && index < 15)
        wt_ua[index] = value;
      else if ($sscanf(name, "wb%d_ua", index) == 1 && index >= 0 && index < 6)
        wb_ua[index] = value;
      else if ($sscanf(name, "offset%d_deg", index) == 1 && index >= 0 && index < 8)
        offset_deg[index] = value;
      else $fatal(1, "ilro8_model: unknown parameter %s in %s", name, path);
    end
    $fclose(fd);
  endtask

  // ----------------------------------------------------------------------------
  // Free-running frequency
  // ----------------------------------------------------------------------------

  function automatic real dac_ua(input logic [14:0] t, input logic [5:0] b);
    dac_ua = i0_ua;
    for (int j = 0; j < 15; j++) if (t[j]) dac_ua += wt_ua[j];
    for (int k = 0; k < 6; k++)  if (b[k]) dac_ua += wb_ua[k];
  endfunction

  function automatic real ring_mhz(input real i_ua, input real v, input real t_c);
    ring_mhz = g0_mhz + g1_mhz_per_ua * i_ua + g2_mhz_per_ua2 * i_ua * i_ua
             + sv_mhz_per_mv * 1e3 * (v - vdda_fit) + st_mhz_per_c * (t_c - temp_fit);
  endfunction

  // step from phase k to k+1, untrimmed
  function automatic real phase_step_deg(input int k);
    phase_step_deg = 45.0 + offset_deg[k];
  endfunction

  // DAC current and frequency of a code at the fitted supply and temperature
  function automatic real code_ua(input int code);
    logic [14:0] t;
    for (int j = 0; j < 15; j++) t[j] = (code / 64) > j;
    code_ua = dac_ua(t, 6'(code % 64));
  endfunction

  function automatic real code_mhz(input int code);
    code_mhz = ring_mhz(code_ua(code), vdda_fit, temp_fit);
  endfunction

  // ----------------------------------------------------------------------------
  // Ring phase and injection
  // ----------------------------------------------------------------------------

  // theta counts ring cycles. Each reference edge injects into the nearest
  // ring edge and pulls theta by at most lock_mhz / f_ref cycles, the
  // correction that just holds a ring lock_mhz off (discrete Adler
  // equation). div toggles at every 16 ring cycles.
  real theta;
  real t_edge;
  real t_ref;
  real phi;
  real step;
  real phase_last;
  real drift [4];
  int  periods;

  initial begin
    div        = 1'b0;
    locked     = 1'b0;
    theta      = 0.0;
    phase_last = 0.0;
    t_edge     = -1.0;
    t_ref      = 1e3 / F_REF_MHZ;
    phase_deg  = 0.0;
    f_free_mhz = 0.0;
    periods    = 0;
    for (int n = 0; n < 4; n++) drift[n] = 360.0;
  end

  always @(posedge ref_clk) begin
    // after the logic's registers have moved
    #0.001;
    if (t_edge >= 0.0) t_ref = $realtime - t_edge;
    t_edge = $realtime;

    // free run since the last edge
    if (en && f_free_mhz > 0.0) theta = theta + f_free_mhz * 1e-3 * t_ref;
    f_free_mhz = en ? ring_mhz(dac_ua(dac_t, dac_b), vdda, temp) : 0.0;

    // injection
    phi = theta - $floor(theta + 0.5);
    if (en && inj_en)
      theta = theta - lock_mhz * 1e-3 * t_ref * $sin(2.0 * 3.14159265358979 * phi);

    // phase of the ring at the edge, and its move since the last one
    phase_deg  = 360.0 * (theta - $floor(theta + 0.5));
    step       = phase_deg - phase_last;
    step       = step - 360.0 * $floor(step / 360.0 + 0.5);
    phase_last = phase_deg;
    if (en && inj_en) begin
      for (int n = 3; n > 0; n--) drift[n] = drift[n-1];
      drift[0] = step;
      periods  = periods + 1;
    end
    else begin
      periods = 0;
      for (int n = 0; n < 4; n++) drift[n] = 360.0;
    end
    locked = en && inj_en && periods >= 4 && settled();

    // div toggles until the next edge
    if (en && f_free_mhz > 0.0) schedule_div();
  end

  // phase moved less than 0.5 deg in each of the last four periods
  function automatic logic settled;
    settled = 1'b1;
    for (int n = 0; n < 4; n++) if (drift[n] > 0.5 || drift[n] < -0.5) settled = 1'b0;
  endfunction

  task automatic schedule_div;
    real next;
    real delay;
    next = 16.0 * $ceil(theta / 16.0);
    if (next <= theta) next = next + 16.0;
    while (next < theta + f_free_mhz * 1e-3 * t_ref) begin
      delay = (next - theta) / (f_free_mhz * 1e-3);
      div <= #(delay) (int'($floor(next / 16.0 + 0.5)) % 2 == 1);
      next = next + 16.0;
    end
  endtask

endmodule
