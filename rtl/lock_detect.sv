`timescale 1ns / 1ps
// lock_detect: lock and loss of lock from the divided-edge counts (architecture section 7;
// second review, case 5).
//
// Windows of WIN reference cycles, started afresh by clr. Lock after LOCK_WINS consecutive
// windows of exactly WIN divided edges. Once locked, loss of lock (`lost`, one cycle) at a window
// off by 2 or more, or when the running sum of window errors since lock, the window in progress
// included (divided edges minus reference cycles since lock, checked every cycle), reaches +-2.
// A locked loop keeps that sum within +-1 whatever red_en is; 0.3 % slow slips one edge every
// 333 cycles and reaches -2 within about 2 us.
// The counts come from freq_count's `inc`, sampled on the falling reference edge (DR-9).
module lock_detect #(
  parameter int GW = 5,
  parameter int WIN = 256,
  parameter int LOCK_WINS = 4
) (
  input  logic          ref_clk,
  input  logic          rst_n,
  input  logic          run,          // LOCK_WAIT and LOCKED
  input  logic          clr,          // start again: new windows, not locked
  input  logic [GW-1:0] inc,          // divided edges in the last reference period
  output logic          lock,
  output logic          lost,         // one-cycle pulse at loss of lock
  output logic [9:0]    last_count    // count of the last complete window
);
  logic [7:0]        wpos;             // cycle in the window (WIN = 256)
  logic [9:0]        wcnt;             // edges so far in the window
  logic [2:0]        good;             // consecutive exact windows
  logic signed [11:0] acc;             // running sum of errors since lock
  logic signed [11:0] acc_nx;
  logic [9:0]        wcnt_nx;
  logic signed [10:0] werr;

  assign wcnt_nx = wcnt + 10'(inc);
  assign acc_nx  = acc + 12'(signed'({1'b0, inc})) - 12'sd1;
  assign werr    = signed'({1'b0, wcnt_nx}) - 11'sd256;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      wpos <= '0; wcnt <= '0; good <= '0; acc <= '0;
      lock <= 1'b0; lost <= 1'b0; last_count <= '0;
    end else begin
      lost <= 1'b0;
      if (!run || clr) begin
        wpos <= '0; wcnt <= '0; good <= '0; acc <= '0; lock <= 1'b0;
      end else begin
        wpos <= wpos + 1'b1;
        if (lock) acc <= acc_nx;
        if (wpos == 8'(WIN - 1)) begin       // the window ends with this cycle's edges
          wcnt       <= '0;
          last_count <= wcnt_nx;
          if (lock) begin
            if (werr >= 11'sd2 || werr <= -11'sd2 || acc_nx >= 12'sd2 || acc_nx <= -12'sd2) begin
              lock <= 1'b0; lost <= 1'b1; good <= '0;
            end
          end else if (werr == 11'sd0) begin
            if (good == 3'(LOCK_WINS - 1)) begin
              lock <= 1'b1; acc <= '0; good <= '0;
            end else good <= good + 1'b1;
          end else good <= '0;
        end else begin
          wcnt <= wcnt_nx;
          if (lock && (acc_nx >= 12'sd2 || acc_nx <= -12'sd2)) begin
            lock <= 1'b0; lost <= 1'b1; good <= '0;
          end
        end
      end
    end
endmodule
