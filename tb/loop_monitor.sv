`timescale 1ns/1ps
// Monitor as the transistor loop bench runs it in d_cosim, compiled by Verilator, which takes
// one input and one output vector. The held count and its toggle are the monitor's own
// registers, brought out so the bench can read a count that was published but has not yet
// crossed into the ring domain before the run ends.
module loop_monitor (
  input  logic [3:0]  in,     // clk_ring, rst_n, ref_clk, presc_clk
  output logic [17:0] out     // count, count_toggle, held, held_toggle
);
  logic [7:0] count;
  logic       count_toggle;

  kaomul_monitor u_monitor (
    .clk_ring(in[3]), .rst_n(in[2]), .ref_clk(in[1]), .presc_clk(in[0]),
    .count, .count_toggle
  );

  assign out = {count, count_toggle, u_monitor.pub_cnt, u_monitor.pub_t};
endmodule
