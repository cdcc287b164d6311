// Range-extension detector: state k and the mask (architecture, section 5; design review DR-5).
//   k: 0 -> +1 when a reference edge finds UP still high from the previous one (error past +2 pi);
//   k: +1 -> 0 at the first divided edge that finds UP low, and that edge is masked from the
//   detector (divm does not rise), so the next reference edge opens UP for 2 pi - e.
//   k = -1 mirrors this with DN and the reference edge. en = 0 or red_en = 0 forces k = 0.
//   up2 = (k = +1) and dn2 = (k = -1) drive the second pump.
// refm and divm follow ref and div through matched gates: the model gives both no delay.
`timescale 1ps/1fs
module kv_red (
  input  logic ref_i, div_i, up, dn, en, red_en,
  output logic refm, divm, up2, dn2,
  output int   k
);
  logic mask_r, mask_d;
  initial begin
    k = 0;
    refm = 1'b0;
    divm = 1'b0;
  end
  always @(posedge ref_i) begin
    mask_r = 1'b0;
    if (!(en && red_en)) k = 0;
    else if (k == 0 && up) k = 1;
    else if (k == -1 && !dn) begin
      k = 0;
      mask_r = 1'b1;
    end
    if (!mask_r) refm = 1'b1;
  end
  always @(negedge ref_i) refm = 1'b0;
  always @(posedge div_i) begin
    mask_d = 1'b0;
    if (!(en && red_en)) k = 0;
    else if (k == 0 && dn) k = -1;
    else if (k == 1 && !up) begin
      k = 0;
      mask_d = 1'b1;
    end
    if (!mask_d) divm = 1'b1;
  end
  always @(negedge div_i) divm = 1'b0;
  always @(en or red_en) if (!(en && red_en)) k = 0;
  assign up2 = (k == 1);
  assign dn2 = (k == -1);
endmodule
