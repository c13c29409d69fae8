`timescale 1ns/1ps
// Bring-up and supervision logic, top
// Ring-clocked sequencer with a reference watchdog, a frequency monitor
// and a register block. Description in the logic's description page.
module kaomul_logic #(
  parameter int QUAL_CYC   = 8,        // reference qualification
  parameter int LOST_CYC   = 4,        // reference lost, no change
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
  parameter int COUNT_MAX  = 17,
  parameter int WINDOW     = 32,       // monitor window, reference cycles
  parameter int DUTY_CYC   = 16,       // lock to valid duty flags
  parameter int DUTY_HOLD  = 8         // duty flag held, event
) (
  input  logic clk_ring, rst_n,            // logic clock, async reset, sync release
  input  logic ref_clk, presc_clk,         // receiver output, prescaler output
  input  logic win_hi, win_lo, acc_hi, acc_lo, false_2t, slip, on_fb,   // asynchronous
  input  logic duty_lo, duty_hi,           // duty-cycle monitor, asynchronous
  output logic [2:0] band,
  output logic preset, arm, slip_clr, false_clr,
  output logic sel_fb, ref_lost, locked, cal_fail,
  input  logic reg_req, reg_we, input logic [2:0] reg_addr, input logic [7:0] reg_wdata,
  output logic reg_ack, output logic [7:0] reg_rdata
);
  // Ring-domain reset
  logic rst_ring_n;
  kaomul_rst_sync u_rst_ring (.clk(clk_ring), .rst_n(rst_n), .rst_n_sync(rst_ring_n));

  // Asynchronous inputs, independent levels
  logic win_hi_s, win_lo_s, acc_hi_s, acc_lo_s, false_s, slip_s, on_fb_s;
  logic duty_lo_s, duty_hi_s;
  kaomul_sync #(.W(9)) u_sync_in (
    .clk(clk_ring), .rst_n(rst_ring_n),
    .d({win_hi, win_lo, acc_hi, acc_lo, false_2t, slip, on_fb, duty_lo, duty_hi}),
    .q({win_hi_s, win_lo_s, acc_hi_s, acc_lo_s, false_s, slip_s, on_fb_s, duty_lo_s, duty_hi_s})
  );

  // Watchdog
  logic ref_lost_d;
  kaomul_watchdog #(.LOST_CYC(LOST_CYC), .QUAL_CYC(QUAL_CYC)) u_watchdog (
    .clk_ring(clk_ring), .rst_ring_n(rst_ring_n), .rst_n(rst_n), .ref_clk(ref_clk),
    .ref_lost(ref_lost), .ref_lost_d(ref_lost_d)
  );

  // Monitor
  logic [7:0] count;
  logic       count_toggle, count_toggle_d, count_new;
  kaomul_monitor #(.WINDOW(WINDOW)) u_monitor (
    .clk_ring(clk_ring), .rst_n(rst_n), .ref_clk(ref_clk), .presc_clk(presc_clk),
    .count(count), .count_toggle(count_toggle)
  );

  always_ff @(posedge clk_ring or negedge rst_ring_n) begin
    if (!rst_ring_n) count_toggle_d <= 1'b0;
    else             count_toggle_d <= count_toggle;
  end
  assign count_new = count_toggle ^ count_toggle_d;

  // Register block
  logic       enable, force_fb, ovr_en, restart;
  logic [2:0] ovr_band;
  logic       ev_lock_lost, ev_false, ev_slip, ev_ref_lost;

  assign ev_ref_lost = ref_lost_d && !ref_lost;

  // Duty events, once the monitor's filter has settled on the line clock, and only for a
  // flag held DUTY_HOLD cycles. A missing reference edge or a 50 ns pause stops clk_out and
  // raises a flag for up to about 100 ns, and a lost reference raises one before ref_lost.
  localparam int DW = $clog2(DUTY_CYC + 1);
  localparam int HW = $clog2(DUTY_HOLD + 1);
  logic [DW-1:0] duty_age;
  logic [HW-1:0] lo_held, hi_held;
  logic          duty_valid, ev_duty_lo, ev_duty_hi;

  always_ff @(posedge clk_ring or negedge rst_ring_n) begin
    if (!rst_ring_n)                       duty_age <= '0;
    else if (!locked || on_fb_s)           duty_age <= '0;
    else if (duty_age != DW'(DUTY_CYC))    duty_age <= duty_age + 1'b1;
  end
  assign duty_valid = duty_age == DW'(DUTY_CYC);

  always_ff @(posedge clk_ring or negedge rst_ring_n) begin
    if (!rst_ring_n) begin
      lo_held <= '0;
      hi_held <= '0;
    end else begin
      if (!duty_lo_s)                    lo_held <= '0;
      else if (lo_held != HW'(DUTY_HOLD)) lo_held <= lo_held + 1'b1;
      if (!duty_hi_s)                    hi_held <= '0;
      else if (hi_held != HW'(DUTY_HOLD)) hi_held <= hi_held + 1'b1;
    end
  end
  assign ev_duty_lo = duty_valid && lo_held == HW'(DUTY_HOLD);
  assign ev_duty_hi = duty_valid && hi_held == HW'(DUTY_HOLD);

  kaomul_regs u_regs (
    .clk(clk_ring), .rst_n(rst_ring_n),
    .reg_req(reg_req), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_ack(reg_ack), .reg_rdata(reg_rdata),
    .locked(locked), .ref_lost(ref_lost), .cal_fail(cal_fail), .false_lock(false_s),
    .on_fb(on_fb_s), .band(band), .count(count),
    .duty_lo(duty_lo_s), .duty_hi(duty_hi_s), .duty_valid(duty_valid),
    .ev_lock_lost(ev_lock_lost), .ev_ref_lost(ev_ref_lost), .ev_false(ev_false),
    .ev_slip(ev_slip), .ev_duty_lo(ev_duty_lo), .ev_duty_hi(ev_duty_hi),
    .enable(enable), .force_fb(force_fb), .ovr_en(ovr_en), .ovr_band(ovr_band),
    .restart(restart)
  );

  // Sequencer
  kaomul_sequencer #(
    .PRESET_CYC(PRESET_CYC), .LOW_CYC(LOW_CYC), .ACC_CYC(ACC_CYC),
    .SEARCH_CYC(SEARCH_CYC), .CLR_CYC(CLR_CYC), .OUT_CYC(OUT_CYC),
    .AGE_CYC(AGE_CYC), .VERIFY_CYC(VERIFY_CYC), .GOOD_CNT(GOOD_CNT),
    .COUNT_MIN(COUNT_MIN), .COUNT_MAX(COUNT_MAX)
  ) u_sequencer (
    .clk(clk_ring), .rst_n(rst_ring_n),
    .win_hi(win_hi_s), .win_lo(win_lo_s), .acc_hi(acc_hi_s), .acc_lo(acc_lo_s),
    .false_2t(false_s), .slip(slip_s), .on_fb(on_fb_s),
    .ref_lost_d(ref_lost_d),
    .count(count), .count_new(count_new),
    .enable(enable), .force_fb(force_fb), .ovr_en(ovr_en), .ovr_band(ovr_band),
    .restart(restart),
    .band(band), .preset(preset), .arm(arm), .slip_clr(slip_clr), .false_clr(false_clr),
    .sel_fb(sel_fb), .locked(locked), .cal_fail(cal_fail),
    .ev_lock_lost(ev_lock_lost), .ev_false(ev_false), .ev_slip(ev_slip)
  );
endmodule
