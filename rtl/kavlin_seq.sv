`timescale 1ns / 1ps
// kavlin_seq: the start-up sequencer (architecture sections 4 and 7; design review DR-1, DR-4,
// DR-6, DR-7, RV-1; second review, cases 2 and 4).
//
// BIAS -> PRESET -> BAND -> TRIM -> CLOSE -> LOCK_WAIT -> LOCKED, and NO_BAND. Every count waits
// WAIT reference cycles first (DR-7). At lock the divided clock runs at fref, so a window of
// W_BAND cycles counts W_BAND divided edges whatever N is: the band target is W_BAND.
//   BAND: successive approximation over band 0..15 at tap 8 (0.50 VDD) for the largest band whose
//         count is at most the target, then the counts of it and the band above, the nearer one
//         chosen; then the chosen band's counts at tap 1 and tap 14 (the taps nearest 0.31 and
//         0.68 VDD). no_band unless count(tap 1) <= target <= count(tap 14).
//   TRIM: lock point predicted as a fractional tap from the three counts (piecewise linear, in
//         1/16 tap), preset at the tap nearest (predicted - CHORD_TAPS), W_TRIM counts with
//         pre_step 0 and 1, dcount = c_on - c_off, code = round(TRIM_P / dcount) by a sequential
//         divider; a code outside 16..255 or dcount <= 0 sets trim_err and keeps code 160. The
//         preset then holds the tap nearest the predicted lock point for WAIT cycles.
//   CLOSE: pre_en = 0, then en requested (the top raises en on a falling reference edge).
//   LOCK_WAIT: lock_detect from fresh windows, started again at any second-pump activity (so a
//         second pump held on never reads as lock); LOCKED at lock, PRESET after TIMEOUT_WIN
//         windows.
//   LOCKED: loss of lock sets lol, PRESET (LOCK_WAIT when manual); second-pump activity clears
//         lock, sets lol, LOCK_WAIT with the loop closed, also when it comes within GRACE cycles
//         after a loss of lock (a step beyond 2 pi moves the counts first); an accepted write of
//         N: LOCK_WAIT with the loop closed, trim and band kept, lol not set.
// An accepted write of N or a restart request returns PRESET, CLOSE, BAND, TRIM, LOCK_WAIT and
// NO_BAND to PRESET; in BIAS it is taken at once since nothing has been counted yet, and BIAS
// still runs its full 2 us. manual (latched in PRESET): band and trim from the registers, no
// search and no trim.
module kavlin_seq #(
  parameter int W_BAND      = 256,
  parameter int W_TRIM      = 4096,
  parameter int CHORD_TAPS  = 1,     // kavlin_ctrl sets the design value
  parameter int WAIT        = 64,
  parameter int BIAS_CYC    = 500,
  parameter int TIMEOUT_WIN = 32,
  parameter int TAP_MID     = 8,
  parameter int TAP_LO      = 1,
  parameter int TAP_HI      = 14,
  parameter int GRACE       = 8          // cycles a loss of lock waits for second-pump activity
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        n_wr,
  input  logic        restart,
  input  logic        manual,
  input  logic [3:0]  band_reg,
  input  logic [7:0]  trim_reg,
  input  logic [19:0] trim_p,
  input  logic        cp2_seen,
  // freq_count
  output logic        fc_start,
  output logic [12:0] fc_len,
  input  logic [15:0] fc_count,
  input  logic        fc_done,
  // lock_detect
  output logic        ld_run,
  output logic        ld_clr,
  input  logic        ld_lock,
  input  logic        ld_lost,
  // analog controls
  output logic [3:0]  band,
  output logic [7:0]  trim,
  output logic        pre_en,
  output logic [3:0]  pre_sel,
  output logic        pre_step,
  output logic        en_req,
  output logic        bias_en,
  // status
  output logic [3:0]  state,
  output logic        lock,
  output logic        no_band,
  output logic        trim_err,
  output logic        lol_set,
  output logic [3:0]  ch_band,
  output logic [7:0]  ch_trim,
  output logic [15:0] dcount,
  output logic [3:0]  trim_tap,
  output logic [3:0]  lock_tap
);
  localparam logic [3:0] S_BIAS = 4'd0, S_PRESET = 4'd1, S_BAND = 4'd2, S_TRIM = 4'd3,
                         S_CLOSE = 4'd4, S_LOCK_WAIT = 4'd5, S_LOCKED = 4'd6, S_NO_BAND = 4'd7;
  localparam logic [7:0] CODE_PU = 8'd160;          // power-up pump code
  localparam logic [15:0] TGT = 16'(W_BAND);

  // steps inside BAND and TRIM
  localparam logic [4:0] P_SAR = 5'd0, P_SAR_W = 5'd1, P_LO = 5'd2, P_LO_W = 5'd3,
                         P_HI = 5'd4, P_HI_W = 5'd5, P_T1 = 5'd6, P_T1_W = 5'd7,
                         P_T14 = 5'd8, P_T14_W = 5'd9, P_DEC = 5'd10,
                         P_PRED = 5'd11, P_PRED_W = 5'd12, P_OFF = 5'd13, P_OFF_W = 5'd14,
                         P_ON = 5'd15, P_ON_W = 5'd16, P_CODE = 5'd17, P_CODE_W = 5'd18,
                         P_PARK = 5'd19;

  logic [4:0]  step;
  logic [13:0] timer;
  logic        man_run;
  logic [3:0]  band_s, sar_b, sar_bit;
  logic [15:0] c_lo, c1, c8, c14, c_off;
  logic [8:0]  tap16;
  logic [7:0]  code;
  logic        lost_p;                          // loss of lock held for GRACE cycles
  logic [3:0]  grace;

  // ---- measurement: WAIT cycles, then a window of freq_count ----
  logic        m_req, m_ok, m_wait, m_count;
  logic [6:0]  m_timer;
  logic [12:0] m_len;
  logic [15:0] m_val;

  // ---- sequential divider, shared by the tap prediction and the code ----
  logic        d_start, d_done;
  logic [23:0] d_num, d_q;
  logic [16:0] d_den;
  seq_div #(.NW(24), .DW(17)) u_div (
    .clk(clk), .rst_n(rst_n), .start(d_start), .num(d_num), .den(d_den),
    .q(d_q), .done(d_done));

  logic go_preset;
  assign go_preset = n_wr | restart;

  // the tap prediction's operands (piecewise linear through taps 1, 8, 14)
  logic        upper;
  logic [15:0] p_num, p_den;
  assign upper = (TGT > c8);
  assign p_num = upper ? (TGT - c8) : (c1 <= TGT ? TGT - c1 : 16'd0);
  assign p_den = upper ? (c14 - c8) : (c8 - c1);

  // dcount and the code's operands
  logic signed [16:0] dc;                       // c_on - c_off, c_on the window just done
  assign dc = signed'({1'b0, m_val}) - signed'({1'b0, c_off});

  logic [8:0] tap16_lo;                         // tap16 - 16 * CHORD_TAPS, floored at 0
  assign tap16_lo = (tap16 >= 9'(16 * CHORD_TAPS)) ? tap16 - 9'(16 * CHORD_TAPS) : 9'd0;

  function automatic logic [3:0] round_tap(input logic [8:0] t16);
    logic [9:0] r;
    r = ({1'b0, t16} + 10'd8) >> 4;
    return (r > 10'd15) ? 4'd15 : r[3:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_BIAS; step <= P_SAR; timer <= '0; man_run <= 1'b0;
      band_s <= 4'd8; sar_b <= '0; sar_bit <= 4'd8;
      c_lo <= '0; c1 <= '0; c8 <= '0; c14 <= '0; c_off <= '0;
      tap16 <= '0; code <= CODE_PU; lost_p <= 1'b0; grace <= '0;
      m_req <= 1'b0; d_start <= 1'b0; d_num <= '0; d_den <= '0;
      ld_run <= 1'b0; ld_clr <= 1'b0;
      pre_en <= 1'b0; pre_sel <= 4'(TAP_MID); pre_step <= 1'b0; en_req <= 1'b0; bias_en <= 1'b0;
      lock <= 1'b0; no_band <= 1'b0; trim_err <= 1'b0; lol_set <= 1'b0;
      ch_band <= '0; ch_trim <= CODE_PU; dcount <= '0; trim_tap <= '0; lock_tap <= '0;
      band <= 4'd8; trim <= CODE_PU;
    end else begin
      m_req   <= 1'b0;
      d_start <= 1'b0;
      ld_clr  <= 1'b0;
      lol_set <= 1'b0;
      timer   <= timer + 1'b1;
      if (state != S_LOCKED) begin
        lost_p <= 1'b0; grace <= '0;
      end

      case (state)
        // ------------------------------------------------------------------------------------
        S_BIAS: begin
          bias_en <= 1'b1; pre_en <= 1'b0; en_req <= 1'b0;
          if (timer == 14'(BIAS_CYC - 1)) begin
            state <= S_PRESET; timer <= '0;
          end
        end
        // ------------------------------------------------------------------------------------
        S_PRESET: begin
          pre_en <= 1'b1; pre_sel <= 4'(TAP_MID); pre_step <= 1'b0; en_req <= 1'b0;
          ld_run <= 1'b0; lock <= 1'b0; no_band <= 1'b0;
          man_run <= manual;
          if (go_preset) timer <= '0;
          else if (timer == 14'(WAIT - 1)) begin
            timer <= '0;
            if (manual) state <= S_CLOSE;
            else begin
              state <= S_BAND; step <= P_SAR; sar_b <= '0; sar_bit <= 4'd8; band_s <= 4'd8;
            end
          end
        end
        // ------------------------------------------------------------------------------------
        S_BAND: begin
          if (go_preset) begin
            state <= S_PRESET; timer <= '0;
          end else
          case (step)
            P_SAR: begin
              band_s <= sar_b | sar_bit; pre_sel <= 4'(TAP_MID);
              m_req <= 1'b1; step <= P_SAR_W;
            end
            P_SAR_W: if (m_ok) begin
              if (m_val <= TGT) sar_b <= band_s;
              if (sar_bit == 4'd1) step <= P_LO;
              else begin
                sar_bit <= sar_bit >> 1; step <= P_SAR;
              end
            end
            P_LO: begin
              band_s <= sar_b; m_req <= 1'b1; step <= P_LO_W;
            end
            P_LO_W: if (m_ok) begin
              c_lo <= m_val;
              if (sar_b == 4'd15) begin
                c8 <= m_val; step <= P_T1;
              end else step <= P_HI;
            end
            P_HI: begin
              band_s <= sar_b + 1'b1; m_req <= 1'b1; step <= P_HI_W;
            end
            P_HI_W: if (m_ok) begin
              // the nearer of the two; a tie keeps the lower band
              if ((m_val > TGT ? m_val - TGT : TGT - m_val) <
                  (c_lo > TGT ? c_lo - TGT : TGT - c_lo)) begin
                c8 <= m_val;                                  // band_s stays sar_b + 1
              end else begin
                c8 <= c_lo; band_s <= sar_b;
              end
              step <= P_T1;
            end
            P_T1: begin
              pre_sel <= 4'(TAP_LO); m_req <= 1'b1; step <= P_T1_W;
            end
            P_T1_W: if (m_ok) begin
              c1 <= m_val; step <= P_T14;
            end
            P_T14: begin
              pre_sel <= 4'(TAP_HI); m_req <= 1'b1; step <= P_T14_W;
            end
            P_T14_W: if (m_ok) begin
              c14 <= m_val; step <= P_DEC;
            end
            P_DEC: begin
              ch_band <= band_s;
              if (c1 <= TGT && TGT <= c14) begin
                state <= S_TRIM; step <= P_PRED; trim_err <= 1'b0;
              end else begin
                state <= S_NO_BAND; no_band <= 1'b1; pre_sel <= 4'(TAP_MID);
              end
            end
            default: step <= P_SAR;
          endcase
        end
        // ------------------------------------------------------------------------------------
        S_TRIM: begin
          if (go_preset) begin
            state <= S_PRESET; timer <= '0; pre_step <= 1'b0;
          end else
          case (step)
            P_PRED: begin
              d_num <= 24'(p_num) * 24'(upper ? 16 * (TAP_HI - TAP_MID) : 16 * (TAP_MID - TAP_LO))
                       + 24'(p_den >> 1);
              d_den <= 17'(p_den);
              d_start <= 1'b1; step <= P_PRED_W;
            end
            P_PRED_W: if (d_done) begin
              // d_den = 0 only when the numerator is 0 (target on both counts): offset 0
              if (d_den == '0) tap16 <= 9'(upper ? 16 * TAP_MID : 16 * TAP_LO);
              else if (upper)
                tap16 <= 9'(16 * TAP_MID) + ((d_q > 24'(16 * (TAP_HI - TAP_MID))) ?
                                              9'(16 * (TAP_HI - TAP_MID)) : d_q[8:0]);
              else
                tap16 <= 9'(16 * TAP_LO) + ((d_q > 24'(16 * (TAP_MID - TAP_LO))) ?
                                             9'(16 * (TAP_MID - TAP_LO)) : d_q[8:0]);
              step <= P_OFF;
            end
            P_OFF: begin
              trim_tap <= round_tap(tap16_lo); lock_tap <= round_tap(tap16);
              pre_sel <= round_tap(tap16_lo); pre_step <= 1'b0;
              m_req <= 1'b1; step <= P_OFF_W;
            end
            P_OFF_W: if (m_ok) begin
              c_off <= m_val; step <= P_ON;
            end
            P_ON: begin
              pre_step <= 1'b1; m_req <= 1'b1; step <= P_ON_W;
            end
            P_ON_W: if (m_ok) begin
              dcount <= dc[15:0];
              if (dc <= 17'sd0) begin
                trim_err <= 1'b1; code <= CODE_PU; step <= P_PARK;
              end else begin
                step <= P_CODE;
                d_num <= 24'(trim_p) + 24'(dc[15:1]);
                d_den <= 17'(dc[15:0]);
              end
              pre_step <= 1'b0; timer <= '0;
            end
            P_CODE: begin
              d_start <= 1'b1; step <= P_CODE_W;
            end
            P_CODE_W: if (d_done) begin
              if (d_q < 24'd16 || d_q > 24'd255) begin
                trim_err <= 1'b1; code <= CODE_PU;
              end else code <= d_q[7:0];
              step <= P_PARK; timer <= '0;
            end
            P_PARK: begin                 // preset at the predicted lock point before closing
              pre_sel <= lock_tap; pre_step <= 1'b0; ch_trim <= code;
              if (timer == 14'(WAIT - 1)) begin
                state <= S_CLOSE; timer <= '0;
              end
            end
            default: step <= P_PRED;
          endcase
        end
        // ------------------------------------------------------------------------------------
        S_CLOSE: begin
          pre_en <= 1'b0; pre_step <= 1'b0;
          if (go_preset) begin
            state <= S_PRESET; timer <= '0; en_req <= 1'b0;
          end else if (timer == 14'd0) begin
            en_req <= 1'b1;                 // en follows on the falling edge
          end else begin
            state <= S_LOCK_WAIT; timer <= '0; ld_run <= 1'b1; ld_clr <= 1'b1;
          end
        end
        // ------------------------------------------------------------------------------------
        S_LOCK_WAIT: begin
          lock <= 1'b0;
          if (go_preset) begin
            state <= S_PRESET; timer <= '0; en_req <= 1'b0; ld_run <= 1'b0;
          end else if (timer == 14'(TIMEOUT_WIN * 256 - 1)) begin
            state <= S_PRESET; timer <= '0; en_req <= 1'b0; ld_run <= 1'b0;
          end else if (cp2_seen) begin
            ld_clr <= 1'b1;                 // the four windows count from the last activity
          end else if (ld_lock && !ld_clr) begin
            state <= S_LOCKED; lock <= 1'b1;
          end
        end
        // ------------------------------------------------------------------------------------
        S_LOCKED: begin
          // A reference phase step beyond 2 pi moves the counts at once and raises second-pump
          // activity a cycle or two later, through the synchroniser: a loss of lock is held
          // GRACE cycles (lost_p) and becomes range extension if activity is seen meanwhile.
          if (ld_lost) lost_p <= 1'b1;
          if (lost_p) grace <= grace + 1'b1;
          if (restart) begin
            state <= S_PRESET; timer <= '0; en_req <= 1'b0; ld_run <= 1'b0; lock <= 1'b0;
          end else if (n_wr || cp2_seen) begin
            // the loop stays closed: the divider takes the new N itself, or range extension acts
            state <= S_LOCK_WAIT; timer <= '0; ld_clr <= 1'b1; lock <= 1'b0;
            if (cp2_seen || ld_lost || lost_p) lol_set <= 1'b1;
          end else if (lost_p && grace == 4'(GRACE - 1)) begin
            lol_set <= 1'b1; lock <= 1'b0; timer <= '0;
            if (manual) begin
              state <= S_LOCK_WAIT; ld_clr <= 1'b1;
            end else begin
              state <= S_PRESET; en_req <= 1'b0; ld_run <= 1'b0;
            end
          end
        end
        // ------------------------------------------------------------------------------------
        S_NO_BAND: begin
          pre_en <= 1'b1; en_req <= 1'b0; no_band <= 1'b1; lock <= 1'b0;
          if (go_preset) begin
            state <= S_PRESET; timer <= '0; no_band <= 1'b0;
          end
        end
        default: begin
          state <= S_PRESET; timer <= '0;
        end
      endcase

      // outputs that follow the mode
      band <= man_run ? band_reg : band_s;
      trim <= man_run ? trim_reg : code;
    end

  // ---- measurement sub-machine ----
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      m_wait <= 1'b0; m_count <= 1'b0; m_timer <= '0; m_ok <= 1'b0; m_val <= '0;
      fc_start <= 1'b0; fc_len <= '0; m_len <= '0;
    end else begin
      m_ok     <= 1'b0;
      fc_start <= 1'b0;
      if (go_preset && state != S_BIAS && state != S_LOCKED) begin
        m_wait <= 1'b0; m_count <= 1'b0;
      end else if (m_req) begin
        m_wait <= 1'b1; m_count <= 1'b0; m_timer <= '0;
        m_len  <= (state == S_TRIM) ? 13'(W_TRIM) : 13'(W_BAND);
      end else if (m_wait) begin
        m_timer <= m_timer + 1'b1;
        if (m_timer == 7'(WAIT - 1)) begin
          m_wait <= 1'b0; m_count <= 1'b1; fc_start <= 1'b1; fc_len <= m_len;
        end
      end else if (m_count && fc_done) begin
        m_count <= 1'b0; m_ok <= 1'b1; m_val <= fc_count;
      end
    end
endmodule
