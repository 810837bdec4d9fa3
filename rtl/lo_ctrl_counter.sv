// ============================================================================
// lo_ctrl_counter.sv  Prescaler edge counter in the div domain
// ============================================================================

`timescale 1ns / 1ps

module lo_ctrl_counter #(
  parameter int WIDTH = 13
) (
  input  logic             div,
  input  logic             rst_n,
  input  logic             gate,
  output logic [WIDTH-1:0] count,
  output logic             busy
);

  // ----------------------------------------------------------------------------
  // Reset release
  // ----------------------------------------------------------------------------

  // Reset is asserted at once and released on div, which may stand still
  // while the ring is off.
  logic [1:0] reset_sync;
  logic       rst_div_n;

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_div_n = reset_sync[1];

  // ----------------------------------------------------------------------------
  // Gate synchronizer and count
  // ----------------------------------------------------------------------------

  // busy is gate_sync one edge later, so it falls only after the last
  // increment and tells the ref domain that count is stable.
  logic gate_meta;
  logic gate_sync;

  always_ff @(posedge div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      busy      <= 1'b0;
      count     <= '0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      busy      <= gate_sync;

      if (gate_sync && !busy)
        count <= WIDTH'(1);
      else if (gate_sync && count != '1)
        count <= count + 1'b1;
    end
  end

endmodule
