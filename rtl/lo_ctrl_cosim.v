// ============================================================================
// lo_ctrl_cosim.v  One-vector wrapper of lo_ctrl for d_cosim
// ============================================================================
// The d_cosim glue made by vlnggen reorders separate ports, so the bench
// sees one input and one output vector, in lo_ctrl's port order, MSB first.
`timescale 1ns/1ps

module lo_ctrl_cosim (
  input  wire [17:0] pins_in,
  output wire [35:0] pins_out
);

  lo_ctrl core (
    .ref_clk     (pins_in[17]),
    .rst_n       (pins_in[16]),
    .cal_start   (pins_in[15]),
    .wake        (pins_in[14]),
    .sleep       (pins_in[13]),
    .manual      (pins_in[12]),
    .track       (pins_in[11]),
    .code_manual (pins_in[10:1]),
    .div         (pins_in[0]),
    .code        (pins_out[35:26]),
    .cal_done    (pins_out[25]),
    .cal_fail    (pins_out[24]),
    .en          (pins_out[23]),
    .inj_en      (pins_out[22]),
    .ready       (pins_out[21]),
    .dac_t       (pins_out[20:6]),
    .dac_b       (pins_out[5:0])
  );

endmodule
