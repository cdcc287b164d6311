// Oscillator: ring, bank and buffer as a tuning table (architecture, sections 4 and 8; design
// review RV-1).
//   theta += f(band, vctrl) dt      phase in cycles, f from the measured table of the corner
//   an output edge where theta crosses an integer, placed by interpolation inside the step
// The table holds, for each band, f at the vctrl levels the bench measured (seven or more over
// 0.20 to 0.50 V for each band the loop can lock in, the three search taps for every band).
// Between levels f is a monotone cubic (Fritsch-Carlson) through the points, never one slope:
// the curve is S-shaped (RV-1), and Kvco is the local slope of this interpolant. Beyond the
// measured levels f continues with the end point's slope.
// Steps: theta advances at every update of vctrl (the filter's steps and events, counted by
// nupd) by the trapezoid of f over the step; the crossings that fall before the filter's next
// step at the latest (t_next) are placed at (k - theta) / f from the step's start and
// scheduled, so every crossing is placed at the last update before it.
// Parameter file osc.txt: lines "band vctrl_V f_Hz", ascending vctrl within a band.
`timescale 1ps/1fs
`include "kv_params.svh"
module kv_osc (
  input  logic [3:0] band,
  input  real        vctrl,
  input  int         nupd,
  input  real        t_next,
  output logic       clk,
  output real        theta
);
  localparam int NMAX = 32;
  real tv [0:15][0:NMAX-1];   // vctrl levels, V
  real tf [0:15][0:NMAX-1];   // f, Hz
  real tm [0:15][0:NMAX-1];   // Fritsch-Carlson slopes, Hz/V
  int  tn [0:15];
  real t_last, f_last, k_sched;

  // monotone cubic slopes of one band's points
  task automatic slopes(input int b);
    real h0, h1, d0, d1, w1, w2;
    int n;
    n = tn[b];
    if (n == 1) begin tm[b][0] = 0.0; return; end
    tm[b][0] = (tf[b][1] - tf[b][0]) / (tv[b][1] - tv[b][0]);
    tm[b][n-1] = (tf[b][n-1] - tf[b][n-2]) / (tv[b][n-1] - tv[b][n-2]);
    for (int i = 1; i < n - 1; i++) begin
      h0 = tv[b][i] - tv[b][i-1];
      h1 = tv[b][i+1] - tv[b][i];
      d0 = (tf[b][i] - tf[b][i-1]) / h0;
      d1 = (tf[b][i+1] - tf[b][i]) / h1;
      if (d0 * d1 <= 0.0) tm[b][i] = 0.0;
      else begin
        w1 = 2.0 * h1 + h0;
        w2 = h1 + 2.0 * h0;
        tm[b][i] = (w1 + w2) / (w1 / d0 + w2 / d1);
      end
    end
  endtask

  // f(band, v): the interpolant of the measured table
  function automatic real f_of(input int b, input real v);
    int n, i;
    real h, s;
    n = tn[b];
    if (n == 0) begin
      $display("FATAL: kv_osc: band %0d was not measured at this corner", b);
      $finish;
    end
    if (v <= tv[b][0]) return tf[b][0] + tm[b][0] * (v - tv[b][0]);
    if (v >= tv[b][n-1]) return tf[b][n-1] + tm[b][n-1] * (v - tv[b][n-1]);
    i = 0;
    while (v > tv[b][i+1]) i++;
    h = tv[b][i+1] - tv[b][i];
    s = (v - tv[b][i]) / h;
    return (2*s*s*s - 3*s*s + 1) * tf[b][i] + (s*s*s - 2*s*s + s) * h * tm[b][i]
         + (-2*s*s*s + 3*s*s) * tf[b][i+1] + (s*s*s - s*s) * h * tm[b][i+1];
  endfunction

  initial begin
    int fd, b;
    real v, f;
    for (int i = 0; i < 16; i++) tn[i] = 0;
    `KV_OPEN(fd, "osc.txt")
    while ($fscanf(fd, "%d %f %f", b, v, f) == 3) begin
      tv[b][tn[b]] = v;
      tf[b][tn[b]] = f;
      tn[b] = tn[b] + 1;
    end
    $fclose(fd);
    for (int i = 0; i < 16; i++) if (tn[i] > 0) slopes(i);
    clk = 1'b0;
    theta = 0.0;
    k_sched = 0.0;
    t_last = 0.0;
    f_last = -1.0;
  end

  // one step: advance theta to now, place the crossings within the horizon
  task automatic update();
    real t, f, d;
    t = $realtime * 1e-12;
    f = f_of(band, vctrl);
    if (f <= 0.0) begin
      $display("FATAL: kv_osc: f = %g Hz at band %0d, vctrl %g V", f, band, vctrl);
      $finish;
    end
    if (f_last < 0.0) f_last = f;
    theta = theta + 0.5 * (f + f_last) * (t - t_last);
    t_last = t;
    f_last = f;
    while ((k_sched + 1.0 - theta) <= f * (t_next - t)) begin
      d = (k_sched + 1.0 - theta) / f;
      if (d < 0.0) d = 0.0;
      clk <= #(d * 1e12) 1'b1;
      clk <= #((d + 0.5 / f) * 1e12) 1'b0;
      k_sched = k_sched + 1.0;
    end
  endtask

  always @(nupd or band) update();
endmodule
