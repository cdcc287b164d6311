`timescale 1ns / 1ps
// act_catch: second-pump activity (cp2_act = up2 | dn2, asynchronous) seen on the reference
// clock. The level goes through a two-flop synchroniser; a toggle flop clocked by cp2_act's rising
// edge, synchronised the same way, also catches a pulse shorter than a reference period.
// `seen` is high for every cycle in which either shows activity.
module act_catch (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic cp2_act,
  output logic seen
);
  logic tog, tog_s, tog_p, lvl_s;
  always_ff @(posedge cp2_act or negedge rst_n)
    if (!rst_n) tog <= 1'b0;
    else        tog <= ~tog;

  sync2 u_lvl (.clk(ref_clk), .rst_n(rst_n), .d(cp2_act), .q(lvl_s));
  sync2 u_tog (.clk(ref_clk), .rst_n(rst_n), .d(tog),     .q(tog_s));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) tog_p <= 1'b0;
    else        tog_p <= tog_s;

  assign seen = lvl_s | (tog_s ^ tog_p);
endmodule
