`timescale 1ps/1ps
// Frequency monitor replayed on the clock edges that a transistor run recorded. Each line of
// the edge file is "time_ps signal level", signals 0 clk_ring, 1 rst_n, 2 ref_clk, 3 presc_clk,
// in time order. The held count is the monitor's own register, printed as it is published,
// because a count published near the end of a run may not have crossed into the ring domain.
module monitor_replay;
  logic clk_ring = 1'b0, rst_n = 1'b1, ref_clk = 1'b0, presc_clk = 1'b0;
  logic [7:0] count;
  logic       count_toggle;

  kaomul_monitor u_monitor (.clk_ring, .rst_n, .ref_clk, .presc_clk, .count, .count_toggle);

  string  path;
  integer fd, fields, signal, level;
  longint at_ps;

  initial begin
    if (!$value$plusargs("edges=%s", path)) begin
      $display("replay error no edge file given");
      $finish(0);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("replay error cannot open %s", path);
      $finish(0);
    end
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%d %d %d\n", at_ps, signal, level);
      if (fields != 3 || level < 0 || level > 1) begin
        $display("replay error unparsed line after %0d ps", $time);
        $finish(0);
      end
      if (at_ps < $time) begin
        $display("replay error edge at %0d ps out of order", at_ps);
        $finish(0);
      end
      #(at_ps - $time);
      case (signal)
        0: clk_ring = level[0];
        1: rst_n = level[0];
        2: ref_clk = level[0];
        3: presc_clk = level[0];
        default: begin
          $display("replay error signal %0d", signal);
          $finish(0);
        end
      endcase
    end
    $display("replay end %0d", $time);
    $finish(0);
  end

  // one picosecond after the edge, once both registers have taken their new values
  always @(u_monitor.pub_t) #1 $display("held %0d %b %b", $time, u_monitor.pub_t, u_monitor.pub_cnt);
  always @(count_toggle) #1 $display("ring %0d %b %b", $time, count_toggle, count);
endmodule
