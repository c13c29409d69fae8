`timescale 1ns/1ps
// Start-up sequencer
// Preset, band search, lock declaration and loss of lock. All inputs are
// ring-domain levels. Outputs are registered so that they reach the
// analog blocks free of glitches.
module kaomul_sequencer #(
  parameter int PRESET_CYC = 4,        // preset with flag clears
  parameter int LOW_CYC    = 8,        // below acc_lo, raise the band
  parameter int ACC_CYC    = 16,       // inside acceptance window, accept
  parameter int SEARCH_CYC = 64,       // search time-out after arming
  parameter int CLR_CYC    = 2,        // flag clears after acceptance
  parameter int OUT_CYC    = 8,        // outside full window, drop
  parameter int AGE_CYC    = 32,       // no monitor count, drop
  parameter int VERIFY_CYC = 128,      // acceptance to lock, time-out
  parameter int GOOD_CNT   = 2,        // consecutive good counts for lock
  parameter int COUNT_MIN  = 15,
  parameter int COUNT_MAX  = 17
) (
  input  logic       clk,
  input  logic       rst_n,
  // comparators and flags, synchronised
  input  logic       win_hi, win_lo, acc_hi, acc_lo,
  input  logic       false_2t, slip, on_fb,
  // watchdog
  input  logic       ref_lost_d,       // next value of ref_lost
  // monitor
  input  logic [7:0] count,
  input  logic       count_new,
  // control
  input  logic       enable, force_fb, ovr_en,
  input  logic [2:0] ovr_band,
  input  logic       restart,
  // outputs
  output logic [2:0] band,
  output logic       preset, arm, slip_clr, false_clr,
  output logic       sel_fb, locked, cal_fail,
  // event pulses
  output logic       ev_lock_lost, ev_false, ev_slip
);
  // Flag clear to synchronised flag, ring cycles
  localparam int SYNC_CYC = 3;

  function automatic int max4(input int a, input int b, input int c, input int d);
    int m;
    m = a;
    if (b > m) m = b;
    if (c > m) m = c;
    if (d > m) m = d;
    return m;
  endfunction

  // Counter ranges
  localparam int TMAX = max4(PRESET_CYC, SEARCH_CYC, CLR_CYC + SYNC_CYC, VERIFY_CYC);
  localparam int TW   = $clog2(TMAX + 1);
  localparam int RMAX = max4(LOW_CYC, ACC_CYC, OUT_CYC, AGE_CYC);
  localparam int RW   = $clog2(RMAX + 1);
  localparam int GW   = $clog2(GOOD_CNT + 1);

  typedef enum logic [2:0] {
    S_WAIT,                            // reference, on_fb, enable
    S_PRESET,                          // vctl to vdd, flags cleared
    S_SEARCH,                          // armed, band search
    S_CLEAR,                           // band accepted, flags cleared
    S_VERIFY,                          // lock conditions
    S_LOCKED,
    S_FAIL                             // calibration failure
  } state_t;

  state_t        state, state_n;
  logic [2:0]    band_n;
  logic [TW-1:0] timer, timer_n;       // time in state
  logic [RW-1:0] low, low_n;           // SEARCH below acc_lo, else outside window
  logic [RW-1:0] acc, acc_n;           // SEARCH inside acceptance window
  logic [RW-1:0] age, age_n;           // since last monitor count
  logic [GW-1:0] good, good_n;         // consecutive good counts
  logic          ev_lock_lost_n, ev_false_n, ev_slip_n;

  // Zones
  logic in_acc, in_win, count_ok, is_top, is_bottom;
  assign in_acc    = !acc_lo && !acc_hi;
  assign in_win    = !win_lo && !win_hi;
  assign count_ok  = (count >= 8'(COUNT_MIN)) && (count <= 8'(COUNT_MAX));
  // An override band is both the first and the last band.
  assign is_top    = ovr_en || (band == 3'd7);
  assign is_bottom = ovr_en || (band == 3'd0);

  always_comb begin
    state_n        = state;
    band_n         = band;
    timer_n        = (timer == TW'(TMAX)) ? timer : timer + 1'b1;
    low_n          = low;
    acc_n          = acc;
    age_n          = age;
    good_n         = good;
    ev_lock_lost_n = 1'b0;
    ev_false_n     = 1'b0;
    ev_slip_n      = 1'b0;

    // Supervision counters
    if (state == S_SEARCH) begin
      low_n = acc_lo ? ((low == RW'(RMAX)) ? low : low + 1'b1) : '0;
      acc_n = in_acc ? ((acc == RW'(RMAX)) ? acc : acc + 1'b1) : '0;
    end else begin
      low_n = in_win ? '0 : ((low == RW'(RMAX)) ? low : low + 1'b1);
      acc_n = '0;
    end
    if (count_new)
      age_n = '0;
    else if (age != RW'(RMAX))
      age_n = age + 1'b1;
    if (!in_win)
      good_n = '0;
    else if (count_new)
      good_n = !count_ok ? '0 : (good == GW'(GOOD_CNT)) ? good : good + 1'b1;

    if (restart) begin
      state_n = S_WAIT;
    end else if (state == S_FAIL) begin
      state_n = S_FAIL;
    end else if (!enable || ref_lost_d) begin
      // ref_lost aborts in every state but S_FAIL
      state_n        = S_WAIT;
      ev_lock_lost_n = (state == S_LOCKED) && enable;
    end else begin
      case (state)
        S_WAIT: begin
          if (on_fb) begin
            state_n = S_PRESET;
            band_n  = ovr_en ? ovr_band : 3'd0;
            timer_n = '0;
          end
        end
        S_PRESET: begin
          if (timer_n == TW'(PRESET_CYC)) begin
            state_n = S_SEARCH;
            timer_n = '0;
            low_n   = '0;
            acc_n   = '0;
          end
        end
        S_SEARCH: begin
          // A line at two periods in the first band means its shortest
          // delay is longer than the period.
          if (false_2t && is_bottom) begin
            state_n = S_FAIL;
          end else if (acc_n == RW'(ACC_CYC)) begin
            state_n = S_CLEAR;
          end else if (low_n == RW'(LOW_CYC)) begin
            if (!is_top) begin
              state_n = S_PRESET;
              band_n  = band + 1'b1;
            end else if (win_lo) begin
              state_n = S_FAIL;
            end else begin
              state_n = S_CLEAR;
            end
          end else if (timer_n == TW'(SEARCH_CYC)) begin
            // Settled outside the acceptance window. A higher band only
            // lengthens the line, so the band rises only from below win_lo.
            if (in_win)
              state_n = S_CLEAR;
            else if (win_lo && !is_top) begin
              state_n = S_PRESET;
              band_n  = band + 1'b1;
            end else
              state_n = S_FAIL;
          end
          if (state_n != S_SEARCH)
            timer_n = '0;
        end
        S_CLEAR: begin
          if (timer_n == TW'(CLR_CYC + SYNC_CYC)) begin
            state_n = S_VERIFY;
            timer_n = '0;
            low_n   = '0;
            age_n   = '0;
            good_n  = '0;
          end
        end
        S_VERIFY: begin
          ev_false_n = false_2t;
          ev_slip_n  = slip;
          if (low_n == RW'(OUT_CYC) && ((is_top && win_lo) || (is_bottom && win_hi)))
            state_n = S_FAIL;          // end band cannot reach the window
          else if (false_2t)
            state_n = S_WAIT;
          else if (slip || low_n == RW'(OUT_CYC)
                   || age_n == RW'(AGE_CYC) || timer_n == TW'(VERIFY_CYC)) begin
            // vctl below the acceptance window: the band was accepted while
            // vctl passed through it, so the search goes on one band up.
            if (!acc_lo)     state_n = S_WAIT;
            else if (is_top) state_n = S_FAIL;
            else begin
              state_n = S_PRESET;
              band_n  = band + 1'b1;
              timer_n = '0;
            end
          end else if (good_n == GW'(GOOD_CNT))
            state_n = S_LOCKED;
        end
        S_LOCKED: begin
          ev_false_n = false_2t;
          ev_slip_n  = slip;
          if (false_2t || slip || (count_new && !count_ok)
              || low_n == RW'(OUT_CYC) || age_n == RW'(AGE_CYC)) begin
            state_n        = S_WAIT;
            ev_lock_lost_n = 1'b1;
          end
        end
        default: state_n = S_WAIT;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_WAIT;
      band         <= '0;
      timer        <= '0;
      low          <= '0;
      acc          <= '0;
      age          <= '0;
      good         <= '0;
      preset       <= 1'b0;
      arm          <= 1'b0;
      slip_clr     <= 1'b0;
      false_clr    <= 1'b0;
      sel_fb       <= 1'b1;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      ev_lock_lost <= 1'b0;
      ev_false     <= 1'b0;
      ev_slip      <= 1'b0;
    end else begin
      state        <= state_n;
      band         <= band_n;
      timer        <= timer_n;
      low          <= low_n;
      acc          <= acc_n;
      age          <= age_n;
      good         <= good_n;
      preset       <= (state_n == S_PRESET);
      arm          <= (state_n == S_SEARCH) || (state_n == S_CLEAR)
                   || (state_n == S_VERIFY) || (state_n == S_LOCKED);
      slip_clr     <= (state_n == S_PRESET)
                   || ((state_n == S_CLEAR) && (timer_n < TW'(CLR_CYC)));
      false_clr    <= (state_n == S_PRESET)
                   || ((state_n == S_CLEAR) && (timer_n < TW'(CLR_CYC)));
      sel_fb       <= (state_n != S_LOCKED) || force_fb;
      locked       <= (state_n == S_LOCKED);
      cal_fail     <= (state_n == S_FAIL);
      ev_lock_lost <= ev_lock_lost_n;
      ev_false     <= ev_false_n;
      ev_slip      <= ev_slip_n;
    end
  end
endmodule
