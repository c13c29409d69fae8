`timescale 1ns/1ps
// Reference watchdog
// ref_clk divided by 4 drives a 3-bit Gray counter, sampled in the ring
// domain through two flops. ref_lost rises after LOST_CYC ring cycles
// without a change and falls after QUAL_CYC cycles of steady changes.
// It is high from reset until the reference first qualifies.
module kaomul_watchdog #(
  parameter int LOST_CYC = 4,          // no change, ring cycles
  parameter int QUAL_CYC = 8           // qualification, ring cycles
) (
  input  logic clk_ring,
  input  logic rst_ring_n,             // ring-domain reset, synchronised
  input  logic rst_n,                  // raw reset for the reference domain
  input  logic ref_clk,
  output logic ref_lost,
  output logic ref_lost_d              // next value of ref_lost
);
  localparam int GW = $clog2(LOST_CYC + 1);
  localparam int QW = $clog2(QUAL_CYC + 1);

  // Reference domain
  logic       rst_ref_n;
  logic [4:0] ref_bin;                 // divide by 4, then 3-bit count
  logic [4:0] ref_bin_n;
  logic [2:0] ref_gray;

  kaomul_rst_sync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_ref_n));

  assign ref_bin_n = ref_bin + 1'b1;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref_bin  <= '0;
      ref_gray <= '0;
    end else begin
      ref_bin  <= ref_bin_n;
      ref_gray <= ref_bin_n[4:2] ^ {1'b0, ref_bin_n[4:3]};
    end
  end

  // Ring domain
  logic [2:0]    gray_s, gray_d;
  logic          change;
  logic [GW-1:0] gap;                  // cycles since the last change
  logic [QW-1:0] qual;                 // cycles of steady changes
  logic [GW-1:0] gap_n;
  logic [QW-1:0] qual_n;

  kaomul_sync #(.W(3)) u_sync_gray (.clk(clk_ring), .rst_n(rst_ring_n), .d(ref_gray), .q(gray_s));

  assign change = (gray_s != gray_d);

  always_comb begin
    // gap
    if (change)
      gap_n = '0;
    else if (gap != GW'(LOST_CYC))
      gap_n = gap + 1'b1;
    else
      gap_n = gap;
    // qualification
    if (gap_n == GW'(LOST_CYC))
      qual_n = '0;
    else if (qual != QW'(QUAL_CYC))
      qual_n = qual + 1'b1;
    else
      qual_n = qual;
    // flag with hysteresis
    if (gap_n == GW'(LOST_CYC))
      ref_lost_d = 1'b1;
    else if (qual_n == QW'(QUAL_CYC))
      ref_lost_d = 1'b0;
    else
      ref_lost_d = ref_lost;
  end

  always_ff @(posedge clk_ring or negedge rst_ring_n) begin
    if (!rst_ring_n) begin
      gray_d   <= '0;
      gap      <= GW'(LOST_CYC);           // nothing seen yet
      qual     <= '0;
      ref_lost <= 1'b1;
    end else begin
      gray_d   <= gray_s;
      gap      <= gap_n;
      qual     <= qual_n;
      ref_lost <= ref_lost_d;
    end
  end
endmodule
