`timescale 1ns / 1ps
// seq_div: unsigned restoring divider, one quotient bit a reference cycle (no combinational
// divider). q = num / den, r = num % den; den = 0 gives q = all ones.
module seq_div #(
  parameter int NW = 24,              // dividend and quotient bits
  parameter int DW = 17               // divisor bits
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [NW-1:0] num,
  input  logic [DW-1:0] den,
  output logic [NW-1:0] q,
  output logic          done          // one-cycle pulse: q valid
);
  logic [DW-1:0] rem;
  logic [DW-1:0] d;
  logic [NW-1:0] n;
  logic [5:0]    k;
  logic          busy;           // a division is running
  logic [DW:0]   trial;
  assign trial = {rem, n[NW-1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rem <= '0; d <= '0; n <= '0; q <= '0; k <= '0; busy <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rem <= '0; d <= den; n <= num; q <= '0; k <= 6'(NW); busy <= 1'b1;
      end else if (busy) begin
        n <= n << 1;
        if (trial >= {1'b0, d}) begin
          rem <= DW'(trial - {1'b0, d});
          q   <= {q[NW-2:0], 1'b1};
        end else begin
          rem <= trial[DW-1:0];
          q   <= {q[NW-2:0], 1'b0};
        end
        k <= k - 1'b1;
        if (k == 6'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
endmodule
