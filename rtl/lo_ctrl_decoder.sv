// ============================================================================
// lo_ctrl_decoder.sv  Registered thermometer decoder for the DAC
// ============================================================================

`timescale 1ns / 1ps

module lo_ctrl_decoder #(
  parameter logic [9:0] RESET_CODE = 10'd512
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [9:0]  code,
  output logic [14:0] dac_t,
  output logic [5:0]  dac_b
);

  function automatic logic [14:0] thermometer(input logic [3:0] msb);
    for (int i = 0; i < 15; i++)
      thermometer[i] = msb > 4'(i);
  endfunction

  // registered so that a carry across the segments never glitches the DAC
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac_t <= thermometer(RESET_CODE[9:6]);
      dac_b <= RESET_CODE[5:0];
    end else begin
      dac_t <= thermometer(code[9:6]);
      dac_b <= code[5:0];
    end
  end

endmodule
