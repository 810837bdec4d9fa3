// ============================================================================
// lo_ctrl_sequencer.sv  Sleep, wake, calibration and tracking sequencer
// ============================================================================

`timescale 1ns / 1ps

module lo_ctrl_sequencer #(
  parameter int WINDOW      = 4035,
  parameter int BIAS_WAIT   = 16,
  parameter int WAKE_DELAY  = 8,
  parameter int LOCK_TIME   = 32,
  parameter int TRACK_TRIES = 4,
  parameter int COUNT_WIDTH = 13
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   cal_start,
  input  logic                   wake,
  input  logic                   sleep,
  input  logic                   manual,
  input  logic                   track,
  output logic                   manual_sync,

  output logic                   window_start,
  output logic                   window_abort,
  input  logic                   window_done,
  input  logic                   window_fail,
  input  logic [COUNT_WIDTH-1:0] count,

  output logic                   search_start,
  output logic                   search_decide,
  input  logic                   search_last,
  input  logic                   out_of_reach,
  output logic                   correct_start,
  input  logic                   correct_done,

  output logic                   en,
  output logic                   inj_en,
  output logic                   ready,
  output logic                   cal_done,
  output logic                   cal_fail
);

  localparam int TOLERANCE   = 2;
  localparam int LONGEST     = BIAS_WAIT > WAKE_DELAY ? (BIAS_WAIT > LOCK_TIME ? BIAS_WAIT : LOCK_TIME)
                                                      : (WAKE_DELAY > LOCK_TIME ? WAKE_DELAY : LOCK_TIME);
  localparam int TIMER_WIDTH = $clog2(LONGEST + 1);
  localparam int TRY_WIDTH   = $clog2(TRACK_TRIES + 1);

  typedef enum logic [2:0] {SLEEP, SETTLE, COUNT, CORRECT, FINISH, WAKE, LOCKED, IDLE} state_t;

  state_t                 state;
  state_t                 next;
  logic [TIMER_WIDTH-1:0] timer;
  logic [TRY_WIDTH-1:0]   tries;
  logic [TRY_WIDTH-1:0]   next_tries;
  logic                   searching;
  logic                   next_searching;
  logic                   restart;
  logic                   clear_flags;
  logic                   set_done;
  logic                   set_fail;

  // ----------------------------------------------------------------------------
  // Input synchronizers
  // ----------------------------------------------------------------------------

  logic [4:0] pin_meta;
  logic [4:0] pin_sync;
  logic [4:0] pin_last;
  logic       cal_request;
  logic       wake_request;
  logic       sleep_sync;
  logic       track_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pin_meta <= '0;
      pin_sync <= '0;
      pin_last <= '0;
    end else begin
      pin_meta <= {cal_start, wake, sleep, manual, track};
      pin_sync <= pin_meta;
      pin_last <= pin_sync;
    end
  end

  assign cal_request  = pin_sync[4] & ~pin_last[4];
  assign wake_request = pin_sync[3] & ~pin_last[3];
  assign sleep_sync   = pin_sync[2];
  assign manual_sync  = pin_sync[1];
  assign track_sync   = pin_sync[0];

  // ----------------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------------

  logic in_tolerance;

  assign in_tolerance = count >= COUNT_WIDTH'(WINDOW - TOLERANCE) &&
                        count <= COUNT_WIDTH'(WINDOW + TOLERANCE);

  always_comb begin
    next           = state;
    next_tries     = tries;
    next_searching = searching;
    restart        = 1'b0;
    window_start   = 1'b0;
    window_abort   = 1'b0;
    search_start   = 1'b0;
    search_decide  = 1'b0;
    correct_start  = 1'b0;
    clear_flags    = 1'b0;
    set_done       = 1'b0;
    set_fail       = 1'b0;

    if (sleep_sync) begin
      next         = SLEEP;
      window_abort = 1'b1;
    end else if (cal_request) begin
      next           = SETTLE;
      next_searching = 1'b1;
      restart        = 1'b1;
      window_abort   = 1'b1;
      search_start   = 1'b1;
      clear_flags    = 1'b1;
    end else begin
      case (state)
        SLEEP, IDLE: begin
          if (wake_request) begin
            if (track_sync && !manual_sync) begin
              next           = SETTLE;
              next_searching = 1'b0;
              next_tries     = '0;
            end else begin
              next = WAKE;
            end
          end
        end

        // bias wait after en, and code settling before every later window
        SETTLE: begin
          if (timer == TIMER_WIDTH'(BIAS_WAIT - 1)) begin
            next         = COUNT;
            window_start = 1'b1;
          end
        end

        COUNT: begin
          if (window_done) begin
            if (window_fail) begin
              next     = IDLE;
              set_fail = 1'b1;
            end else if (searching) begin
              search_decide = 1'b1;
              if (search_last) begin
                next = FINISH;
              end else begin
                next = SETTLE;
              end
            end else if (in_tolerance) begin
              next = LOCKED;
            end else if (tries == TRY_WIDTH'(TRACK_TRIES - 1)) begin
              next           = SETTLE;
              next_searching = 1'b1;
              search_start   = 1'b1;
              clear_flags    = 1'b1;
            end else begin
              next          = CORRECT;
              next_tries    = tries + 1'b1;
              correct_start = 1'b1;
            end
          end
        end

        CORRECT: begin
          if (correct_done) next = SETTLE;
        end

        // One cycle for the last decision to reach code and the DAC outputs.
        // A target out of reach holds the rail code without injection.
        FINISH: begin
          if (out_of_reach) begin
            next     = IDLE;
            set_fail = 1'b1;
          end else begin
            next     = LOCKED;
            set_done = 1'b1;
          end
        end

        WAKE: begin
          if (timer == TIMER_WIDTH'(WAKE_DELAY - 1)) next = LOCKED;
        end

        LOCKED: ;

        default: next = SLEEP;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // State and outputs
  // ----------------------------------------------------------------------------

  // en, inj_en and ready are decoded from the next state and registered, so
  // they change on the same ref edge as the state and never glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= SLEEP;
      timer     <= '0;
      tries     <= '0;
      searching <= 1'b0;
      en        <= 1'b0;
      inj_en    <= 1'b0;
      ready     <= 1'b0;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
    end else begin
      state     <= next;
      tries     <= next_tries;
      searching <= next_searching;

      if (restart || next != state)
        timer <= '0;
      else if (timer != '1)
        timer <= timer + 1'b1;

      en     <= next != SLEEP;
      inj_en <= next == LOCKED;
      ready  <= next == LOCKED && state == LOCKED &&
                (ready || timer == TIMER_WIDTH'(LOCK_TIME - 1));

      if (clear_flags) begin
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
      end
      if (set_done) cal_done <= 1'b1;
      if (set_fail) cal_fail <= 1'b1;
    end
  end

endmodule
