`timescale 1ns/1ps
// Reset test
// Reset with every input driven, first static and then with clocks
// running, then release. Each check prints one line per output bit that
// is X or Z and a summary line, parsed by tb/reset_test.py.
module tb_reset;
  localparam real T_RING  = 40.0;      // 25 MHz
  localparam real T_REF   = 5.0;       // 200 MHz
  localparam real T_PRESC = 10.0;      // f_ref/2, lock rate
  localparam int  RUN_CYC = 200;       // ring cycles after release

  logic clk_ring = 1'b0, rst_n;         // unknown until asserted
  logic ref_clk = 1'b0, presc_clk = 1'b0;
  logic win_hi = 1'b0, win_lo = 1'b0, acc_hi = 1'b0, acc_lo = 1'b0;
  logic false_2t = 1'b0, slip = 1'b0, on_fb = 1'b1;
  logic duty_lo = 1'b0, duty_hi = 1'b0;
  logic reg_req = 1'b0, reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic [2:0] band;
  logic preset, arm, slip_clr, false_clr, sel_fb, ref_lost, locked, cal_fail;
  logic reg_ack;
  logic [7:0] reg_rdata;
  logic run_clk = 1'b0;

  kaomul_logic dut (.*);

  always begin
    #(T_RING / 2);
    if (run_clk) clk_ring = ~clk_ring;
  end
  always begin
    #(T_REF / 2);
    if (run_clk) ref_clk = ~ref_clk;
  end
  always begin
    #(T_PRESC / 2 + 0.7);
    if (run_clk) presc_clk = ~presc_clk;
    #(T_PRESC / 2 - 0.7);
    if (run_clk) presc_clk = ~presc_clk;
  end

  int unknown;

  task automatic check_bits(input string phase, input string name, input logic [7:0] v,
                            input int width);
    for (int i = 0; i < width; i++)
      if ($isunknown(v[i])) begin
        $display("unknown %s %s[%0d] = %b", phase, name, i, v[i]);
        unknown++;
      end
  endtask

  task automatic check(input string phase);
    unknown = 0;
    check_bits(phase, "band", {5'b0, band}, 3);
    check_bits(phase, "preset", {7'b0, preset}, 1);
    check_bits(phase, "arm", {7'b0, arm}, 1);
    check_bits(phase, "slip_clr", {7'b0, slip_clr}, 1);
    check_bits(phase, "false_clr", {7'b0, false_clr}, 1);
    check_bits(phase, "sel_fb", {7'b0, sel_fb}, 1);
    check_bits(phase, "ref_lost", {7'b0, ref_lost}, 1);
    check_bits(phase, "locked", {7'b0, locked}, 1);
    check_bits(phase, "cal_fail", {7'b0, cal_fail}, 1);
    check_bits(phase, "reg_ack", {7'b0, reg_ack}, 1);
    check_bits(phase, "reg_rdata", reg_rdata, 8);
    $display("check %s bits=%0d unknown=%0d", phase, 20, unknown);
  endtask

  initial begin
    $display("reset_test begin");
    #1 rst_n = 1'b0;
    #100;
    check("reset_static");
    run_clk = 1'b1;
    #(10 * T_RING);
    check("reset_clocks");
    #(T_RING / 4) rst_n = 1'b1;
    #(RUN_CYC * T_RING);
    check("released");
    $display("reset_test end");
    $finish(0);
  end
endmodule
