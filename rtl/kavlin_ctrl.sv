`timescale 1ns / 1ps
// kavlin_ctrl: Kavlin-Core logic top (architecture section 7): register bus, sequencer,
// divided-edge counter, lock detector and the analog controls. Everything runs on the 250 MHz
// reference; n<4:0> and en come from flip-flops on the FALLING reference edge, 2 ns from the
// divided edge that in lock sits on the rising one (architecture section 6, DR-9).
module kavlin_ctrl #(
  // TRIM_P_DEFAULT: the trim constant, code = TRIM_P / dcount (architecture section 4; design
  // review DR-1, RV-1). One design value for every corner, from the model bench at tt
  // (python3 benches/model.py --corner tt): K_target = wc / |Z(j wc)| at wc = 2 pi 5 MHz with
  // R = 1.59 kOhm, C1 = 80 pF, C2 = 5.33 pF is 2.107e4 A/(V s); at each N = 10..16 the code
  // that puts K = Icp(code) Kvco / N on it (Icp as measured per code, Kvco the local slope at
  // the lock point) times that start-up's dcount gives 100852 to 105031 (CHORD_TAPS = 1);
  // their geometric middle, 102920, leaves at most +-2.0 % at tt.
  parameter int TRIM_P_DEFAULT = 102920,
  // CHORD_TAPS: the trim's chord (from the tap, 80 mV up) starts this many taps below the tap
  // nearest the predicted lock point. The tuning curve is S-shaped (RV-1): at tt, over
  // N = 10..16, the local slope over the chord's slope spans 0.980 to 1.062 with 2, 0.995 to
  // 1.022 with 1, 1.037 to 1.067 with 0 and 1.022 to 1.134 with 3 (model bench tables); 1 is
  // the placement whose chord follows the local slope best.
  parameter int CHORD_TAPS     = 1,
  parameter int W_BAND         = 256,
  parameter int W_TRIM         = 4096
) (
  input  logic       ref_clk,   // 250 MHz reference
  input  logic       rst_n,     // power-on reset, asynchronous, active low
  input  logic       div,       // divided output clock (asynchronous to ref_clk)
  input  logic       cp2_act,   // up2 | dn2 of the range-extension detector (asynchronous level)
  input  logic       sel, wr,   // register bus, synchronous to ref_clk rising
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic [4:0] n,         // divide ratio to the analog divider, from a falling-edge register
  output logic [3:0] band,
  output logic [7:0] trim,      // pump DAC code; power-up code 160
  output logic       red_en, en, pre_en, pre_step, bias_en,
  output logic [3:0] pre_sel,   // preset tap
  output logic       lock, lol, no_band, trim_err,
  output logic [3:0] state
);
  localparam int GW = 5;

  logic [4:0]  n_reg;
  logic [3:0]  band_reg;
  logic [7:0]  trim_reg;
  logic [19:0] trim_p;
  logic        red_en_reg, manual, n_wr, restart, lol_set;
  logic [3:0]  ch_band, trim_tap, lock_tap;
  logic [7:0]  ch_trim;
  logic [15:0] dcount;
  logic        cp2_seen, en_req;
  logic        fc_start, fc_done, ld_run, ld_clr, ld_lock, ld_lost;
  logic [12:0] fc_len;
  logic [15:0] fc_count;
  logic [GW-1:0] inc;
  logic [9:0]  ld_last;

  kavlin_regs #(.TRIM_P_DEFAULT(TRIM_P_DEFAULT)) u_regs (
    .clk(ref_clk), .rst_n(rst_n), .sel(sel), .wr(wr), .addr(addr), .wdata(wdata), .rdata(rdata),
    .n_reg(n_reg), .band_reg(band_reg), .trim_reg(trim_reg), .trim_p(trim_p),
    .red_en_reg(red_en_reg), .manual(manual), .n_wr(n_wr), .restart(restart), .lol(lol),
    .lol_set(lol_set), .lock(lock), .no_band(no_band), .trim_err(trim_err), .state(state),
    .ch_band(ch_band), .ch_trim(ch_trim), .dcount(dcount), .trim_tap(trim_tap),
    .lock_tap(lock_tap), .ld_last(ld_last));

  freq_count #(.GW(GW)) u_fc (
    .ref_clk(ref_clk), .rst_n(rst_n), .div(div), .start(fc_start), .len(fc_len),
    .inc(inc), .count(fc_count), .done(fc_done));

  lock_detect #(.GW(GW)) u_ld (
    .ref_clk(ref_clk), .rst_n(rst_n), .run(ld_run), .clr(ld_clr), .inc(inc),
    .lock(ld_lock), .lost(ld_lost), .last_count(ld_last));

  act_catch u_cp2 (.ref_clk(ref_clk), .rst_n(rst_n), .cp2_act(cp2_act), .seen(cp2_seen));

  kavlin_seq #(.W_BAND(W_BAND), .W_TRIM(W_TRIM), .CHORD_TAPS(CHORD_TAPS)) u_seq (
    .clk(ref_clk), .rst_n(rst_n), .n_wr(n_wr), .restart(restart), .manual(manual),
    .band_reg(band_reg), .trim_reg(trim_reg), .trim_p(trim_p), .cp2_seen(cp2_seen),
    .fc_start(fc_start), .fc_len(fc_len), .fc_count(fc_count), .fc_done(fc_done),
    .ld_run(ld_run), .ld_clr(ld_clr), .ld_lock(ld_lock), .ld_lost(ld_lost),
    .band(band), .trim(trim), .pre_en(pre_en), .pre_sel(pre_sel), .pre_step(pre_step),
    .en_req(en_req), .bias_en(bias_en), .state(state), .lock(lock), .no_band(no_band),
    .trim_err(trim_err), .lol_set(lol_set), .ch_band(ch_band), .ch_trim(ch_trim),
    .dcount(dcount), .trim_tap(trim_tap), .lock_tap(lock_tap));

  // red_en from its register (only acts with en = 1: the detector forces k = 0 otherwise)
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) red_en <= 1'b1;
    else        red_en <= red_en_reg;

  // falling-edge registers: n<4:0> (the divider takes it at its own terminal count) and en
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      n  <= 5'd16;
      en <= 1'b0;
    end else begin
      n  <= n_reg;
      en <= en_req;
    end
endmodule
