`timescale 1ps/1fs

// Band search sequencer. After reset it waits for the bias's rdy, then tries
// the bands from the fastest, each with a vctrl preset, a dwell for a first
// good sample and a run of good samples before it declares lock. A lost lock
// starts a new search, and a second failed search switches the output to the
// input (fb) before it powers the line down.

module rutil_ctrl_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rdy,
  input  logic       early,
  input  logic       late,
  input  logic       harm,
  input  logic       vlo,
  input  logic       vhi,
  input  logic [1:0] mode,
  input  logic       hold,
  input  logic [1:0] band_manual,
  input  logic       restart_req,
  input  logic       exit_req,
  output logic [3:0] state,
  output logic [1:0] band,
  output logic       en,
  output logic       preset,
  output logic       pdn,
  output logic       fb,
  output logic       locked,
  output logic       cal_fail
);

  localparam int RDY_CYCLES        = 4;
  // The preset pulls 360 fF from a weak diode, with a time constant of 2.5 ns (ff) to 6.7 ns (ss), so
  // it is held for three time constants at 3.2 GHz.
  localparam int PRESET_CYCLES     = 16;
  localparam int DWELL_CYCLES      = 48;
  localparam int CONFIRM_GOOD      = 16;
  localparam int CONFIRM_LIMIT     = 64;
  localparam int LOSS_BAD          = 8;
  localparam int FAIL_LIMIT        = 2;
  localparam int FAIL_CLEAR_CYCLES = 1024;
  localparam int FB_WAIT_CYCLES    = 4;

  localparam int CYCLE_BITS = $clog2(FAIL_CLEAR_CYCLES);
  localparam int GOOD_BITS  = $clog2(CONFIRM_GOOD);
  localparam int BAD_BITS   = $clog2(LOSS_BAD);
  localparam int FAIL_BITS  = $clog2(FAIL_LIMIT + 1);

  localparam logic [1:0] MODE_AUTO       = 2'd0;
  localparam logic [1:0] MODE_MANUAL     = 2'd1;
  localparam logic [1:0] MODE_FALLBACK   = 2'd2;
  localparam logic [1:0] MODE_POWER_DOWN = 2'd3;

  localparam logic [1:0] LAST_BAND = 2'd3;

  // State codes as read in STATUS
  localparam logic [3:0] WAIT_RDY   = 4'd0;
  localparam logic [3:0] PRESET     = 4'd1;
  localparam logic [3:0] RELEASE    = 4'd2;
  localparam logic [3:0] DWELL      = 4'd3;
  localparam logic [3:0] CONFIRM    = 4'd4;
  localparam logic [3:0] LOCKED     = 4'd5;
  localparam logic [3:0] HOLD       = 4'd6;
  localparam logic [3:0] FB_ENTER   = 4'd7;
  localparam logic [3:0] FALLBACK   = 4'd8;
  localparam logic [3:0] POWER_DOWN = 4'd9;

  logic [3:0]            state_next;
  logic [1:0]            band_next;
  logic [CYCLE_BITS-1:0] cycles;
  logic [CYCLE_BITS-1:0] cycles_next;
  logic [GOOD_BITS-1:0]  good_run;
  logic [GOOD_BITS-1:0]  good_run_next;
  logic [BAD_BITS-1:0]   bad_run;
  logic [BAD_BITS-1:0]   bad_run_next;
  logic [FAIL_BITS-1:0]  failures;
  logic [FAIL_BITS-1:0]  failures_next;
  logic                  fb_next;
  logic                  cal_fail_next;
  logic                  good;
  logic                  off_mode;
  logic [1:0]            first_band;
  logic [3:0]            off_state;
  logic                  leave_off;
  logic                  band_failed;
  logic                  search_failed;
  logic                  new_search;

  assign good       = !(early || late || harm || vlo || vhi);
  assign off_mode   = mode == MODE_FALLBACK || mode == MODE_POWER_DOWN;
  assign off_state  = mode == MODE_POWER_DOWN ? POWER_DOWN : FALLBACK;
  assign first_band = mode == MODE_MANUAL ? band_manual : 2'd0;

  always_comb begin
    state_next    = state;
    band_next     = band;
    good_run_next = good_run;
    bad_run_next  = bad_run;
    failures_next = failures;
    fb_next       = fb;
    cal_fail_next = cal_fail;
    band_failed   = 1'b0;
    search_failed = 1'b0;
    new_search    = 1'b0;
    leave_off     = 1'b0;

    case (state)
      WAIT_RDY: begin
        if (rdy && cycles == CYCLE_BITS'(RDY_CYCLES - 1)) begin
          if (off_mode)
            state_next = FB_ENTER;
          else if (hold)
            state_next = HOLD;
          else
            new_search = 1'b1;
        end
      end

      FB_ENTER: begin
        if (exit_req)
          leave_off = 1'b1;
        else if (cycles == CYCLE_BITS'(FB_WAIT_CYCLES - 1))
          state_next = off_state;
      end

      FALLBACK, POWER_DOWN: begin
        if (exit_req)
          leave_off = 1'b1;
        else
          state_next = off_state;
      end

      default: begin
        if (off_mode)
          state_next = FB_ENTER;
        else if (hold)
          state_next = HOLD;
        else if (restart_req)
          new_search = 1'b1;
        else begin
          case (state)
            PRESET: begin
              if (cycles == CYCLE_BITS'(PRESET_CYCLES - 1))
                state_next = RELEASE;
            end

            RELEASE:
              state_next = DWELL;

            DWELL: begin
              if (good) begin
                state_next    = CONFIRM;
                good_run_next = GOOD_BITS'(1);
                bad_run_next  = '0;
              end else if (cycles == CYCLE_BITS'(DWELL_CYCLES - 1)) begin
                band_failed = 1'b1;
              end
            end

            CONFIRM: begin
              if (good) begin
                bad_run_next = '0;
                if (good_run == GOOD_BITS'(CONFIRM_GOOD - 1)) begin
                  state_next = LOCKED;
                end else begin
                  good_run_next = good_run + 1'b1;
                  if (cycles == CYCLE_BITS'(CONFIRM_LIMIT - 1))
                    band_failed = 1'b1;
                end
              end else begin
                good_run_next = '0;
                bad_run_next  = bad_run + 1'b1;
                if (bad_run == BAD_BITS'(LOSS_BAD - 1) || cycles == CYCLE_BITS'(CONFIRM_LIMIT - 1))
                  band_failed = 1'b1;
              end
            end

            LOCKED: begin
              if (cycles == CYCLE_BITS'(FAIL_CLEAR_CYCLES - 1))
                failures_next = '0;
              if (good) begin
                bad_run_next = '0;
              end else begin
                bad_run_next = bad_run + 1'b1;
                if (bad_run == BAD_BITS'(LOSS_BAD - 1))
                  new_search = 1'b1;
              end
            end

            HOLD:
              state_next = RELEASE;

            default:
              state_next = WAIT_RDY;
          endcase
        end
      end
    endcase

    // Next band, or the search has failed
    if (band_failed) begin
      if (mode == MODE_AUTO && band != LAST_BAND) begin
        state_next = PRESET;
        band_next  = band + 1'b1;
      end else begin
        search_failed = 1'b1;
      end
    end

    // Retry, or fall back at the failure limit
    if (search_failed) begin
      if (failures >= FAIL_BITS'(FAIL_LIMIT - 1)) begin
        failures_next = FAIL_BITS'(FAIL_LIMIT);
        cal_fail_next = 1'b1;
        state_next    = FB_ENTER;
      end else begin
        failures_next = failures + 1'b1;
        new_search    = 1'b1;
      end
    end

    if (new_search) begin
      state_next = PRESET;
      band_next  = first_band;
    end

    // Leaving fallback or power-down starts afresh, so the host's poll waits
    // for the new result and a failing search gets its retry again
    if (leave_off) begin
      state_next    = WAIT_RDY;
      failures_next = '0;
      cal_fail_next = 1'b0;
    end

    // A held loop takes the manual band at once, because the pump is off
    if (state_next == HOLD && mode == MODE_MANUAL)
      band_next = band_manual;

    if (state_next == FB_ENTER)
      fb_next = 1'b1;
    if (state_next == LOCKED) begin
      fb_next       = 1'b0;
      cal_fail_next = 1'b0;
    end

    // Cycles in the state, or consecutive rdy samples while waiting. An
    // unknown rdy must clear the count in simulation, or a count that ran
    // past its end would keep the sequencer waiting once rdy resolves.
    if (state_next != state || new_search)
      cycles_next = '0;
    else if (state != WAIT_RDY || rdy)
      cycles_next = cycles == '1 ? cycles : cycles + 1'b1;
    else
      cycles_next = '0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= WAIT_RDY;
      band     <= 2'd0;
      cycles   <= '0;
      good_run <= '0;
      bad_run  <= '0;
      failures <= '0;
      fb       <= 1'b0;
      cal_fail <= 1'b0;
      en       <= 1'b0;
      preset   <= 1'b0;
      pdn      <= 1'b0;
      locked   <= 1'b0;
    end else begin
      state    <= state_next;
      band     <= band_next;
      cycles   <= cycles_next;
      good_run <= good_run_next;
      bad_run  <= bad_run_next;
      failures <= failures_next;
      fb       <= fb_next;
      cal_fail <= cal_fail_next;
      en       <= state_next == DWELL || state_next == CONFIRM || state_next == LOCKED;
      preset   <= state_next == PRESET;
      pdn      <= state_next == FALLBACK || state_next == POWER_DOWN;
      locked   <= state_next == LOCKED;
    end
  end

endmodule
