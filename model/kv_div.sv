// Divider: prescaler and counter as one count of the oscillator's rising edges (architecture,
// sections 6 and 8). div rises at the edge that starts a count and falls after N/2 edges; a new
// N is taken at the divider's own terminal count. The transistor divider's delay from the
// output edge to div is left out: in lock the loop places div on the reference whatever it is.
`timescale 1ps/1fs
module kv_div #(parameter int N_RESET = 16) (
  input  logic       clk,
  input  logic [4:0] n,
  output logic       div
);
  int cnt, ncur;
  initial begin
    ncur = N_RESET;
    cnt = ncur - 1;          // the first rising edge of clk starts a count: div rises with it
    div = 1'b0;
  end
  always @(posedge clk) begin
    if (cnt >= ncur - 1) begin
      cnt = 0;
      ncur = n;              // terminal count: load the new N
    end else
      cnt = cnt + 1;
    div = (cnt < ncur / 2);
  end
endmodule
