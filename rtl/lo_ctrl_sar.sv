// ============================================================================
// lo_ctrl_sar.sv  Code register, SAR search and tracking correction
// ============================================================================

`timescale 1ns / 1ps

module lo_ctrl_sar #(
  parameter int WINDOW      = 4035,
  parameter int COUNT_WIDTH = 13
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   search_start,
  input  logic                   decide,
  input  logic                   correct_start,
  input  logic [COUNT_WIDTH-1:0] count,
  output logic [9:0]             code,
  output logic                   search_last,
  output logic                   out_of_reach,
  output logic                   correct_done
);

  // The DAC current is (OFFSET + code) LSB.
  localparam int OFFSET          = 2046;
  localparam int CODE_MAX        = 1023;
  localparam int MIDSCALE        = 512;
  localparam int DIVIDEND_WIDTH  = $clog2(2 * (OFFSET + CODE_MAX) * WINDOW + 2 ** COUNT_WIDTH);
  localparam int DIVISOR_WIDTH   = COUNT_WIDTH + 1;
  localparam int STEP_WIDTH      = $clog2(DIVIDEND_WIDTH + 1);

  // One count is 0.1 MHz. ERROR is the calibration's allowed error and
  // CODE_STEP the largest one-code step that the DAC's step limit allows.
  localparam int ERROR           = 3;
  localparam int CODE_STEP       = 3;
  localparam int HIGH_MISS       = WINDOW - ERROR - 1;
  localparam int LOW_MISS        = WINDOW + ERROR + CODE_STEP + 1;

  // ----------------------------------------------------------------------------
  // Proportional target
  // ----------------------------------------------------------------------------

  // round((OFFSET + code) * WINDOW / count) is taken as
  // floor((2 * (OFFSET + code) * WINDOW + count) / (2 * count)).
  logic [DIVIDEND_WIDTH-1:0] current;
  logic [DIVIDEND_WIDTH-1:0] dividend;

  assign current  = DIVIDEND_WIDTH'(OFFSET) + DIVIDEND_WIDTH'(code);
  assign dividend = current * DIVIDEND_WIDTH'(2 * WINDOW) + DIVIDEND_WIDTH'(count);

  // ----------------------------------------------------------------------------
  // Restoring divider
  // ----------------------------------------------------------------------------

  logic [DIVIDEND_WIDTH-1:0] quotient;
  logic [DIVISOR_WIDTH-1:0]  remainder;
  logic [DIVISOR_WIDTH-1:0]  divisor;
  logic [DIVISOR_WIDTH:0]    shifted;
  logic [STEP_WIDTH-1:0]     steps;
  logic                      dividing;
  logic [9:0]                corrected;

  assign shifted = {remainder, quotient[DIVIDEND_WIDTH-1]};

  always_comb begin
    if (quotient < DIVIDEND_WIDTH'(OFFSET))
      corrected = '0;
    else if (quotient > DIVIDEND_WIDTH'(OFFSET + CODE_MAX))
      corrected = 10'(CODE_MAX);
    else
      corrected = 10'(quotient - DIVIDEND_WIDTH'(OFFSET));
  end

  // ----------------------------------------------------------------------------
  // Code register
  // ----------------------------------------------------------------------------

  logic [9:0] trial;

  assign search_last = trial[0];

  // ----------------------------------------------------------------------------
  // Target out of reach
  // ----------------------------------------------------------------------------

  // Judged at the last decision, from its own count. A search that ends at
  // 1023 measured that code last, but one that ends at 0 measured code 1,
  // so the low side also allows for one code step.
  logic miss_high;
  logic miss_low;

  assign miss_high = code == 10'(CODE_MAX) && count <= COUNT_WIDTH'(HIGH_MISS);
  assign miss_low  = code == 10'd1 && count >= COUNT_WIDTH'(LOW_MISS);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code         <= 10'(MIDSCALE);
      trial        <= '0;
      out_of_reach <= 1'b0;
      quotient     <= '0;
      remainder    <= '0;
      divisor      <= '0;
      steps        <= '0;
      dividing     <= 1'b0;
      correct_done <= 1'b0;
    end else begin
      correct_done <= 1'b0;

      if (search_start) begin
        code         <= 10'(MIDSCALE);
        trial        <= 10'(MIDSCALE);
        out_of_reach <= 1'b0;
        dividing     <= 1'b0;
      end else if (decide) begin
        // a count of exactly WINDOW keeps the bit
        code  <= ((count > COUNT_WIDTH'(WINDOW)) ? (code & ~trial) : code) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) out_of_reach <= miss_high || miss_low;
      end else if (correct_start) begin
        quotient  <= dividend;
        remainder <= '0;
        divisor   <= {count, 1'b0};
        steps     <= STEP_WIDTH'(DIVIDEND_WIDTH);
        dividing  <= 1'b1;
      end else if (dividing) begin
        if (steps != '0) begin
          if (shifted >= {1'b0, divisor}) begin
            remainder <= DIVISOR_WIDTH'(shifted - {1'b0, divisor});
            quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b1};
          end else begin
            remainder <= shifted[DIVISOR_WIDTH-1:0];
            quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b0};
          end
          steps <= steps - 1'b1;
        end else begin
          code         <= corrected;
          dividing     <= 1'b0;
          correct_done <= 1'b1;
        end
      end
    end
  end

endmodule
