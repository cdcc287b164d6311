// Main pump: i = Iup(code) UP - Idn(code) DN (architecture, sections 2, 4 and 8).
// Iup and Idn are the up and down currents measured at the corner for each code in the table
// and each vctrl level; their difference is the pump's up/down mismatch. The DAC is not linear
// (design review, "also seen": the current per code falls about 12 % from code 60 to 255), so
// the table is Icp(code) as measured, linear in the code between measured codes (code 0 gives
// 0 A) and in vctrl between levels, held at the end levels beyond them. The currents are read
// at each change of UP, DN or the code, at that moment's vctrl. With bias_en = 0 there is no ib
// and no current.
// Parameter file pump.txt: lines "code vctrl_V Iup_A Idn_A".
`timescale 1ps/1fs
`include "kv_params.svh"
module kv_cp_main (
  input  logic       up, dn, bias_en,
  input  logic [7:0] trim,
  input  real        vctrl,
  output real        i_main,   // into vctrl, A
  output real        iup_now,  // present up and down currents at this code (for cp_aux)
  output real        idn_now
);
  localparam int NC = 32, NV = 16;
  int  codes [0:NC-1];
  real vcs [0:NV-1];
  real tu [0:NC-1][0:NV-1];
  real td [0:NC-1][0:NV-1];
  int  nc, nv;

  initial begin
    int fd, cd, ic, iv;
    real v, u, d;
    nc = 0;
    nv = 0;
    `KV_OPEN(fd, "pump.txt")
    while ($fscanf(fd, "%d %f %f %f", cd, v, u, d) == 4) begin
      ic = -1;
      iv = -1;
      for (int i = 0; i < nc; i++) if (codes[i] == cd) ic = i;
      for (int i = 0; i < nv; i++) if (vcs[i] > v - 1e-7 && vcs[i] < v + 1e-7) iv = i;
      if (ic < 0) begin codes[nc] = cd; ic = nc; nc++; end
      if (iv < 0) begin vcs[nv] = v; iv = nv; nv++; end
      tu[ic][iv] = u;
      td[ic][iv] = d;
    end
    $fclose(fd);
    for (int i = 1; i < nc; i++) if (codes[i] <= codes[i-1]) begin
      $display("FATAL: pump.txt: codes not ascending"); $finish;
    end
    for (int i = 1; i < nv; i++) if (vcs[i] <= vcs[i-1]) begin
      $display("FATAL: pump.txt: vctrl levels not ascending"); $finish;
    end
    i_main = 0.0;
    iup_now = 0.0;
    idn_now = 0.0;
  end

  // current of one side at (code, v): bilinear in the table
  function automatic real icp(input int side, input int cd, input real v);
    int j, a;
    real s, c0, c1, x0, x1;
    j = 0;
    if (v <= vcs[0]) begin j = 0; s = 0.0; end
    else if (v >= vcs[nv-1]) begin j = nv - 2; s = 1.0; end
    else begin
      while (v > vcs[j+1]) j++;
      s = (v - vcs[j]) / (vcs[j+1] - vcs[j]);
    end
    if (nv == 1) begin j = 0; s = 0.0; end
    // along the code: 0 at code 0, then the measured codes
    a = -1;
    for (int i = 0; i < nc; i++) if (codes[i] <= cd) a = i;
    if (a < 0) begin
      x0 = 0.0; c0 = 0.0; x1 = codes[0];
      c1 = side ? (1-s)*td[0][j] + s*td[0][(nv>1)?j+1:j] : (1-s)*tu[0][j] + s*tu[0][(nv>1)?j+1:j];
    end else if (a == nc - 1) begin
      return (side ? (1-s)*td[a][j] + s*td[a][(nv>1)?j+1:j] : (1-s)*tu[a][j] + s*tu[a][(nv>1)?j+1:j])
             * cd / codes[a];
    end else begin
      x0 = codes[a]; x1 = codes[a+1];
      c0 = side ? (1-s)*td[a][j] + s*td[a][(nv>1)?j+1:j] : (1-s)*tu[a][j] + s*tu[a][(nv>1)?j+1:j];
      c1 = side ? (1-s)*td[a+1][j] + s*td[a+1][(nv>1)?j+1:j] : (1-s)*tu[a+1][j] + s*tu[a+1][(nv>1)?j+1:j];
    end
    return c0 + (c1 - c0) * (cd - x0) / (x1 - x0);
  endfunction

  always @(up or dn or trim or bias_en) begin
    iup_now = bias_en ? icp(0, trim, vctrl) : 0.0;
    idn_now = bias_en ? icp(1, trim, vctrl) : 0.0;
    i_main = (up ? iup_now : 0.0) - (dn ? idn_now : 0.0);
  end
endmodule
