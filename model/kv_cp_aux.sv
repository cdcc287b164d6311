// Second pump: i = Iaux_up k(+1) - Iaux_dn k(-1) (architecture, sections 5 and 8).
// cp_aux mirrors cp_main's trimmed gate biases, so its current is cp_main's present current at
// the code times the ratio measured at the corner (code 160, each vctrl level; linear in vctrl
// between levels, held beyond them).
// Parameter file aux.txt: lines "vctrl_V ratio_up ratio_dn".
`timescale 1ps/1fs
`include "kv_params.svh"
module kv_cp_aux (
  input  logic up2, dn2,
  input  real  iup_main, idn_main,   // cp_main's present up and down currents at this code
  input  real  vctrl,
  output real  i_aux                 // into vctrl, A
);
  localparam int NV = 16;
  real vcs [0:NV-1];
  real ru [0:NV-1];
  real rd [0:NV-1];
  int  nv;
  initial begin
    int fd;
    real v, u, d;
    nv = 0;
    `KV_OPEN(fd, "aux.txt")
    while ($fscanf(fd, "%f %f %f", v, u, d) == 3) begin
      vcs[nv] = v; ru[nv] = u; rd[nv] = d; nv++;
    end
    $fclose(fd);
    if (nv == 0) begin $display("FATAL: aux.txt is empty"); $finish; end
    i_aux = 0.0;
  end
  function automatic real ratio(input int side, input real v);
    int j;
    real s;
    if (nv == 1 || v <= vcs[0]) return side ? rd[0] : ru[0];
    if (v >= vcs[nv-1]) return side ? rd[nv-1] : ru[nv-1];
    j = 0;
    while (v > vcs[j+1]) j++;
    s = (v - vcs[j]) / (vcs[j+1] - vcs[j]);
    return side ? (1-s)*rd[j] + s*rd[j+1] : (1-s)*ru[j] + s*ru[j+1];
  endfunction
  always @(up2 or dn2 or iup_main or idn_main)
    i_aux = (up2 ? ratio(0, vctrl) * iup_main : 0.0) - (dn2 ? ratio(1, vctrl) * idn_main : 0.0);
endmodule
