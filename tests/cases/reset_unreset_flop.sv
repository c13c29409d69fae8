`timescale 1ns/1ps
// Reset test case: the logic's ports, one sticky flag without reset.
// The reset test must count cal_fail[0] and nothing else.
module kaomul_logic (
  input  logic clk_ring, rst_n,
  input  logic ref_clk, presc_clk,
  input  logic win_hi, win_lo, acc_hi, acc_lo, false_2t, slip, on_fb,
  output logic [2:0] band,
  output logic preset, arm, slip_clr, false_clr,
  output logic sel_fb, ref_lost, locked, cal_fail,
  input  logic reg_req, reg_we, input logic [2:0] reg_addr, input logic [7:0] reg_wdata,
  output logic reg_ack, output logic [7:0] reg_rdata
);
  always_ff @(posedge clk_ring or negedge rst_n) begin
    if (!rst_n) begin
      band <= '0; preset <= 1'b0; arm <= 1'b0; slip_clr <= 1'b0; false_clr <= 1'b0;
      sel_fb <= 1'b1; ref_lost <= 1'b1; locked <= 1'b0;
      reg_ack <= 1'b0; reg_rdata <= '0;
    end else begin
      band <= {acc_hi, acc_lo, win_hi}; preset <= ref_clk; arm <= presc_clk;
      slip_clr <= slip; false_clr <= false_2t; sel_fb <= on_fb; ref_lost <= 1'b0;
      locked <= 1'b0; reg_ack <= reg_req; reg_rdata <= reg_we ? reg_wdata : {5'b0, reg_addr};
    end
  end

  // Missing reset
  always_ff @(posedge clk_ring)
    cal_fail <= cal_fail | win_lo;
endmodule
