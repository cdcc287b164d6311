// Loop filter: R in series with C1, C2 across, the corner's R, C1, C2 (architecture, sections 3
// and 8). Driven by the net pump current i, constant between events, a step of length dt is exact:
//   Ct = C1 + C2, tau = R C1 C2 / Ct, vs = (C1 v1 + C2 vctrl) / Ct, vd = vctrl - v1
//   vs += i dt / Ct;  vd = vd_inf + (vd - vd_inf) e^(-dt/tau),  vd_inf = i R C1 / Ct
//   vctrl = vs + vd C1 / Ct;  v1 = vs - vd C2 / Ct
// A step ends at every change of i, of the preset's state, and at least every TICK seconds
// (TICK_HELD while the preset holds vctrl and the pumps are off); nupd counts the steps and
// t_next is the latest time of the next one (the oscillator steps with them).
// While pre_en = 1 the preset's buffer holds vctrl: vctrl = v_pre + (vctrl - v_pre) e^(-dt/tau_pre)
// (its measured settling), and C1 follows through R: v1 += (vctrl_mean - v1)(1 - e^(-dt/(R C1))).
// Parameter file lpf.txt: "R_ohm C1_F C2_F"; +v0=V starts vctrl and v1 at V (else 0 V).
`timescale 1ps/1fs
`include "kv_params.svh"
module kv_lpf #(parameter real TICK = 100e-12, parameter real TICK_HELD = 2e-9) (
  input  real  i_main, i_aux,
  input  logic pre_en,
  input  real  v_pre, tau_pre,
  output real  vctrl,
  output real  v1,
  output int   nupd,
  output real  t_next
);
  real R, C1, C2, Ct, tau, i_held, t_last;
  logic held;
  initial begin
    int fd;
    real v0;
    `KV_OPEN(fd, "lpf.txt")
    if ($fscanf(fd, "%f %f %f", R, C1, C2) != 3) begin $display("FATAL: lpf.txt"); $finish; end
    $fclose(fd);
    Ct = C1 + C2;
    tau = R * C1 * C2 / Ct;
    if (!$value$plusargs("v0=%f", v0)) v0 = 0.0;
    vctrl = v0;
    v1 = v0;
    i_held = 0.0;
    t_last = 0.0;
    held = 1'b0;
    nupd = 0;
    t_next = TICK;
  end

  task automatic advance();
    real t, dt, vs, vd, vdi, vold, a;
    t = $realtime * 1e-12;
    dt = t - t_last;
    if (dt > 0.0) begin
      if (held) begin
        vold = vctrl;
        vctrl = v_pre + (vctrl - v_pre) * $exp(-dt / tau_pre);
        a = 1.0 - $exp(-dt / (R * C1));
        v1 = v1 + (0.5 * (vold + vctrl) - v1) * a;
      end else begin
        vs = (C1 * v1 + C2 * vctrl) / Ct;
        vd = vctrl - v1;
        vs = vs + i_held * dt / Ct;
        vdi = i_held * R * C1 / Ct;
        vd = vdi + (vd - vdi) * $exp(-dt / tau);
        vctrl = vs + vd * C1 / Ct;
        v1 = vs - vd * C2 / Ct;
      end
    end
    t_last = t;
  endtask

  // after a step: the latest time of the next one, then the oscillator is told
  task automatic notify();
    t_next = t_last + (held ? TICK_HELD : TICK);
    nupd = nupd + 1;
  endtask

  always @(i_main or i_aux or pre_en or v_pre) begin
    advance();
    i_held = i_main + i_aux;
    held = pre_en;
    notify();
  end
  always begin
    #(TICK * 1e12);
    if (!held || $realtime * 1e-12 >= t_next - 1e-15) begin
      advance();
      notify();
    end
  end
endmodule
