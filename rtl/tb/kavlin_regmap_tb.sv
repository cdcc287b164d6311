// kavlin_regmap_tb: the register map document checked against the RTL. kavlin_ctrl alone (div
// and cp2_act held low), reset, then the vectors that benches/logic.py writes from the register
// map's table (title "Kavlin-Core logic: register map"), all within BIAS, where nothing the
// sequencer drives moves: the power-up value of every address, writes to every field and the
// read-back, refused writes, writes to read-only addresses.
//
// Vectors (+vec=FILE), one operation a line, hexadecimal fields, '#' starts a comment:
//   W a d       write d to address a
//   R a e m     read a, compare with e under the mask m
//   P a f w s   read a, compare bits [f+w-1:f] with bits [s+w-1:s] of the design's TRIM_P_DEFAULT
//   K a         read a and keep its value
//   Q a m       read a, compare with the kept value under the mask m
//   A           read all sixteen addresses and keep them
//   B           read all sixteen addresses, compare each with the kept one (a write that
//               reached another register than its own)
// Each failed comparison prints "FAIL vector L: ..." (L the vector's number, from 1); the bench
// ends with "vectors = V" and "failures = N". A vector run past BIAS, a bad line or no vector at
// all is a failure.
`timescale 1ps/1fs
module kavlin_regmap_tb;
  localparam real TREF = 4000.0;
  logic       ref_clk = 1'b0, rst_n, div = 1'b0, cp2_act = 1'b0;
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

  always #(TREF / 2) ref_clk = ~ref_clk;

  integer failures = 0, lines = 0, past_bias = 0;
  integer trim_p_def;
  logic [7:0] kept = 8'h00;
  logic [7:0] snap [0:15];

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL vector %0d: %s", lines, what);
  endtask

  // one bus cycle an operation: called on a falling reference edge, the bus set there, taken on
  // the rising edge, and the task returns on the next falling edge (the vectors then fit in BIAS)
  task automatic bus_write(input logic [3:0] a, input logic [7:0] d);
    sel = 1'b1; wr = 1'b1; addr = a; wdata = d;
    @(negedge ref_clk); sel = 1'b0; wr = 1'b0;
  endtask
  task automatic bus_read(input logic [3:0] a, output logic [7:0] d);
    sel = 1'b1; wr = 1'b0; addr = a;
    @(negedge ref_clk); sel = 1'b0; d = rdata;
  endtask

  task automatic skip_line(input integer fd);
    integer c;
    c = 0;
    while (c != 10 && c != -1) c = $fgetc(fd);
  endtask

  initial begin : main
    string vec;
    integer fd, c, r, a, b, m, s, w, op;
    logic [7:0] d, e;
    trim_p_def = dut.TRIM_P_DEFAULT;
    if (!$value$plusargs("vec=%s", vec)) vec = "regmap.vec";
    #1 rst_n = 1'b0;                             // a falling edge: every asynchronous reset acts
    repeat (3) @(posedge ref_clk);
    #100 rst_n = 1'b1;
    @(negedge ref_clk);
    fd = $fopen(vec, "r");
    if (fd == 0) fail({"vector file ", vec, " not found"});
    else begin
      while (!$feof(fd)) begin
        c = $fgetc(fd);
        if (c == "#") skip_line(fd);
        else if (c == 10 || c == 13 || c == " " || c == -1) ;
        else begin
          op = c;
          lines = lines + 1;
          a = 0; b = 0; m = 0; s = 0;
          case (op)
            "W": r = $fscanf(fd, "%h %h", a, b) - 2;
            "R": r = $fscanf(fd, "%h %h %h", a, b, m) - 3;
            "P": r = $fscanf(fd, "%h %h %h", a, b, w) - 3;
            "K": r = $fscanf(fd, "%h", a) - 1;
            "Q": r = $fscanf(fd, "%h %h", a, m) - 2;
            "A", "B": r = 0;
            default: r = -9;
          endcase
          if (op == "P") r = r + ($fscanf(fd, "%h", s) - 1);
          skip_line(fd);
          if (r != 0) fail($sformatf("unparsed line (operation '%c')", op[7:0]));
          else case (op)
            "W": bus_write(a[3:0], b[7:0]);
            "R": begin
                   bus_read(a[3:0], d);
                   if ((d & m[7:0]) !== (b[7:0] & m[7:0]))
                     fail($sformatf("address %0h reads %02h, expected %02h (mask %02h)", a, d, b[7:0], m[7:0]));
                 end
            "P": begin
                   bus_read(a[3:0], d);
                   e = 8'(((trim_p_def >> s) & ((1 << w) - 1)) << b);
                   m = ((1 << w) - 1) << b;
                   if ((d & m[7:0]) !== e)
                     fail($sformatf("address %0h reads %02h, expected TRIM_P_DEFAULT[%0d:%0d] = %02h (mask %02h)",
                                    a, d, s + w - 1, s, e, m[7:0]));
                 end
            "K": bus_read(a[3:0], kept);
            "A": for (int i = 0; i < 16; i++) bus_read(4'(i), snap[i]);
            "B": for (int i = 0; i < 16; i++) begin
                   bus_read(4'(i), d);
                   if (d !== snap[i])
                     fail($sformatf("address %0h reads %02h, %02h before the writes", i, d, snap[i]));
                 end
            "Q": begin
                   bus_read(a[3:0], d);
                   if ((d & m[7:0]) !== (kept & m[7:0]))
                     fail($sformatf("address %0h reads %02h, %02h before the write (mask %02h)", a, d, kept, m[7:0]));
                 end
          endcase
          if (state != 4'd0 && !past_bias) begin
            past_bias = 1;
            fail("the vectors ran past BIAS (values no longer steady)");
          end
        end
      end
      $fclose(fd);
    end
    if (lines == 0) fail("no vector read");
    $display("TRIM_P_DEFAULT = %0d", trim_p_def);
    $display("vectors = %0d", lines);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin                                  // watchdog: the bench always ends with its count
    #(1.0e9);
    fail("watchdog: the register map bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
