// Locked-step bench of the model loop (specification, row model_match): the blocks of kv_core
// with the controls the registers would hold in manual mode (band, trim, N, en = 1, red_en,
// preset off), started at the model's lock point +v0 with the divider's first edge on the
// reference's. After +step_cycle reference cycles every later reference edge comes +step_ps
// earlier. Writes each reference and divider rising edge ("r T_ps", "d T_ps") to +edges.
`timescale 1ps/1fs
module kv_step_tb;
  logic ref_clk = 1'b0;
  logic [4:0] n;
  logic [3:0] band;
  logic [7:0] trim;
  logic red_en;
  logic clkout, div, up, dn, up2, dn2;
  real vctrl, i_net, theta;
  int nn, bb, tt, re, step_cycle, cycles, fd;
  real step_ps, tr0;
  string fname;
  kv_core u (.ref_clk(ref_clk), .n(n), .band(band), .trim(trim), .red_en(red_en), .en(1'b1),
             .pre_en(1'b0), .pre_step(1'b0), .bias_en(1'b1), .pre_sel(4'd8), .clkout(clkout),
             .div(div), .up(up), .dn(dn), .up2(up2), .dn2(dn2), .vctrl(vctrl), .i_net(i_net),
             .theta(theta));
  initial begin
    if (!$value$plusargs("n=%d", nn)) nn = 16;
    if (!$value$plusargs("band=%d", bb)) bb = 0;
    if (!$value$plusargs("trim=%d", tt)) tt = 160;
    if (!$value$plusargs("red_en=%d", re)) re = 1;
    if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 100.0;
    if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle = 400;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 530;
    if (!$value$plusargs("edges=%s", fname)) fname = "edges.txt";
    n = nn;
    band = bb;
    trim = tt;
    red_en = re;
    fd = $fopen(fname, "w");
    // the oscillator starts at theta = 0 at N fref: its first edge, which starts the divider's
    // first count, comes at Tref / N
    tr0 = 4000.0 / nn;
    #(tr0);
    for (int c = 0; c < cycles; c++) begin
      ref_clk = 1'b1;
      $fdisplay(fd, "r %.4f", $realtime);
      #(2000.0);
      ref_clk = 1'b0;
      if (c == step_cycle - 1) #(2000.0 - step_ps);
      else #(2000.0);
    end
    $fclose(fd);
    $finish;
  end
  always @(posedge div) $fdisplay(fd, "d %.4f", $realtime);
endmodule
