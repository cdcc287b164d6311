`timescale 1ns / 1ps
// kavlin_regs: the register bank (architecture section 7; map in the register map document).
// Bus synchronous to the reference's rising edge: a write when sel & wr, a read when sel & !wr,
// rdata registered (valid after the edge that sampled the read) and held otherwise.
module kavlin_regs #(
  parameter int TRIM_P_DEFAULT = 102920   // kavlin_ctrl sets the design value
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sel, wr,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,
  // to the sequencer and the analog controls
  output logic [4:0]  n_reg,          // divide ratio, 10..16
  output logic [3:0]  band_reg,       // manual band
  output logic [7:0]  trim_reg,       // manual pump code
  output logic [19:0] trim_p,         // trim constant: code = TRIM_P / dcount
  output logic        red_en_reg,
  output logic        manual,
  output logic        n_wr,           // one-cycle pulse: an accepted write of N
  output logic        restart,        // one-cycle pulse: restart request
  output logic        lol,            // loss of lock, sticky until cleared
  // from the sequencer
  input  logic        lol_set,
  input  logic        lock, no_band, trim_err,
  input  logic [3:0]  state,
  input  logic [3:0]  ch_band,
  input  logic [7:0]  ch_trim,
  input  logic [15:0] dcount,
  input  logic [3:0]  trim_tap,
  input  logic [3:0]  lock_tap,
  input  logic [9:0]  ld_last         // lock detector: divided edges in its last window
);
  localparam logic [3:0] A_N = 4'h0, A_BAND = 4'h1, A_TRIM = 4'h2, A_TP0 = 4'h3, A_TP1 = 4'h4,
                         A_TP2 = 4'h5, A_CTRL = 4'h6, A_STAT = 4'h7, A_STATE = 4'h8,
                         A_CHB = 4'h9, A_CHT = 4'hA, A_DC0 = 4'hB, A_DC1 = 4'hC, A_TAPS = 4'hD,
                         A_WIN = 4'hE,
                         A_ID = 4'hF;
  localparam logic [7:0] ID = 8'h4B;  // 'K'

  logic err_n, err_band;
  logic we;
  assign we = sel & wr;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n_reg      <= 5'd16;
      band_reg   <= 4'd0;
      trim_reg   <= 8'd160;
      trim_p     <= 20'(TRIM_P_DEFAULT);
      red_en_reg <= 1'b1;
      manual     <= 1'b0;
      n_wr       <= 1'b0;
      restart    <= 1'b0;
      lol        <= 1'b0;
      err_n      <= 1'b0;
      err_band   <= 1'b0;
    end else begin
      n_wr    <= 1'b0;
      restart <= 1'b0;
      if (lol_set) lol <= 1'b1;
      if (we) begin
        case (addr)
          A_N:
            if (wdata >= 8'd10 && wdata <= 8'd16) begin
              n_reg <= wdata[4:0];
              n_wr  <= 1'b1;
            end else err_n <= 1'b1;
          A_BAND:
            if (wdata <= 8'd15) band_reg <= wdata[3:0];
            else                err_band <= 1'b1;
          A_TRIM: trim_reg <= wdata;
          A_TP0:  trim_p[7:0]   <= wdata;
          A_TP1:  trim_p[15:8]  <= wdata;
          A_TP2:  trim_p[19:16] <= wdata[3:0];
          A_CTRL: begin
            red_en_reg <= wdata[0];
            manual     <= wdata[1];
            restart    <= wdata[2];
          end
          A_STAT: begin                // write 1 to clear the sticky bits
            if (wdata[1] && !lol_set) lol <= 1'b0;
            if (wdata[4]) err_n    <= 1'b0;
            if (wdata[5]) err_band <= 1'b0;
          end
          default: ;                   // read-only addresses ignore writes
        endcase
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else if (sel && !wr)
      case (addr)
        A_N:     rdata <= {3'b0, n_reg};
        A_BAND:  rdata <= {4'b0, band_reg};
        A_TRIM:  rdata <= trim_reg;
        A_TP0:   rdata <= trim_p[7:0];
        A_TP1:   rdata <= trim_p[15:8];
        A_TP2:   rdata <= {4'b0, trim_p[19:16]};
        A_CTRL:  rdata <= {6'b0, manual, red_en_reg};
        A_STAT:  rdata <= {2'b0, err_band, err_n, trim_err, no_band, lol, lock};
        A_STATE: rdata <= {4'b0, state};
        A_CHB:   rdata <= {4'b0, ch_band};
        A_CHT:   rdata <= ch_trim;
        A_DC0:   rdata <= dcount[7:0];
        A_DC1:   rdata <= dcount[15:8];
        A_TAPS:  rdata <= {lock_tap, trim_tap};
        A_WIN:   rdata <= (ld_last > 10'd383) ? 8'h7F :             // count - 256, saturated
                          (ld_last < 10'd128) ? 8'h80 : 8'(ld_last - 10'd256);
        A_ID:    rdata <= ID;
        default: rdata <= 8'h00;
      endcase
endmodule
