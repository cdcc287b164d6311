// Kavlin-Core analog loop as real-number models (architecture, sections 1 and 8): the parent of
// the block models, with the ports of the transistor parent's logic side. The reference enters
// the range-extension detector, the divided clock is the divider's output.
`timescale 1ps/1fs
module kv_core #(parameter real TICK = 100e-12) (
  input  logic       ref_clk,
  input  logic [4:0] n,
  input  logic [3:0] band,
  input  logic [7:0] trim,
  input  logic       red_en, en, pre_en, pre_step, bias_en,
  input  logic [3:0] pre_sel,
  output logic       clkout, div, up, dn, up2, dn2,
  output real        vctrl, i_net, theta
);
  logic refm, divm;
  int   k, nupd;
  real  i_main, i_aux, iup_now, idn_now, v_pre, tau_pre, v1, t_next;
  kv_red     u_red (.ref_i(ref_clk), .div_i(div), .up(up), .dn(dn), .en(en), .red_en(red_en),
                    .refm(refm), .divm(divm), .up2(up2), .dn2(dn2), .k(k));
  kv_pfd     u_pfd (.refm(refm), .divm(divm), .en(en), .up(up), .dn(dn));
  kv_cp_main u_cp  (.up(up), .dn(dn), .bias_en(bias_en), .trim(trim), .vctrl(vctrl),
                    .i_main(i_main), .iup_now(iup_now), .idn_now(idn_now));
  kv_cp_aux  u_aux (.up2(up2), .dn2(dn2), .iup_main(iup_now), .idn_main(idn_now), .vctrl(vctrl),
                    .i_aux(i_aux));
  kv_preset  u_pre (.pre_en(pre_en), .pre_step(pre_step), .pre_sel(pre_sel), .v_pre(v_pre),
                    .tau_pre(tau_pre));
  kv_lpf #(.TICK(TICK)) u_lpf (.i_main(i_main), .i_aux(i_aux), .pre_en(pre_en), .v_pre(v_pre),
                    .tau_pre(tau_pre), .vctrl(vctrl), .v1(v1), .nupd(nupd),
                    .t_next(t_next));
  kv_osc     u_osc (.band(band), .vctrl(vctrl), .nupd(nupd), .t_next(t_next), .clk(clkout),
                    .theta(theta));
  kv_div     u_div (.clk(clkout), .n(n), .div(div));
  assign i_net = i_main + i_aux;
endmodule
