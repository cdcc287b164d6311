// Detector: two flip-flops with a reset (architecture, sections 2 and 8; design review DR-4).
//   UP set by a reference edge (refm), DN by a divided edge (divm); both cleared the measured
//   reset pulse after both are set. en = 0 holds both in reset.
// Parameter file pfd.txt: the reset pulse, s (overlap of UP and DN at VDD/2, measured at the
// corner with the pumps' switches as load).
`timescale 1ps/1fs
`include "kv_params.svh"
module kv_pfd (
  input  logic refm, divm, en,
  output logic up, dn
);
  real t_rst;
  initial begin
    int fd;
    `KV_OPEN(fd, "pfd.txt")
    if ($fscanf(fd, "%f", t_rst) != 1) begin $display("FATAL: pfd.txt"); $finish; end
    $fclose(fd);
    up = 1'b0;
    dn = 1'b0;
  end
  always @(posedge refm) if (en) up = 1'b1;
  always @(posedge divm) if (en) dn = 1'b1;
  wire both = up & dn;
  always @(posedge both) begin
    #(t_rst * 1e12);
    up = 1'b0;
    dn = 1'b0;
  end
  always @(en) if (!en) begin up = 1'b0; dn = 1'b0; end
endmodule
