`timescale 1ns/1ps
// Frequency monitor
// Counts prescaled edges over WINDOW reference cycles and hands the
// count to the ring domain. At lock the prescaler runs at f_ref/2, so a
// 32-cycle window reads 16. rst_n is the raw asynchronous reset; each
// domain releases it through its own synchroniser, so the module also
// runs alone.
module kaomul_monitor #(
  parameter int WINDOW = 32            // reference cycles per window
) (
  input  logic       clk_ring,
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       presc_clk,
  output logic [7:0] count,
  output logic       count_toggle
);
  localparam int DW = $clog2(WINDOW);
  // First window opens START reference cycles after release, once the
  // prescaler domain is out of reset at a locked prescaler rate.
  localparam int START = 8;

  // Reset synchronisers
  logic rst_ring_n, rst_ref_n, rst_presc_n;
  kaomul_rst_sync u_rst_ring  (.clk(clk_ring),  .rst_n(rst_n), .rst_n_sync(rst_ring_n));
  kaomul_rst_sync u_rst_ref   (.clk(ref_clk),   .rst_n(rst_n), .rst_n_sync(rst_ref_n));
  kaomul_rst_sync u_rst_presc (.clk(presc_clk), .rst_n(rst_n), .rst_n_sync(rst_presc_n));

  // Reference domain: window toggle
  logic [DW-1:0] ref_div;
  logic          win_t;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref_div <= DW'(WINDOW - START);    // first change START cycles after release
      win_t   <= 1'b0;
    end else begin
      ref_div <= (ref_div == DW'(WINDOW - 1)) ? '0 : ref_div + 1'b1;
      if (ref_div == DW'(WINDOW - 1))
        win_t <= ~win_t;
    end
  end

  // Prescaler domain: count between window changes
  logic       win_s, win_d, win_edge;
  logic       started;                 // first change seen
  logic [7:0] cnt;
  logic       pub_t;                   // request toggle
  logic [7:0] pub_cnt;                 // held until acknowledged
  logic       ack_s;

  kaomul_sync u_sync_win (.clk(presc_clk), .rst_n(rst_presc_n), .d(win_t), .q(win_s));
  assign win_edge = win_s ^ win_d;

  always_ff @(posedge presc_clk or negedge rst_presc_n) begin
    if (!rst_presc_n) begin
      win_d   <= 1'b0;
      started <= 1'b0;
      cnt     <= '0;
      pub_t   <= 1'b0;
      pub_cnt <= '0;
    end else begin
      win_d <= win_s;
      if (win_edge) begin
        cnt     <= 8'd1;
        started <= 1'b1;
        // First window is partial. A window that ends while the last
        // count is still unacknowledged is dropped.
        if (started && (pub_t == ack_s)) begin
          pub_cnt <= cnt;
          pub_t   <= ~pub_t;
        end
      end else if (cnt != 8'hff) begin
        cnt <= cnt + 1'b1;
      end
    end
  end

  // Ring domain: toggle handshake receiver
  logic pub_s;

  kaomul_sync u_sync_pub (.clk(clk_ring), .rst_n(rst_ring_n), .d(pub_t), .q(pub_s));

  always_ff @(posedge clk_ring or negedge rst_ring_n) begin
    if (!rst_ring_n) begin
      count        <= '0;
      count_toggle <= 1'b0;
    end else if (pub_s != count_toggle) begin
      count        <= pub_cnt;            // stable since pub_t changed
      count_toggle <= pub_s;
    end
  end

  // Acknowledge back to the prescaler domain
  kaomul_sync u_sync_ack (.clk(presc_clk), .rst_n(rst_presc_n), .d(count_toggle), .q(ack_s));
endmodule
