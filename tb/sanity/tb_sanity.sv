`timescale 1ns/1ps
// Directed sanity bench of the logic
// A crude vctl that settles toward one level per band, a pump slip flag
// that sets after each preset, and a prescaler at f_ref/2 once locked.
// Run: iverilog -g2012 -s tb_sanity -o build/tb_sanity.vvp tb/sanity/tb_sanity.sv rtl/*.sv
//      vvp -n build/tb_sanity.vvp
module tb_sanity;
  parameter  real T_RING = 40.0;       // 25 MHz
  parameter  real T_REF  = 5.0;        // 200 MHz
  localparam real VDD    = 1.8;

  logic clk_ring = 1'b0, rst_n;
  logic ref_clk = 1'b0, presc_clk = 1'b0;
  logic win_hi, win_lo, acc_hi, acc_lo;
  logic false_2t = 1'b0, slip = 1'b0, on_fb = 1'b1;
  logic duty_lo = 1'b0, duty_hi = 1'b0;
  logic reg_req = 1'b0, reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic [2:0] band;
  logic preset, arm, slip_clr, false_clr, sel_fb, ref_lost, locked, cal_fail;
  logic reg_ack;
  logic [7:0] reg_rdata;

  kaomul_logic dut (.*);

  // Clocks
  logic ref_on = 1'b1;
  real  t_ref_edge = 0.0;
  always #(T_RING / 2) clk_ring = ~clk_ring;
  always begin
    #(T_REF / 2);
    if (ref_on) begin
      ref_clk = ~ref_clk;
      if (ref_clk) t_ref_edge = $realtime;
    end
  end
  // vctl model
  real  vctl = VDD;
  real  target [8];
  logic [2:0] lock_band = 3'd3;
  logic settled;
  assign settled = arm && (vctl > VDD / 3.0) && (vctl < 2.0 * VDD / 3.0);
  always @(posedge clk_ring) begin
    if (preset)   vctl <= VDD;
    else if (arm) vctl <= vctl + 0.3 * (target[band] - vctl);
    else if (!ref_on) vctl <= 0.0;     // pump runs to the floor
  end
  // Prescaler at f_ref/2 when settled in the right band, f_ref/3 otherwise
  int presc_div = 0;
  always @(posedge ref_clk) begin
    presc_div <= (presc_div == 5) ? 0 : presc_div + 1;
    if (settled && band == lock_band) presc_clk <= ~presc_clk;
    else if (presc_div % 3 == 0)      presc_clk <= ~presc_clk;
  end

  assign win_hi = vctl > 2.0 * VDD / 3.0;
  assign win_lo = vctl < VDD / 3.0;
  assign acc_hi = vctl > 0.58 * VDD;
  assign acc_lo = vctl < 0.38 * VDD;
  // Sticky slip, set by the first pump pulse after a preset
  always @(posedge clk_ring) begin
    if (slip_clr)    slip <= 1'b0;
    else if (preset) slip <= 1'b1;
  end
  // Switch reports fallback two ring cycles after the request
  logic [1:0] fb_pipe = 2'b11;
  always @(posedge clk_ring) begin
    fb_pipe <= {fb_pipe[0], sel_fb};
    on_fb   <= fb_pipe[1] | ref_lost;
  end

  // Host
  task automatic host_write(input logic [2:0] addr, input logic [7:0] data);
    reg_we = 1'b1; reg_addr = addr; reg_wdata = data;
    #7 reg_req = 1'b1;
    wait (reg_ack);
    #7 reg_req = 1'b0;
    wait (!reg_ack);
    reg_we = 1'b0;
  endtask
  task automatic host_read(input logic [2:0] addr, output logic [7:0] data);
    reg_we = 1'b0; reg_addr = addr;
    #7 reg_req = 1'b1;
    wait (reg_ack);
    data = reg_rdata;
    #7 reg_req = 1'b0;
    wait (!reg_ack);
  endtask

  int errors = 0;
  task automatic expect_eq(input string what, input int got, input int want);
    if (got !== want) begin
      $display("FAIL %s: %0d, expected %0d", what, got, want);
      errors++;
    end else
      $display("ok   %s: %0d", what, got);
  endtask

  task automatic set_targets(input real below, input real at, input int b);
    for (int i = 0; i < 8; i++) target[i] = (i < b) ? below : (i == b) ? at : 1.5;
    lock_band = 3'(b);
  endtask

  logic [7:0] rd;
  real t0, t_lost;
  int  arm_when_lost;

  initial begin
    set_targets(0.45, 0.9, 3);
    #1 rst_n = 1'b0;
    #(5 * T_RING) rst_n = 1'b1;

    // Bring-up and lock
    wait (ref_lost === 1'b0);
    t0 = $realtime;
    wait (locked === 1'b1);
    $display("locked %0.0f ns after qualification", $realtime - t0);
    expect_eq("band at lock", band, 3);
    @(posedge clk_ring); @(posedge clk_ring);
    expect_eq("sel_fb at lock", sel_fb, 0);
    repeat (40) @(posedge clk_ring);
    host_read(3'd2, rd);
    expect_eq("MONITOR at lock", rd, 16);
    host_read(3'd1, rd);
    expect_eq("STATUS at lock", rd, {3'd3, 5'b00001});

    // Reference lost while locked
    ref_on = 1'b0;
    @(posedge ref_lost);
    t_lost = $realtime;
    arm_when_lost = arm;
    $display("ref_lost %0.2f ring cycles after the last reference edge",
             (t_lost - t_ref_edge) / T_RING);
    if ((t_lost - t_ref_edge) / T_RING < 4.0 || (t_lost - t_ref_edge) / T_RING > 7.0) begin
      $display("FAIL ref_lost delay outside 4 to 7 ring cycles");
      errors++;
    end
    expect_eq("arm with ref_lost", arm_when_lost, 0);
    expect_eq("locked with ref_lost", locked, 0);
    expect_eq("sel_fb with ref_lost", sel_fb, 1);
    repeat (50) @(posedge clk_ring);
    host_read(3'd3, rd);
    expect_eq("EVENTS after loss", rd, 8'h03);
    host_write(3'd3, 8'h0f);
    host_read(3'd3, rd);
    expect_eq("EVENTS cleared", rd, 8'h00);

    // Return, relock through preset from band 0
    ref_on = 1'b1;
    wait (preset === 1'b1);
    expect_eq("band at first preset after return", band, 0);
    wait (locked === 1'b1);
    expect_eq("band at relock", band, 3);

    // False lock to 2T while locked
    false_2t = 1'b1;
    @(negedge locked);
    false_2t = 1'b0;
    repeat (4) @(posedge clk_ring);
    host_read(3'd3, rd);
    expect_eq("EVENTS after false lock", rd, 8'h05);
    host_write(3'd3, 8'h0f);
    wait (locked === 1'b1);

    // Calibration failure at band 7, then restart
    set_targets(0.45, 0.45, 7);
    target[7] = 0.3;
    host_write(3'd0, 8'h41);           // enable, restart
    wait (cal_fail === 1'b1);
    expect_eq("band at cal_fail", band, 7);
    expect_eq("sel_fb at cal_fail", sel_fb, 1);
    set_targets(0.45, 0.9, 5);
    repeat (100) @(posedge clk_ring);
    expect_eq("cal_fail held", cal_fail, 1);
    host_write(3'd0, 8'h41);
    wait (locked === 1'b1);
    expect_eq("band after restart", band, 5);

    // Calibration failure at band 0, vctl stays above win_hi
    for (int i = 0; i < 8; i++) target[i] = 1.7;
    host_write(3'd0, 8'h41);
    wait (cal_fail === 1'b1);
    expect_eq("band at cal_fail, top", band, 0);

    // Search time-out between acc_hi and win_hi accepts a middle band
    for (int i = 0; i < 8; i++) target[i] = (i < 2) ? 0.45 : 1.1;
    lock_band = 3'd2;
    host_write(3'd0, 8'h41);
    wait (locked === 1'b1);
    expect_eq("band at time-out acceptance", band, 2);

    // Search time-out above win_hi fails without raising the band
    for (int i = 0; i < 8; i++) target[i] = (i < 1) ? 0.45 : 1.5;
    lock_band = 3'd1;
    host_write(3'd0, 8'h41);
    wait (cal_fail === 1'b1);
    expect_eq("band at cal_fail above win_hi", band, 1);

    // Band override
    set_targets(0.45, 0.9, 6);
    host_write(3'd0, 8'h75);           // override band 6, enable, restart
    wait (locked === 1'b1);
    expect_eq("band with override", band, 6);

    if (errors == 0) $display("PASS");
    else             $display("FAIL %0d errors", errors);
    $finish(0);
  end

  initial begin
    #2_000_000;
    $display("FAIL time-out");
    $finish(0);
  end
endmodule
