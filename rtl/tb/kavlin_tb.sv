// kavlin_tb: self-checking bench of the Kavlin-Core logic (kavlin_ctrl and its submodules).
//
// The analog side is a behavioural model in this file: a 16-band oscillator with an S-shaped
// tuning curve (bands 12 % apart, about +-15 % over the 0.20 to 0.50 V window, the shape of the
// design review's RV-1), the preset's taps and trim step, the divider (a new N at its own
// terminal count) and an ideal loop that, once the preset is released and en is high, pulls in
// after T_PULL if the chosen band reaches N * fref and then puts the divided edge on the rising
// reference edge at a phase phi0 with per-edge jitter. The bench can also command the divided
// clock directly: locked at a phase (DR-9), 0.3 % slow (case 5), a 3 pi step with second-pump
// activity (case 2), a dead loop (the timeout) and an oscillator that no band can bring to the
// target (NO_BAND).
//
// Stimuli from tests/cases (plusarg +cases=DIR): logic_regs.vec (register writes, refused
// writes, read-backs) and logic_nwrites.vec (N written in every sequencer state, case 4).
// Each failed check prints "FAIL <name>: ..."; the bench ends with "failures = N".
`timescale 1ps/1fs
module kavlin_tb;
  // ---------------------------------------------------------------- modelled analog side
  localparam real TREF    = 4000.0;      // ps
  localparam real FREF    = 250.0e6;
  localparam real VDD     = 0.70;
  // trim step ib * (Rstep + Rsc): about 4 taps (77 mV) at the design's TRIM_P of 107000, scaled
  // with the design's TRIM_P_DEFAULT so that the codes stay near 200 to 245 whatever it is set to
  real    dv_step = 0.077;
  localparam real VLO     = 0.20, VHI = 0.50;   // control window
  localparam real T_PULL  = 1.0e6;       // ps: pull-in of the ideal loop after closing
  integer trim_p_def = 107000;           // the design's TRIM_P_DEFAULT, read at time 0
  real    chord_taps = 2.0;              // the design's CHORD_TAPS, read at time 0

  real    fscale  = 1.0;                 // 0.45 or 4.0: a reference no band reaches
  real    phi0    = 0.0;                 // ps, divided edge after the rising reference edge
  real    jit     = 10.0;                // ps, uniform +-jit on every divided edge in lock
  real    phi_x   = 0.0;                 // ps, extra lag of a reference phase step (case 2)
  real    step_amp = 6000.0;             // ps, its size at the step (6000 ps = 1.5 periods, 3 pi)
  real    t_step  = 0.0;
  bit     step_on = 0;
  bit     force_lock = 0;                // divided clock locked whatever the logic does (DR-9)
  bit     force_slow = 0;                // divided clock 0.3 % slow (case 5)
  bit     loop_dead  = 0;                // the loop never pulls in (LOCK_WAIT timeout)
  integer seed = 20261222;

  // ---------------------------------------------------------------- DUT
  logic       ref_clk = 1'b0, rst_n, div = 1'b0, cp2_act = 1'b0;   // rst_n falls at 1 ps
  logic       sel = 1'b0, wr = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  wire  [7:0] rdata, trim;
  wire  [4:0] n;
  wire  [3:0] band, pre_sel, state;
  wire        red_en, en, pre_en, pre_step, bias_en, lock, lol, no_band, trim_err;

  kavlin_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .div(div), .cp2_act(cp2_act), .sel(sel), .wr(wr),
    .addr(addr), .wdata(wdata), .rdata(rdata), .n(n), .band(band), .trim(trim),
    .red_en(red_en), .en(en), .pre_en(pre_en), .pre_step(pre_step), .bias_en(bias_en),
    .pre_sel(pre_sel), .lock(lock), .lol(lol), .no_band(no_band), .trim_err(trim_err),
    .state(state));

  localparam logic [3:0] S_BIAS = 0, S_PRESET = 1, S_BAND = 2, S_TRIM = 3, S_CLOSE = 4,
                         S_LOCK_WAIT = 5, S_LOCKED = 6, S_NO_BAND = 7;
  localparam logic [3:0] A_N = 0, A_BAND = 1, A_TRIM = 2, A_TP0 = 3, A_TP1 = 4, A_TP2 = 5,
                         A_CTRL = 6, A_STAT = 7, A_STATE = 8, A_CHB = 9, A_CHT = 10,
                         A_DC0 = 11, A_DC1 = 12, A_TAPS = 13, A_WIN = 14, A_ID = 15;

  // ---------------------------------------------------------------- clock, counters
  always #(TREF / 2) ref_clk = ~ref_clk;         // rising edges at 2000 + 4000 k ps
  integer cyc = 0;
  realtime t_neg = -1.0;
  always @(posedge ref_clk) cyc <= cyc + 1;
  always @(negedge ref_clk) t_neg = $realtime;

  // ---------------------------------------------------------------- failures
  integer failures = 0;
  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %s (t = %0.3f us, cycle %0d, state %0d)", what, $realtime / 1.0e6, cyc, state);
  endtask

  function automatic real urand();               // 0 .. 1, from the fixed seed
    integer r;
    r = $random(seed);
    return (r & 32'h7fffffff) / 2147483648.0;
  endfunction

  // ---------------------------------------------------------------- oscillator model
  function automatic real vtap(input int i);
    return (0.28 + 0.0275 * i) * VDD;
  endfunction
  function automatic real fvco(input int b, input real v);   // Hz
    return fscale * 1.30e9 * $pow(1.12, b) * (1.0 + 0.16 * $tanh((v - 0.35) / 0.09));
  endfunction
  function automatic bit reach(input int b, input int nn);
    return fvco(b, VLO) <= nn * FREF && nn * FREF <= fvco(b, VHI);
  endfunction

  // loop model, evaluated each reference cycle
  localparam int L_OPEN = 0, L_PULL = 1, L_LOCK = 2, L_RAIL = 3;
  integer  lmode = L_OPEN;
  real     vhold = 0.35;                 // vctrl while the preset holds it (or as released)
  real     fv = 1.0e9;                   // oscillator frequency, Hz
  realtime t_pull_end = 0.0;
  integer  n_last = 16, band_last = 0;
  always @(posedge ref_clk) if (!force_lock) begin
    if (pre_en) vhold = vtap(pre_sel) + (pre_step ? dv_step : 0.0);
    if (!(en && !pre_en)) begin
      lmode = L_OPEN;
      fv = fvco(band, vhold);
    end else begin
      if (lmode == L_OPEN || n != n_last || band != band_last) begin
        if (loop_dead) begin
          lmode = L_RAIL; fv = fvco(band, vhold);
        end else if (reach(band, n)) begin
          if (lmode == L_OPEN) fv = fvco(band, vhold);     // else the oscillator stays put
          lmode = L_PULL; t_pull_end = $realtime + T_PULL;
        end else begin
          lmode = L_RAIL;
          fv = (n * FREF > fvco(band, VHI)) ? fvco(band, VHI) : fvco(band, VLO);
        end
      end else if (lmode == L_PULL && $realtime >= t_pull_end) begin
        lmode = L_LOCK; fv = n * FREF;
      end
    end
    n_last = n; band_last = band;
  end

  // divided clock: free-running at fv / n, or on the rising reference edge + phase
  integer  kdiv = 0;
  bit      was_locked = 0;
  realtime t_last = 0.0;
  initial begin : divgen
    real tn, ph;
    integer k;
    forever begin
      if (force_slow) begin
        tn = t_last + TREF / 0.997;
        was_locked = 0;
      end else if (force_lock || lmode == L_LOCK) begin
        ph = phi0 + (2.0 * urand() - 1.0) * jit;
        if (step_on) begin
          phi_x = step_amp * $exp(-($realtime - t_step) / 200.0e3);
          if (phi_x < 1.0 && phi_x > -1.0) begin phi_x = 0.0; step_on = 0; end
          ph = ph + phi_x;
        end
        if (!was_locked) begin
          k = $rtoi(($realtime + 500.0 - 2000.0 - ph) / TREF) + 1;
          kdiv = k;
        end else kdiv = kdiv + 1;
        tn = 2000.0 + TREF * kdiv + ph;
        was_locked = 1;
      end else begin
        tn = t_last + 1.0e12 * n / fv;
        was_locked = 0;
      end
      if (tn < $realtime + 10.0) tn = $realtime + 10.0;
      #(tn - $realtime) div = 1'b1;
      t_last = $realtime;
      #(400.0) div = 1'b0;
    end
  end

  // ---------------------------------------------------------------- monitors
  integer v_en_preen = 0, v_en_state = 0, v_n_edge = 0, v_en_edge = 0, v_lock_state = 0,
          v_bias = 0, v_noband = 0, v_state = 0;
  integer lock_rises = 0, preset_entries = 0, band_entries = 0, trim_entries = 0;
  logic [3:0] st_prev = 4'd0;
  always @(posedge ref_clk) if (rst_n) begin      // values before this edge's updates
    if (en && pre_en) v_en_preen = v_en_preen + 1;                         // DR-4
    if (en && !(state == S_CLOSE || state == S_LOCK_WAIT || state == S_LOCKED))
      v_en_state = v_en_state + 1;                                         // DR-4: pumps only closed
    if (lock !== (state == S_LOCKED)) v_lock_state = v_lock_state + 1;
    if (state == S_BIAS && (en || pre_en)) v_bias = v_bias + 1;
    if (state != S_BIAS && !bias_en) v_bias = v_bias + 1;
    if (state == S_NO_BAND && (en || !pre_en || !no_band)) v_noband = v_noband + 1;
    if (state > S_NO_BAND) v_state = v_state + 1;
  end
  bit trace = 0;
  initial trace = $test$plusargs("trace");
  always @(state) if (trace) $display("    [%0d] state %0d (lock %b lol %b en %b pre_en %b band %0d n %0d)", cyc, state, lock, lol, en, pre_en, band, n);
  always @(state) begin
    if (state == S_PRESET && st_prev != S_PRESET) preset_entries = preset_entries + 1;
    if (state == S_BAND && st_prev != S_BAND) band_entries = band_entries + 1;
    if (state == S_TRIM && st_prev != S_TRIM) trim_entries = trim_entries + 1;
    st_prev = state;
  end
  integer lock_rise_cyc = 0;
  always @(posedge lock) begin lock_rises = lock_rises + 1; lock_rise_cyc = cyc; end
  always @(n) if (rst_n && !(ref_clk === 1'b0 && $realtime == t_neg)) v_n_edge = v_n_edge + 1;
  always @(posedge en) if (!(ref_clk === 1'b0 && $realtime == t_neg)) v_en_edge = v_en_edge + 1;
  integer en_rises = 0;
  always @(posedge en) en_rises = en_rises + 1;

  // ---------------------------------------------------------------- bus
  task automatic bus_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk); sel = 1'b1; wr = 1'b1; addr = a; wdata = d;
    @(negedge ref_clk); sel = 1'b0; wr = 1'b0;
  endtask
  task automatic bus_read(input logic [3:0] a, output logic [7:0] d);
    @(negedge ref_clk); sel = 1'b1; wr = 1'b0; addr = a;
    @(negedge ref_clk); sel = 1'b0; d = rdata;
  endtask
  task automatic expect_reg(input logic [3:0] a, input logic [7:0] exp, input logic [7:0] mask,
                            input string what);
    logic [7:0] d;
    bus_read(a, d);
    if ((d & mask) !== (exp & mask))
      fail($sformatf("%s: register %0d reads %02h, expected %02h (mask %02h)", what, a, d, exp, mask));
  endtask

  // ---------------------------------------------------------------- waits (all bounded)
  task automatic wait_state(input logic [3:0] s, input integer max_cyc, input string what,
                            output bit ok);
    integer i;
    ok = 0;
    for (i = 0; i < max_cyc && !ok; i++) begin
      if (state == s) ok = 1;
      else begin @(posedge ref_clk); #1; end
    end
    if (!ok && state == s) ok = 1;
    if (!ok) fail($sformatf("%s: state %0d not reached within %0d cycles", what, s, max_cyc));
  endtask
  task automatic wait_cycles(input integer k);
    repeat (k) @(posedge ref_clk);
    #1;
  endtask

  // ---------------------------------------------------------------- expected band and trim
  function automatic real cnt(input int b, input real v, input int nn, input real cycles);
    return fvco(b, v) / nn * cycles * TREF * 1.0e-12;
  endfunction

  integer trim_p_now = 107000;

  // The trim as the design does it, on this model, for N = nn: the band nearest the target at
  // tap 8, the lock tap predicted piecewise linear through taps 1, 8, 14, the trim tap CHORD_TAPS
  // below it, the dcount of two 4096-cycle counts, and the code TRIM_P / dcount.
  function automatic int model_band(input int nn);
    int  bb, best;
    real e, ebest;
    best = 0; ebest = 1.0e9;
    for (bb = 0; bb < 16; bb++) begin
      e = cnt(bb, vtap(8), nn, 256.0) - 256.0; if (e < 0) e = -e;
      if (e < ebest) begin ebest = e; best = bb; end
    end
    return best;
  endfunction
  function automatic real model_pred(input int b, input int nn);
    real c1, c8, c14;
    c1 = cnt(b, vtap(1), nn, 256.0); c8 = cnt(b, vtap(8), nn, 256.0);
    c14 = cnt(b, vtap(14), nn, 256.0);
    if (256.0 <= c8) return 1.0 + 7.0 * (256.0 - c1) / (c8 - c1);
    else             return 8.0 + 6.0 * (256.0 - c8) / (c14 - c8);
  endfunction
  function automatic real model_dcount(input int b, input int tt, input int nn);
    return cnt(b, vtap(tt) + dv_step, nn, 4096.0) - cnt(b, vtap(tt), nn, 4096.0);
  endfunction
  // the modelled code of a start-up at N = nn with the constant tp (the design's rule)
  function automatic real model_code(input int nn, input integer tp);
    int  b, tt;
    real pred;
    b = model_band(nn);
    pred = model_pred(b, nn);
    tt = $rtoi(pred - chord_taps + 0.5);
    if (tt < 0) tt = 0;
    return tp / model_dcount(b, tt, nn);
  endfunction

  // A start-up that ended LOCKED: band nearest the target, prediction, tap, dcount and code
  // against this model for the N now set (the trim of the final N).
  task automatic check_trim(input string what);
    logic [7:0] chb, cht, dc0, dc1, taps, st;
    integer     nn, b, best, tt, lt, dci, code_int;
    real        pred, dcm, codem, e, ebest;
    nn = n;
    bus_read(A_CHB, chb); bus_read(A_CHT, cht); bus_read(A_DC0, dc0); bus_read(A_DC1, dc1);
    bus_read(A_TAPS, taps); bus_read(A_STAT, st);
    b = chb; tt = taps[3:0]; lt = taps[7:4]; dci = $signed({dc1, dc0});
    // band: nearest count to the target at tap 8 (counts +-1 quantisation)
    best = model_band(nn);
    ebest = cnt(best, vtap(8), nn, 256.0) - 256.0; if (ebest < 0) ebest = -ebest;
    e = cnt(b, vtap(8), nn, 256.0) - 256.0; if (e < 0) e = -e;
    if (e > ebest + 1.0)
      fail($sformatf("%s: band %0d chosen, the nearest is %0d (N %0d)", what, b, best, nn));
    if (band !== chb[3:0]) fail($sformatf("%s: band output %0d, chosen %0d", what, band, b));
    // predicted lock tap from the three counts, piecewise linear
    pred = model_pred(b, nn);
    e = lt - pred; if (e < 0) e = -e;
    if (e > 0.6) fail($sformatf("%s: lock tap %0d, predicted %0.2f", what, lt, pred));
    e = tt - (pred - chord_taps); if (e < 0) e = -e;
    if (e > 0.6) fail($sformatf("%s: trim tap %0d, expected near %0.2f", what, tt, pred - chord_taps));
    // dcount and code
    dcm = model_dcount(b, tt, nn);
    e = dci - dcm; if (e < 0) e = -e;
    if (e > 2.0) fail($sformatf("%s: dcount %0d, modelled %0.1f", what, dci, dcm));
    codem = trim_p_now / dcm;
    e = cht - codem; if (e < 0) e = -e;
    if (codem < 15.0 || codem > 256.0) begin      // out of 16..255: trim_err and code 160
      if (!st[3] || cht != 8'd160)
        fail($sformatf("%s: modelled code %0.2f out of range, trim_err %b code %0d", what, codem, st[3], cht));
    end else if (e > 1.0)
      fail($sformatf("%s: trim code %0d, the modelled dcount %0.1f implies %0.2f (N %0d)",
                     what, cht, dcm, codem, nn));
    else if (st[3]) fail($sformatf("%s: trim_err set", what));
    if (dci > 0) begin
      code_int = (trim_p_now + dci / 2) / dci;
      if (code_int >= 16 && code_int <= 255 && cht != code_int)
        fail($sformatf("%s: trim code %0d, round(TRIM_P / %0d) = %0d", what, cht, dci, code_int));
    end
    if (trim !== cht) fail($sformatf("%s: trim output %0d, chosen %0d", what, trim, cht));
    $display("  %s: N %0d band %0d (nearest %0d) lock tap %0d (%0.2f) trim tap %0d dcount %0d (model %0.1f) code %0d (model %0.2f)",
             what, nn, b, best, lt, pred, tt, dci, dcm, cht, codem);
  endtask

  // wait for LOCKED and check the start-up
  task automatic startup_done(input string what, input integer max_cyc);
    bit ok;
    wait_state(S_LOCKED, max_cyc, what, ok);
    if (ok) begin
      if (!lock) fail($sformatf("%s: LOCKED without lock", what));
      expect_reg(A_STATE, 8'd6, 8'hff, {what, ": STATE register"});
      expect_reg(A_STAT, 8'h01, 8'h05, {what, ": STATUS lock and no_band"});
      expect_reg(A_WIN, 8'h00, 8'hff, {what, ": WINDOW register (last window minus 256)"});
      check_trim(what);
    end
  endtask

  task automatic restart_req();
    logic [7:0] c;
    bus_read(A_CTRL, c);
    bus_write(A_CTRL, c | 8'h04);
    wait_cycles(3);
  endtask

  // ---------------------------------------------------------------- vectors
  string cases = "tests/cases";

  // Vector files are read a character at a time ($fgetc, $fscanf into integers), which Icarus 12
  // and 13 and Verilator all read alike. A line starting with '#' is a comment.
  task automatic skip_line(input integer fd);
    integer c;
    c = 0;
    while (c != 10 && c != -1) c = $fgetc(fd);
  endtask

  task automatic run_reg_vectors();
    integer fd, r, a, d, m, c, opc;
    integer lines = 0;
    fd = $fopen({cases, "/logic_regs.vec"}, "r");
    if (fd == 0) fail("register vectors: file not found");
    else begin
      while (!$feof(fd)) begin
        c = $fgetc(fd);
        if (c == "#") skip_line(fd);
        else if (c == 10 || c == 13 || c == " " || c == -1) ;
        else begin
          opc = c;
          r = $fscanf(fd, "%h %h %h", a, d, m);
          skip_line(fd);
          if (r != 3) fail($sformatf("register vectors: bad line after %0d", lines));
          else begin
            lines = lines + 1;
            if (opc == "W") bus_write(a[3:0], d[7:0]);
            else if (opc == "S") bus_write(a[3:0], 8'((trim_p_def >> (8 * d)) & 8'hff));
            else if (opc == "D") expect_reg(a[3:0], 8'((trim_p_def >> (8 * d)) & 8'hff), 8'hff,
                                            $sformatf("register vector %0d", lines));
            else if (opc == "R") expect_reg(a[3:0], d[7:0], m[7:0], $sformatf("register vector %0d", lines));
            else fail($sformatf("register vector %0d: unknown operation %0d", lines, opc));
          end
        end
      end
      $fclose(fd);
    end
    if (lines < 20) fail($sformatf("register vectors: only %0d read", lines));
    $display("  register vectors: %0d", lines);
  endtask

  // N written in every sequencer state (case 4). A line: start trigger N end
  //   start 1: a restart request first; trigger: a state number, 8 = TRIM entry (after BAND),
  //   9 = pre_step rising (between the two trim counts), 10 = BAND 700 cycles in;
  //   end 0: no check, 1: a start-up ending LOCKED with the trim of this N,
  //   2: LOCK_WAIT with the loop closed and lock regained, band and trim kept, lol not set.
  task automatic run_n_writes();
    integer fd, r, st, tg, nn, en_chk, lines, pe0, i, cw, c;
    string what;
    bit ok;
    logic [7:0] chb0, cht0, chb1, cht1, stat;
    lines = 0;
    fd = $fopen({cases, "/logic_nwrites.vec"}, "r");
    if (fd == 0) fail("N-write vectors: file not found");
    else begin
      while (!$feof(fd)) begin
        c = $fgetc(fd);
        if (c == "#") skip_line(fd);
        else if (c == 10 || c == 13 || c == " " || c == -1) ;
        else begin
          st = c - "0";                             // the start field is one digit
          r = $fscanf(fd, "%d %d %d", tg, nn, en_chk);
          skip_line(fd);
          if (r != 3 || st < 0 || st > 1) fail($sformatf("N-write vectors: bad line after %0d", lines));
          else begin
            lines = lines + 1;
            what = $sformatf("N write %0d (trigger %0d, N %0d)", lines, tg, nn);
            if (st == 1) restart_req();
            ok = 1;
            case (tg)
              8: wait_state(S_TRIM, 20000, what, ok);
              9: begin
                   wait_state(S_TRIM, 20000, what, ok);
                   for (i = 0; i < 6000 && ok && !pre_step; i++) begin @(posedge ref_clk); #1; end
                   if (!pre_step) begin ok = 0; fail({what, ": pre_step never rose"}); end
                 end
              10: begin
                   wait_state(S_BAND, 20000, what, ok);
                   if (ok) wait_cycles(700);
                   if (state != S_BAND) begin ok = 0; fail({what, ": BAND left before 700 cycles"}); end
                 end
              default: wait_state(tg[3:0], 40000, what, ok);
            endcase
            if (ok) begin
              if (en_chk == 2) begin bus_read(A_CHB, chb0); bus_read(A_CHT, cht0); end
              pe0 = preset_entries;
              cw = cyc;
              bus_write(A_N, nn[7:0]);
              wait_cycles(3);
              if (tg == S_PRESET) begin                   // PRESET starts its 64 cycles again
                wait_state(S_BAND, 200, what, ok);
                if (cyc - cw < 64) fail({what, ": PRESET not restarted by the write"});
              end else if (tg == S_LOCKED) begin
                if (state != S_LOCK_WAIT) fail({what, ": a write of N while LOCKED did not go to LOCK_WAIT"});
                if (!en) fail({what, ": en fell on a write of N while LOCKED"});
              end else if (tg != S_BIAS) begin
                if (preset_entries == pe0) fail({what, ": no restart from PRESET"});
              end
              if (en_chk == 1) startup_done(what, 40000);
              else if (en_chk == 2) begin
                wait_state(S_LOCKED, 6000, what, ok);
                if (preset_entries != pe0) fail({what, ": went through PRESET"});
                bus_read(A_CHB, chb1); bus_read(A_CHT, cht1); bus_read(A_STAT, stat);
                if (chb1 != chb0 || cht1 != cht0 || band !== chb0[3:0] || trim !== cht0)
                  fail({what, ": band or trim changed on a locked N change"});
                if (stat[1]) fail({what, ": lol set by a write of N"});
                $display("  %s: relocked with the loop closed, band %0d trim %0d kept", what, chb1, cht1);
              end
            end
          end
        end
      end
      $fclose(fd);
    end
    if (lines < 9) fail($sformatf("N-write vectors: only %0d read", lines));
  endtask

  // ---------------------------------------------------------------- the sequence of tests
  integer t0c, lr0, pe0, dr9_bad, dr9_max, i, k, c_lw, lw_cycles, dr9_n = 1000;
  real    t_case5, phimin, phimax, cdev, cbest;
  integer n_good;
  logic [7:0] rd, stat;
  bit     ok, en_fell;
  string  what;
  integer startup_cycles[0:7];

  initial begin : main
    if ($value$plusargs("cases=%s", cases)) ;
    trim_p_def = dut.TRIM_P_DEFAULT;
    chord_taps = dut.CHORD_TAPS;
    trim_p_now = trim_p_def;
    dv_step = 0.077 * trim_p_def / 107000.0;
    if (dv_step < 0.04) dv_step = 0.04;
    if (dv_step > 0.12) dv_step = 0.12;
    $display("  design TRIM_P_DEFAULT %0d, modelled trim step %0.1f mV", trim_p_def, 1000.0 * dv_step);
    if ($value$plusargs("dr9=%d", dr9_n)) ;
    $display("Kavlin-Core logic bench");
    #1 rst_n = 1'b0;                              // a falling edge: every asynchronous reset acts
    // ---- power-up, registers during BIAS (writes of N in BIAS included) ----
    repeat (5) @(posedge ref_clk);
    #100 rst_n = 1'b1;
    t0c = cyc;
    run_reg_vectors();
    if (state != S_BIAS) fail("register vectors ran past BIAS");
    // first start-up: timing of each state
    wait_state(S_PRESET, 600, "BIAS to PRESET", ok);
    startup_cycles[0] = cyc - t0c;
    wait_state(S_BAND, 200, "PRESET to BAND", ok);   startup_cycles[1] = cyc - t0c;
    wait_state(S_TRIM, 4000, "BAND to TRIM", ok);    startup_cycles[2] = cyc - t0c;
    wait_state(S_CLOSE, 10000, "TRIM to CLOSE", ok); startup_cycles[3] = cyc - t0c;
    wait_state(S_LOCK_WAIT, 10, "CLOSE to LOCK_WAIT", ok); startup_cycles[4] = cyc - t0c;
    wait_state(S_LOCKED, 4000, "LOCK_WAIT to LOCKED", ok); startup_cycles[5] = cyc - t0c;
    $display("  start-up timing (cycles from reset): PRESET %0d BAND %0d TRIM %0d CLOSE %0d LOCK_WAIT %0d LOCKED %0d",
             startup_cycles[0], startup_cycles[1], startup_cycles[2], startup_cycles[3],
             startup_cycles[4], startup_cycles[5]);
    if (startup_cycles[0] < 500 || startup_cycles[0] > 503) fail("BIAS is not 500 cycles");
    if (en_rises != 1) fail("en did not rise once in the first start-up");
    startup_done("power-up start-up (N written in BIAS)", 100);

    // ---- case 4: N written in every state ----
    run_n_writes();

    // ---- NO_BAND: a reference that no band reaches, both sides ----
    begin
      lr0 = lock_rises;
      fscale = 0.25;                              // every band too slow at every N
      restart_req();
      wait_state(S_NO_BAND, 20000, "no band (slow oscillator)", ok);
      if (ok) begin
        wait_cycles(1000);
        if (state != S_NO_BAND) fail("NO_BAND not kept");
        bus_read(A_STAT, stat);
        if (!stat[2] || !no_band) fail("no_band not set in NO_BAND");
        // a new N leaves NO_BAND (back to NO_BAND again through PRESET)
        pe0 = preset_entries;
        bus_write(A_N, 8'd15);
        wait_cycles(3);
        if (preset_entries == pe0) fail("a write of N did not leave NO_BAND");
        wait_state(S_NO_BAND, 20000, "no band after a new N", ok);
      end
      fscale = 4.0;                               // every band too fast
      restart_req();
      wait_cycles(3);
      wait_state(S_NO_BAND, 20000, "no band (fast oscillator)", ok);
      if (lock_rises != lr0) fail("lock asserted with a reference no band reaches");
      fscale = 1.0;
      restart_req();
      startup_done("start-up after NO_BAND (N 15)", 40000);
    end

    // ---- LOCK_WAIT timeout back to PRESET ----
    begin
      lr0 = lock_rises;
      loop_dead = 1;
      restart_req();
      wait_state(S_LOCK_WAIT, 20000, "timeout: LOCK_WAIT", ok);
      c_lw = cyc;
      wait_state(S_PRESET, 9000, "timeout: back to PRESET", ok);
      lw_cycles = cyc - c_lw;
      if (ok && (lw_cycles < 8190 || lw_cycles > 8196))
        fail($sformatf("LOCK_WAIT timeout after %0d cycles, not 32 windows of 256", lw_cycles));
      if (lock_rises != lr0) fail("lock asserted with a dead loop");
      $display("  LOCK_WAIT timeout after %0d cycles", lw_cycles);
      loop_dead = 0;
      startup_done("start-up after the timeout", 40000);
    end

    // ---- a second pump held on (RV-14): never read as lock, LOCK_WAIT times out ----
    begin
      lr0 = lock_rises;
      restart_req();
      wait_state(S_LOCK_WAIT, 20000, "second pump held on: LOCK_WAIT", ok);
      #1000 cp2_act = 1'b1;                      // the loop itself locks (the bench's ideal loop)
      c_lw = cyc;
      wait_state(S_PRESET, 9000, "second pump held on: back to PRESET", ok);
      cp2_act = 1'b0;
      if (lock_rises != lr0) fail("lock asserted with the second pump held on");
      $display("  second pump held on: no lock, PRESET after %0d cycles", cyc - c_lw);
      startup_done("start-up after the second pump held on", 40000);
    end

    // ---- a trim out of range: trim_err, the power-up code 160, and the loop still closes ----
    begin
      bus_write(A_TP0, 8'hff); bus_write(A_TP1, 8'hff); bus_write(A_TP2, 8'h0f);
      trim_p_now = 20'hfffff;                     // code = 1048575 / dcount, far above 255
      restart_req();
      startup_done("start-up with TRIM_P 1048575 (code above 255)", 40000);
      bus_write(A_TP0, 8'(trim_p_def & 8'hff)); bus_write(A_TP1, 8'((trim_p_def >> 8) & 8'hff));
      bus_write(A_TP2, 8'((trim_p_def >> 16) & 8'hff));
      trim_p_now = trim_p_def;
      dv_step = 0.0;                              // no step: dcount 0 or +-1
      restart_req();
      wait_state(S_LOCKED, 40000, "start-up with no trim step", ok);
      bus_read(A_STAT, stat); bus_read(A_CHT, rd);
      if (!stat[3] || rd != 8'd160 || trim !== 8'd160)
        fail($sformatf("no trim step: trim_err %b, code %0d (expected trim_err and 160)", stat[3], rd));
      dv_step = 0.077 * trim_p_def / 107000.0;
      if (dv_step < 0.04) dv_step = 0.04;
      if (dv_step > 0.12) dv_step = 0.12;
      // a good trim again: the N whose modelled code (this model, the design's TRIM_P_DEFAULT
      // and CHORD_TAPS) lies nearest the middle of 16..255, and at least 40 codes inside it
      n_good = 0; cbest = 1.0e9;
      for (i = 10; i <= 16; i++) begin
        cdev = model_code(i, trim_p_def) - 135.5;
        if (cdev < 0) cdev = -cdev;
        if (cdev < cbest) begin cbest = cdev; n_good = i; end
      end
      if (cbest > 79.5)
        fail($sformatf("no N gives a modelled code inside 56..215 (nearest N %0d, code %0.1f)",
                       n_good, model_code(n_good, trim_p_def)));
      $display("  good trim after the errors: N %0d, modelled code %0.1f", n_good,
               model_code(n_good, trim_p_def));
      bus_write(A_N, 8'(n_good));
      restart_req();
      startup_done("start-up after the trim errors", 40000);
      bus_read(A_STAT, stat);
      if (stat[3]) fail("trim_err not cleared by a good trim");
    end

    // ---- case 2: second-pump activity while LOCKED (red_en = 1) ----
    begin
      bus_write(A_STAT, 8'h32);                   // clear lol and the error bits
      bus_read(A_STAT, stat);
      if (stat[1]) fail("lol not cleared by writing 1");
      // Reference phase steps, recovering over about 1 us. Lagging, 3 pi: k = +1 (up2) from the
      // first reference edge until the error is back below 2 pi. Leading, 3.2 pi (inside the
      // range extension's 4 pi): two divided edges crowd in at once, the running sum reaches 2
      // at once, and the activity is taken to arrive 3 cycles late, so the counts move before
      // the synchroniser shows it (the loss of lock must wait for it, kavlin_seq's GRACE).
      for (k = 0; k < 2; k++) begin
        pe0 = preset_entries; lr0 = lock_rises;
        bus_write(A_STAT, 8'h02);
        en_fell = 0;
        step_amp = (k == 0) ? 6000.0 : -6400.0;
        @(posedge ref_clk); #300;
        t_step = $realtime; phi_x = step_amp; step_on = 1;
        if (k == 0) begin @(posedge ref_clk); #50 cp2_act = 1'b1; end
        else begin repeat (3) @(posedge ref_clk); #50 cp2_act = 1'b1; end
        wait_cycles(5);
        if (state != S_LOCK_WAIT)
          fail($sformatf("case 2 (%s): second-pump activity while LOCKED did not go to LOCK_WAIT", k ? "leading" : "lagging"));
        for (i = 0; i < 400 && step_on; i++) begin
          @(posedge ref_clk); #50;
          if (phi_x < 4000.0 && phi_x > -4000.0) cp2_act = 1'b0;
          if (!en) en_fell = 1;
        end
        cp2_act = 1'b0;
        for (i = 0; i < 3000 && state != S_LOCKED; i++) begin
          @(posedge ref_clk); #1; if (!en) en_fell = 1;
        end
        what = k ? "case 2 (leading step)" : "case 2 (lagging step)";
        if (state != S_LOCKED) fail({what, ": lock not regained after the step"});
        if (preset_entries != pe0) fail({what, ": went to PRESET on second-pump activity"});
        if (en_fell) fail({what, ": en fell (loop opened)"});
        if (lock_rises != lr0 + 1) fail({what, ": lock not cleared and regained once"});
        bus_read(A_STAT, stat);
        if (!stat[1] || !lol) fail({what, ": lol not set by second-pump activity"});
        $display("  %s: LOCK_WAIT, relocked %0d cycles after the activity ended, no PRESET", what, i);
      end
      // a short pulse (one ns) is seen as well
      lr0 = lock_rises; pe0 = preset_entries;
      @(posedge ref_clk); #1300 cp2_act = 1'b1; #1000 cp2_act = 1'b0;
      wait_cycles(6);
      if (state != S_LOCK_WAIT) fail("case 2: a 1 ns second-pump pulse was not seen");
      wait_state(S_LOCKED, 3000, "case 2: relock after a short pulse", ok);
      if (preset_entries != pe0) fail("case 2: PRESET after a short pulse");
    end

    // ---- case 5: div 0.3 % slow with red_en = 0: lol within 3 us ----
    begin
      bus_write(A_CTRL, 8'h00);                   // red_en = 0, manual = 0
      if (red_en !== 1'b0) begin wait_cycles(2); if (red_en !== 1'b0) fail("red_en output not 0"); end
      bus_write(A_STAT, 8'h02);
      wait_cycles(300);
      if (state != S_LOCKED) fail("case 5: not LOCKED before the slip");
      pe0 = preset_entries;
      @(posedge ref_clk); #100;
      t_case5 = $realtime; force_slow = 1;
      for (i = 0; i < 2000 && !lol; i++) @(posedge ref_clk);
      #1;
      t_case5 = ($realtime - t_case5) / 1.0e6;
      force_slow = 0;
      if (!lol) fail("case 5: lol never set with div 0.3 % slow");
      else if (t_case5 > 3.0) fail($sformatf("case 5: lol after %0.3f us, not within 3 us", t_case5));
      $display("  case 5: lol %0.3f us after div went 0.3 %% slow", t_case5);
      wait_cycles(2);
      if (preset_entries == pe0) fail("case 5: loss of lock did not return to PRESET");
      startup_done("start-up with red_en = 0 (fallback)", 40000);
      bus_write(A_CTRL, 8'h01);
    end

    // ---- manual mode: band and trim from the registers, no search, no trim ----
    begin
      bus_write(A_BAND, 8'd10); bus_write(A_TRIM, 8'd150);
      bus_write(A_N, 8'd16);
      wait_state(S_LOCKED, 6000, "manual: N 16 relock", ok);
      k = band_entries; i = trim_entries;
      bus_write(A_CTRL, 8'h07);                   // red_en, manual, restart
      wait_state(S_LOCKED, 4000, "manual start-up", ok);
      if (band_entries != k || trim_entries != i) fail("manual: BAND or TRIM visited");
      if (band !== 4'd10 || trim !== 8'd150) fail("manual: band or trim not from the registers");
      // loss of lock in manual mode does not restart
      pe0 = preset_entries;
      bus_write(A_STAT, 8'h02);
      force_lock = 1; phi0 = 0.0;
      wait_cycles(2);
      force_slow = 1;
      for (i = 0; i < 2000 && !lol; i++) @(posedge ref_clk);
      force_slow = 0;
      wait_cycles(3);
      if (!lol) fail("manual: lol not set at loss of lock");
      if (preset_entries != pe0) fail("manual: loss of lock returned to PRESET");
      wait_state(S_LOCKED, 3000, "manual: relock after loss of lock", ok);
    end

    // ---- DR-9: div at 1000 random phases around the rising reference edge ----
    begin
      dr9_bad = 0; dr9_max = 0; phimin = 1.0e9; phimax = -1.0e9;
      force_lock = 1;
      for (k = 0; k < dr9_n; k++) begin
        phi0 = (2.0 * urand() - 1.0) * 100.0;   // +-100 ps, each edge +-10 ps more
        if (phi0 < phimin) phimin = phi0;
        if (phi0 > phimax) phimax = phi0;
        bus_write(A_CTRL, 8'h07);                 // restart (manual: straight to CLOSE)
        wait_cycles(2);
        ok = 0;
        for (i = 0; i < 300 && !ok; i++) begin
          if (state == S_LOCK_WAIT) ok = 1; else begin @(posedge ref_clk); #1; end
        end
        if (!ok) dr9_bad = dr9_bad + 1;
        else begin
          c_lw = cyc;
          for (i = 0; i < 5 * 16 && state != S_LOCKED; i++) wait_cycles(16);
          if (state != S_LOCKED || lock_rise_cyc - c_lw > 5 * 256) begin
            dr9_bad = dr9_bad + 1;
            if (dr9_bad <= 5) $display("  DR-9: no lock within five windows at phase %0.1f ps", phi0);
          end else if (lock_rise_cyc - c_lw > dr9_max) dr9_max = lock_rise_cyc - c_lw;
        end
      end
      if (dr9_bad) fail($sformatf("DR-9: %0d of 1000 phases did not lock within five windows", dr9_bad));
      $display("  DR-9: 1000 phases from %0.1f to %0.1f ps, %0d without lock in five windows, slowest lock %0d cycles",
               phimin, phimax, dr9_bad, dr9_max);
      force_lock = 0; phi0 = 0.0;
      bus_write(A_CTRL, 8'h05);                   // back to automatic, restart
      wait_cycles(3);
      startup_done("automatic start-up after the phase sweep", 40000);
    end

    // ---- monitors ----
    if (v_en_preen)   fail($sformatf("en and pre_en both high in %0d cycles", v_en_preen));
    if (v_en_state)   fail($sformatf("en high outside CLOSE, LOCK_WAIT, LOCKED in %0d cycles (DR-4)", v_en_state));
    if (v_n_edge)     fail($sformatf("n changed away from a falling reference edge %0d times", v_n_edge));
    if (v_en_edge)    fail($sformatf("en rose away from a falling reference edge %0d times", v_en_edge));
    if (v_lock_state) fail($sformatf("lock differs from state LOCKED in %0d cycles", v_lock_state));
    if (v_bias)       fail($sformatf("bias_en, en or pre_en wrong around BIAS in %0d cycles", v_bias));
    if (v_noband)     fail($sformatf("NO_BAND without en = 0, pre_en = 1, no_band in %0d cycles", v_noband));
    if (v_state)      fail($sformatf("illegal state in %0d cycles", v_state));
    $display("  %0d reference cycles simulated, %0d locks", cyc, lock_rises);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog: the bench always ends with its count
  initial begin
    #(15.0e9);                                    // 15 ms of simulated time
    fail("watchdog: the bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
