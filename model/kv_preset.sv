// Preset: buffered tap of the ladder with the trim step (architecture, sections 2 and 4; design
// review DR-6, DR-7).
//   v_pre = tap(pre_sel) + pre_step * Vstep, reached with the measured settling (first order,
//   time constant tau_pre: the filter applies it while pre_en = 1)
// The ladder is linear in the tap index: tap(i) runs through the taps measured at the corner
// (1, 8, 14), linear between them and beyond them with the nearer segment's slope. Vstep is the
// step measured at the corner, ib (Rstep + Rsc).
// Parameter file preset.txt: "tap1_V tap8_V tap14_V step_V tau_s".
`timescale 1ps/1fs
`include "kv_params.svh"
module kv_preset (
  input  logic       pre_en, pre_step,
  input  logic [3:0] pre_sel,
  output real        v_pre,
  output real        tau_pre
);
  real t1, t8, t14, vstep;
  initial begin
    int fd;
    `KV_OPEN(fd, "preset.txt")
    if ($fscanf(fd, "%f %f %f %f %f", t1, t8, t14, vstep, tau_pre) != 5) begin
      $display("FATAL: preset.txt"); $finish;
    end
    $fclose(fd);
  end
  function automatic real tap(input int i);
    if (i <= 8) return t1 + (t8 - t1) * (i - 1) / 7.0;
    return t8 + (t14 - t8) * (i - 8) / 6.0;
  endfunction
  always @(*) v_pre = tap(pre_sel) + (pre_step ? vstep : 0.0);
endmodule
