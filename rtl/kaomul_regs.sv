`timescale 1ns/1ps
// Register block
// Four-phase handshake with a host on any clock. reg_req is synchronised
// into the ring domain. we, addr and wdata are quasi-static while req is
// high, and rdata is held while ack is high.
module kaomul_regs (
  input  logic       clk,
  input  logic       rst_n,
  // host port
  input  logic       reg_req,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,        // bit 7 reserved
  /* verilator lint_on UNUSEDSIGNAL */
  output logic       reg_ack,
  output logic [7:0] reg_rdata,
  // status
  input  logic       locked, ref_lost, cal_fail, false_lock, on_fb,
  input  logic [2:0] band,
  input  logic [7:0] count,
  input  logic       duty_lo, duty_hi, duty_valid,
  // event pulses
  input  logic       ev_lock_lost, ev_ref_lost, ev_false, ev_slip,
  input  logic       ev_duty_lo, ev_duty_hi,
  // control
  output logic       enable, force_fb, ovr_en,
  output logic [2:0] ovr_band,
  output logic       restart
);
  localparam logic [2:0] A_CTRL    = 3'd0;
  localparam logic [2:0] A_STATUS  = 3'd1;
  localparam logic [2:0] A_MONITOR = 3'd2;
  localparam logic [2:0] A_EVENTS  = 3'd3;
  localparam logic [2:0] A_DUTY    = 3'd4;   // STATUS has no free bit

  logic       req_s;
  logic       access;
  logic [5:0] events, ev_set, ev_clr;
  logic [7:0] rd;

  kaomul_sync u_sync_req (.clk(clk), .rst_n(rst_n), .d(reg_req), .q(req_s));

  assign access = req_s && !reg_ack;

  // Read mux
  always_comb begin
    case (reg_addr)
      A_CTRL:    rd = {2'b00, ovr_band, ovr_en, force_fb, enable};
      A_STATUS:  rd = {band, on_fb, false_lock, cal_fail, ref_lost, locked};
      A_MONITOR: rd = count;
      A_EVENTS:  rd = {2'b00, events};
      A_DUTY:    rd = {5'b00000, duty_valid, duty_hi, duty_lo};
      default:   rd = 8'h00;
    endcase
  end

  // Sticky events, set wins over clear
  assign ev_set = {ev_duty_hi, ev_duty_lo, ev_slip, ev_false, ev_ref_lost, ev_lock_lost};
  assign ev_clr = (access && reg_we && reg_addr == A_EVENTS) ? reg_wdata[5:0] : 6'b000000;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_ack   <= 1'b0;
      reg_rdata <= '0;
      enable    <= 1'b1;
      force_fb  <= 1'b0;
      ovr_en    <= 1'b0;
      ovr_band  <= '0;
      restart   <= 1'b0;
      events    <= '0;
    end else begin
      restart <= 1'b0;
      events  <= (events & ~ev_clr) | ev_set;
      if (access) begin
        reg_ack   <= 1'b1;
        reg_rdata <= rd;
        if (reg_we && reg_addr == A_CTRL) begin
          enable   <= reg_wdata[0];
          force_fb <= reg_wdata[1];
          ovr_en   <= reg_wdata[2];
          ovr_band <= reg_wdata[5:3];
          restart  <= reg_wdata[6];
        end
      end else if (!req_s) begin
        reg_ack <= 1'b0;
      end
    end
  end
endmodule
