// Self-checking model bench of Kavlin-Core (specification, rows settle, bandwidth, phase_margin,
// trim_accuracy, model_checks): the real logic (rtl/kavlin_ctrl, compiled as it is synthesised)
// around the real-number models of the analog blocks (kv_core). One scenario a run, by plusargs:
//   +scenario=0  start-up at +n (10..16) from power-on: run to LOCKED (or NO_BAND), then +hold
//                windows
//   +scenario=1  start-up at +n, LOCKED, +hold windows, then N written to +n2 at t0; run +after_ns
//   +scenario=2  start-up at +n, LOCKED, +hold windows, then the reference's phase advanced by
//                +step_cyc cycles over +step_len reference periods (3 pi: 1.5 over 3, as the
//                transistor step bench), red_en = 1 and manual = 0 (+red_off=1: red_en
//                written to 0 first, the fallback mode); run +after_ns
//   +scenario=3  start-up at +n with the reference at +fref_mhz (one no band can reach): run
//                +after_ns past the end of the band search
// +red_off=1 applies to every scenario: red_en = 0 (CTRL written to 0, manual = 0) from the
// power-on, during BIAS, in scenarios 0, 1 and 3; in scenario 2 once locked, before the step (as
// above). Without it the runs are as before (red_en = 1 from its reset value).
// +tmax_us bounds every run. The log (+log) holds one line an event: "s T state", "b T band",
// "t T trim", "p T pre_en pre_sel pre_step", "l T lock", "e T en", "k T up2 dn2",
// "r T theta vctrl" at each reference rising edge, "w T n2" (N written), "x T cyc" (step start),
// "d T dcount code taps" (the trim's results read from the registers once locked and held),
// "v T state" (pump current outside CLOSE, LOCK_WAIT and LOCKED: design review DR-4),
// "end T state lock". T in ps.
`timescale 1ps/1fs
module kv_model_tb;
  logic ref_clk = 1'b0, rst_n = 1'b1;
  logic sel = 1'b0, wr = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0, rdata;
  logic [4:0] n;
  logic [3:0] band, pre_sel, state;
  logic [7:0] trim;
  logic red_en, en, pre_en, pre_step, bias_en, lock, lol, no_band, trim_err;
  logic clkout, div, up, dn, up2, dn2;
  real vctrl, i_net, theta;
  int scenario, nn, n2, hold, fd, nviol, red_off;
  real fref, tref_ps, tmax, after_ns, step_cyc, step_len;
  real t_step_ps;
  string fname;
  bit stepping = 0;

  kavlin_ctrl u_ctrl (.ref_clk(ref_clk), .rst_n(rst_n), .div(div), .cp2_act(up2 | dn2),
    .sel(sel), .wr(wr), .addr(addr), .wdata(wdata), .rdata(rdata), .n(n), .band(band),
    .trim(trim), .red_en(red_en), .en(en), .pre_en(pre_en), .pre_step(pre_step),
    .bias_en(bias_en), .pre_sel(pre_sel), .lock(lock), .lol(lol), .no_band(no_band),
    .trim_err(trim_err), .state(state));
  kv_core u_core (.ref_clk(ref_clk), .n(n), .band(band), .trim(trim), .red_en(red_en), .en(en),
    .pre_en(pre_en), .pre_step(pre_step), .bias_en(bias_en), .pre_sel(pre_sel),
    .clkout(clkout), .div(div), .up(up), .dn(dn), .up2(up2), .dn2(dn2), .vctrl(vctrl),
    .i_net(i_net), .theta(theta));

  initial begin
    if (!$value$plusargs("scenario=%d", scenario)) scenario = 0;
    if (!$value$plusargs("n=%d", nn)) nn = 16;
    if (!$value$plusargs("n2=%d", n2)) n2 = 16;
    if (!$value$plusargs("hold=%d", hold)) hold = 8;
    if (!$value$plusargs("fref_mhz=%f", fref)) fref = 250.0;
    if (!$value$plusargs("tmax_us=%f", tmax)) tmax = 120.0;
    if (!$value$plusargs("after_ns=%f", after_ns)) after_ns = 4000.0;
    if (!$value$plusargs("step_cyc=%f", step_cyc)) step_cyc = 1.5;
    if (!$value$plusargs("step_len=%f", step_len)) step_len = 3.0;
    if (!$value$plusargs("log=%s", fname)) fname = "model.log";
    if (!$value$plusargs("red_off=%d", red_off)) red_off = 0;
    tref_ps = 1e6 / fref;
    t_step_ps = -1.0;
    nviol = 0;
    fd = $fopen(fname, "w");
  end

  // ---- reference: phase p(t) = fref (t - t0), plus step_cyc cycles spread linearly over
  // step_len periods from t_step; a rising edge where p crosses an integer
  initial begin : refgen
    real t0, tk, tk1, tn;
    int k;
    #1;
    t0 = 1000.0;
    k = 0;
    tk = t0;
    #(tk - $realtime);
    forever begin
      ref_clk = 1'b1;
      $fdisplay(fd, "r %.3f %.9f %.6f", $realtime, theta, vctrl);
      k = k + 1;
      tn = t0 + k * tref_ps;                      // the edge's nominal time
      if (t_step_ps >= 0.0 && tn > t_step_ps) begin
        // inside the ramp: fref (t - t0) + step_cyc (t - ts) / (step_len Tref) = k
        tk1 = (k * tref_ps + t0 + step_cyc * t_step_ps / step_len) / (1.0 + step_cyc / step_len);
        if (tk1 > t_step_ps + step_len * tref_ps) tk1 = tn - step_cyc * tref_ps;
      end else tk1 = tn;
      #((tk1 - tk) / 2.0);
      ref_clk = 1'b0;
      #((tk1 - tk) / 2.0);
      tk = tk1;
    end
  end

  // ---- register bus: one write on a rising reference edge
  task automatic bus_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    sel = 1'b1; wr = 1'b1; addr = a; wdata = d;
    @(negedge ref_clk);
    sel = 1'b0; wr = 1'b0;
  endtask

  // a read: address set on a falling edge, rdata registered on the next rising one
  task automatic bus_read(input logic [3:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    sel = 1'b1; wr = 1'b0; addr = a;
    @(negedge ref_clk);
    sel = 1'b0;
    d = rdata;
  endtask

  // LOCKED (or NO_BAND), +hold windows, then the trim's results from the register map
  // (dcount at 0xB, 0xC; the chosen code at 0xA; the trim and lock taps at 0xD): "d T dcount
  // code taps"
  task automatic wait_locked_hold();
    logic [7:0] d0, d1, ct, tp;
    wait (state == 4'd6 || state == 4'd7);
    repeat (hold * 256) @(posedge ref_clk);
    bus_read(4'hB, d0);
    bus_read(4'hC, d1);
    bus_read(4'hA, ct);
    bus_read(4'hD, tp);
    $fdisplay(fd, "d %.3f %0d %0d %0d", $realtime, {d1, d0}, ct, tp);
  endtask

  initial begin : scenario_run
    #10;
    rst_n = 1'b0;                                 // power-on reset
    #100;
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    if (nn != 16) bus_write(4'h0, 8'(nn));       // N during BIAS: taken at once
    if (red_off && scenario != 2) bus_write(4'h6, 8'h00);   // CTRL during BIAS: red_en = 0
    case (scenario)
      0: wait_locked_hold();
      1: begin
        wait_locked_hold();
        @(negedge ref_clk);
        $fdisplay(fd, "w %.3f %0d", $realtime, n2);
        bus_write(4'h0, 8'(n2));
        #(after_ns * 1000.0);
      end
      2: begin
        wait_locked_hold();
        if (red_off) bus_write(4'h6, 8'h00);     // CTRL: red_en = 0, manual = 0 (the fallback)
        @(negedge ref_clk);
        t_step_ps = $realtime + 1.0;
        $fdisplay(fd, "x %.3f %.4f", t_step_ps, step_cyc);
        #(after_ns * 1000.0);
      end
      3: begin
        wait (state == 4'd7 || state == 4'd3);
        #(after_ns * 1000.0);
      end
      default: ;
    endcase
    $fdisplay(fd, "end %.3f %0d %0d %0d", $realtime, state, lock, nviol);
    $fclose(fd);
    $finish;
  end

  initial begin
    #(tmax * 1e6);
    $fdisplay(fd, "end %.3f %0d %0d %0d timeout", $realtime, state, lock, nviol);
    $fclose(fd);
    $finish;
  end

  // ---- event log
  always @(state) $fdisplay(fd, "s %.3f %0d", $realtime, state);
  always @(band) $fdisplay(fd, "b %.3f %0d", $realtime, band);
  always @(trim) $fdisplay(fd, "t %.3f %0d", $realtime, trim);
  always @(pre_en or pre_sel or pre_step) $fdisplay(fd, "p %.3f %0d %0d %0d", $realtime, pre_en, pre_sel, pre_step);
  always @(lock) $fdisplay(fd, "l %.3f %0d", $realtime, lock);
  always @(en) $fdisplay(fd, "e %.3f %0d", $realtime, en);
  always @(up2 or dn2) $fdisplay(fd, "k %.3f %0d %0d", $realtime, up2, dn2);
  // DR-4: no pump current unless the loop is closed (CLOSE, LOCK_WAIT, LOCKED)
  always @(i_net) if (i_net != 0.0 && !(state == 4'd4 || state == 4'd5 || state == 4'd6)) begin
    nviol = nviol + 1;
    if (nviol <= 10) $fdisplay(fd, "v %.3f %0d", $realtime, state);
  end
endmodule
