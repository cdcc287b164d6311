`timescale 1ns / 1ps
// freq_count: divided-clock edges counted against the reference (architecture section 6, DR-9).
//
// A small Gray-coded counter runs on div. Its value is sampled on the FALLING reference edge,
// 2 ns away from the divided edge, which in lock sits on the rising reference edge, and the
// sample is retimed onto the rising edge. Successive retimed samples are differenced, so `inc`
// is the number of divided edges in the last reference period (0 .. 2^GW - 1). A window
// (`start` with `len`) adds `inc` over len reference cycles; `count` is valid with `done`.
// Only one Gray bit changes per divided edge, so a sample taken while it changes reads either
// the old or the new count, and an error never accumulates from one window to the next.
module freq_count #(
  parameter int GW = 5,               // Gray counter bits: up to 31 divided edges per 4 ns
  parameter int CW = 16,              // window count bits
  parameter int LW = 13               // window length bits (W_TRIM = 4096 fits)
) (
  input  logic          ref_clk,
  input  logic          rst_n,
  input  logic          div,
  input  logic          start,        // begins a window of len reference cycles
  input  logic [LW-1:0] len,
  output logic [GW-1:0] inc,          // divided edges in the last reference period
  output logic [CW-1:0] count,        // divided edges in the window
  output logic          done          // one-cycle pulse: count is valid
);
  // ---- div domain: binary counter and its registered Gray code ----
  logic [GW-1:0] bin_d, gray_d, bin_nx;
  assign bin_nx = bin_d + 1'b1;
  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) begin
      bin_d  <= '0;
      gray_d <= '0;
    end else begin
      bin_d  <= bin_nx;
      gray_d <= bin_nx ^ (bin_nx >> 1);
    end

  // ---- crossing: sample on the falling reference edge, retime on the rising edge ----
  logic [GW-1:0] gray_f, gray_r;
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) gray_f <= '0;
    else        gray_f <= gray_d;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) gray_r <= '0;
    else        gray_r <= gray_f;

  // Gray to binary of the retimed sample
  function automatic logic [GW-1:0] gray2bin(input logic [GW-1:0] g);
    logic [GW-1:0] b;
    b[GW-1] = g[GW-1];
    for (int i = GW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction
  logic [GW-1:0] bin_r;
  assign bin_r = gray2bin(gray_r);

  // difference of successive samples (modulo 2^GW)
  logic [GW-1:0] bin_prev;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      bin_prev <= '0;
      inc      <= '0;
    end else begin
      bin_prev <= bin_r;
      inc      <= bin_r - bin_prev;
    end

  // ---- window ----
  logic [LW-1:0] left;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      left  <= '0;
      count <= '0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        left  <= len;
        count <= '0;
      end else if (left != '0) begin
        count <= count + CW'(inc);
        left  <= left - 1'b1;
        if (left == LW'(1)) done <= 1'b1;
      end
    end
endmodule
