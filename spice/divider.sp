* divider: Kavlin-Core counter after the prescaler, N = 10 to 16 (architecture, sections 2
* and 6).  80 transistors.
*
* Ports: in n4 n3 n2 n1 n0 div vdd vss
*   in      the prescaler's out (rising edge once per prescaler cycle of 2 or 3 input cycles).
*   n4..n0  N in binary, full swing, static between updates (n3 is not needed for 10 to 16:
*           it is a port of the architecture and is left unconnected inside).
*   div     divided output: one clean rising edge every N clkout cycles; it is also the
*           prescaler's modin (swallow control).
*
* Top wiring (the only one this cell is designed for):
*   prescaler in = clkout, modin = div, out = divider in;  div goes to the detector (red) and
*   to the prescaler's modin.  Every prescaler cycle sampled with div high divides by 3.
*
* Counting.  N = 2K + H: K prescaler cycles per output period, H of them (2 or 3) with div
* high.  K = 4 + 2q + r comes from two 2/3 cells clocked in a chain (cell 2 on in, cell 3 on
* cell 2's output o2), H = 2 + h from the div flip-flop:
*   h = n0,  r = NOT n1,  q = n4 OR (n2 AND n1);  N = 10 + 4q + 2r + h.
*   cell 2 (clock in):  A2' = NOR(A2, B2),  B2' = A2 AND A3 AND r,  o2 = NOT A2
*   cell 3 (clock o2):  A3' = NOR(A3, B3),  B3' = A3 AND q          (held as a3b = NOT A3)
*   d1 (clock in):      d1' = A3 AND h                               (held as d1b)
*   div (clock in):     div' = A3 OR d1
* A3 is high for exactly two prescaler cycles a period; d1 extends div by a third when h = 1.
* div rises one prescaler cycle after A3 (a divide-by-2 cycle), so its high time is 5
* clkout cycles for even N and 8 for odd N (1.25 ns at 4.0 GHz, N = 16).
*
* Taking a new N.  Every bit of N is sampled at one edge of each period, the rising edge of
* `in` after div rises (two clkout cycles after it; cell 2's B2, cell 3's B3 and d1 all load
* there), and nowhere else; so a new N written at any other time of a period takes effect at that edge,
* with no period of a third length.  The logic writes N about 2 ns after div rises.  Codes
* outside 10 to 16 divide by 10 to 17 and never hang; no start state locks up.
*
* Each flip-flop is a TSPC positive-edge flip-flop whose first stage is the logic gate
* (output = the gate's value at the edge), as in the prescaler.  Minimum length: cell 2 and
* the div flip-flop run at up to half the 13 GHz input rate at ff.
* Every local net carries 0.15 fF of wire (scaled by cspread).

.subckt divider in n4 n3 n2 n1 n0 div vdd vss
* ===== cell 2, clock in =====
* --- flip-flop A2: first stage NOR(A2, B2), output a2
Np21  a2_p1 a2   vdd   vdd pmos_rvt l=21n nfin=2 $ NOR pull-up, input A2; minimum (half-rate stage)
Np22  a2_p2 b2   a2_p1 vdd pmos_rvt l=21n nfin=2 $ NOR pull-up, input B2
Np23  a2_x  in   a2_p2 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up of the first stage
Nn21  a2_x  a2   vss   vss nmos_rvt l=21n nfin=2 $ NOR pull-down, input A2
Nn22  a2_x  b2   vss   vss nmos_rvt l=21n nfin=2 $ NOR pull-down, input B2
Np24  a2_y  in   vdd   vdd pmos_rvt l=21n nfin=2 $ precharge of the second stage
Nn23  a2_y  a2_x a2_t  vss nmos_rvt l=21n nfin=2 $ evaluating pair of the second stage
Nn24  a2_t  in   vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
Np25  a2    a2_y vdd   vdd pmos_rvt l=21n nfin=2 $ third stage pull-up; drives three gates
Nn25  a2    in   a2_u  vss nmos_rvt l=21n nfin=2 $ third stage clocked pull-down pair
Nn26  a2_u  a2_y vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
* --- flip-flop B2: first stage NOR3(n1, a3b, o2) = A2 AND A3 AND r, output b2
Np26  b2_p1 n1   vdd   vdd pmos_rvt l=21n nfin=2 $ NOR3 pull-up, static input n1 on top
Np27  b2_p2 a3b  b2_p1 vdd pmos_rvt l=21n nfin=2 $ NOR3 pull-up, input NOT A3
Np28  b2_p3 o2   b2_p2 vdd pmos_rvt l=21n nfin=2 $ NOR3 pull-up, input NOT A2 (latest to settle)
Np29  b2_x  in   b2_p3 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up (four in series: one input
*                                                   cycle of low clock to charge b2_x)
Nn27  b2_x  n1   vss   vss nmos_rvt l=21n nfin=2 $ NOR3 pull-down, input n1
Nn28  b2_x  a3b  vss   vss nmos_rvt l=21n nfin=2 $ NOR3 pull-down, input NOT A3
Nn29  b2_x  o2   vss   vss nmos_rvt l=21n nfin=2 $ NOR3 pull-down, input NOT A2
Np2a  b2_y  in   vdd   vdd pmos_rvt l=21n nfin=2 $ precharge of the second stage
Nn2a  b2_y  b2_x b2_t  vss nmos_rvt l=21n nfin=2 $ evaluating pair of the second stage
Nn2b  b2_t  in   vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
Np2b  b2    b2_y vdd   vdd pmos_rvt l=21n nfin=2 $ third stage pull-up; drives two gates
Nn2c  b2    in   b2_u  vss nmos_rvt l=21n nfin=2 $ third stage clocked pull-down pair
Nn2d  b2_u  b2_y vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
* --- o2 = NOT A2: cell 3's clock (8 clocked gates)
Np2c  o2    a2   vdd   vdd pmos_rvt l=21n nfin=2 $ clock inverter for cell 3; minimum is enough
Nn2e  o2    a2   vss   vss nmos_rvt l=21n nfin=2 $   at a quarter of the input rate
* ===== cell 3, clock o2 =====
* --- flip-flop A3: first stage NAND(a3b, b3b) = NOR(A3, B3), output a3b = NOT A3
Np31  a3_p1 a3b  vdd   vdd pmos_rvt l=21n nfin=2 $ NAND pull-up, input NOT A3 (parallel pair)
Np32  a3_p1 b3b  vdd   vdd pmos_rvt l=21n nfin=2 $ NAND pull-up, input NOT B3
Np33  a3_x  o2   a3_p1 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up of the first stage
Nn31  a3_x  a3b  a3_w  vss nmos_rvt l=21n nfin=2 $ NAND pull-down pair
Nn32  a3_w  b3b  vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
Np34  a3_y  o2   vdd   vdd pmos_rvt l=21n nfin=2 $ precharge of the second stage
Nn33  a3_y  a3_x a3_t  vss nmos_rvt l=21n nfin=2 $ evaluating pair of the second stage
Nn34  a3_t  o2   vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
Np35  a3b   a3_y vdd   vdd pmos_rvt l=21n nfin=2 $ third stage pull-up; drives five gates
Nn35  a3b   o2   a3_u  vss nmos_rvt l=21n nfin=2 $ third stage clocked pull-down pair
Nn36  a3_u  a3_y vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
* --- flip-flop B3: first stage NOT(A3 AND (n4 OR n2 AND n1)) = NOT(A3 AND q), output b3b
Np36  b3_s  a3   vdd   vdd pmos_rvt l=21n nfin=2 $ pull-up branch A3
Np37  b3_r  n4   vdd   vdd pmos_rvt l=21n nfin=2 $ pull-up branch NOT q: n4 low and
Np38  b3_s  n2   b3_r  vdd pmos_rvt l=21n nfin=2 $   n2 low or
Np39  b3_s  n1   b3_r  vdd pmos_rvt l=21n nfin=2 $   n1 low
Np3a  b3_x  o2   b3_s  vdd pmos_rvt l=21n nfin=2 $ clocked pull-up of the first stage
Nn37  b3_x  a3   b3_w  vss nmos_rvt l=21n nfin=2 $ pull-down A3 in series with q:
Nn38  b3_w  n4   vss   vss nmos_rvt l=21n nfin=2 $   n4, or
Nn39  b3_w  n2   b3_v  vss nmos_rvt l=21n nfin=2 $   n2 and
Nn3a  b3_v  n1   vss   vss nmos_rvt l=21n nfin=2 $   n1 (the decode costs no gate of its own)
Np3b  b3_y  o2   vdd   vdd pmos_rvt l=21n nfin=2 $ precharge of the second stage
Nn3b  b3_y  b3_x b3_t  vss nmos_rvt l=21n nfin=2 $ evaluating pair of the second stage
Nn3c  b3_t  o2   vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
Np3c  b3b   b3_y vdd   vdd pmos_rvt l=21n nfin=2 $ third stage pull-up; drives two gates
Nn3d  b3b   o2   b3_u  vss nmos_rvt l=21n nfin=2 $ third stage clocked pull-down pair
Nn3e  b3_u  b3_y vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
* --- a3 = NOT a3b
Np3d  a3    a3b  vdd   vdd pmos_rvt l=21n nfin=2 $ static inverter for the A3 inputs
Nn3f  a3    a3b  vss   vss nmos_rvt l=21n nfin=2 $   (three gates; minimum)
* ===== output, clock in =====
* --- flip-flop d1: first stage NAND(a3, n0) = NOT(A3 AND h), output d1b
Np41  d1_p1 a3   vdd   vdd pmos_rvt l=21n nfin=2 $ NAND pull-up, input A3 (parallel pair)
Np42  d1_p1 n0   vdd   vdd pmos_rvt l=21n nfin=2 $ NAND pull-up, static input n0
Np43  d1_x  in   d1_p1 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up of the first stage
Nn41  d1_x  a3   d1_w  vss nmos_rvt l=21n nfin=2 $ NAND pull-down pair
Nn42  d1_w  n0   vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
Np44  d1_y  in   vdd   vdd pmos_rvt l=21n nfin=2 $ precharge of the second stage
Nn43  d1_y  d1_x d1_t  vss nmos_rvt l=21n nfin=2 $ evaluating pair of the second stage
Nn44  d1_t  in   vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
Np45  d1b   d1_y vdd   vdd pmos_rvt l=21n nfin=2 $ third stage pull-up; drives two gates
Nn45  d1b   in   d1_u  vss nmos_rvt l=21n nfin=2 $ third stage clocked pull-down pair
Nn46  d1_u  d1_y vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
* --- flip-flop div: first stage NAND(a3b, d1b) = A3 OR d1, output dq
Np51  dv_p1 a3b  vdd   vdd pmos_rvt l=21n nfin=2 $ NAND pull-up, input NOT A3 (parallel pair)
Np52  dv_p1 d1b  vdd   vdd pmos_rvt l=21n nfin=2 $ NAND pull-up, input NOT d1
Np53  dv_x  in   dv_p1 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up of the first stage
Nn51  dv_x  a3b  dv_w  vss nmos_rvt l=21n nfin=2 $ NAND pull-down pair
Nn52  dv_w  d1b  vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
Np54  dv_y  in   vdd   vdd pmos_rvt l=21n nfin=2 $ precharge of the second stage
Nn53  dv_y  dv_x dv_t  vss nmos_rvt l=21n nfin=2 $ evaluating pair of the second stage
Nn54  dv_t  in   vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
Np55  dq    dv_y vdd   vdd pmos_rvt l=21n nfin=2 $ third stage pull-up; drives one inverter
Nn55  dq    in   dv_u  vss nmos_rvt l=21n nfin=2 $ third stage clocked pull-down pair
Nn56  dv_u  dv_y vss   vss nmos_rvt l=21n nfin=2 $   (minimum)
* --- static buffer: div is driven at all times, never from the flip-flop's held node
Np56  dqb   dq   vdd   vdd pmos_rvt l=21n nfin=2 $ first buffer inverter; minimum load on dq
Nn57  dqb   dq   vss   vss nmos_rvt l=21n nfin=2 $
Np57  div   dqb  vdd   vdd pmos_rvt l=21n nfin=4 $ output inverter: detector, prescaler modin
Nn58  div   dqb  vss   vss nmos_rvt l=21n nfin=4 $   and the wire between blocks
* --- wire load of the local nets
Cw_a2    a2    vss {0.15f*cspread}
Cw_a2_p1 a2_p1 vss {0.15f*cspread}
Cw_a2_p2 a2_p2 vss {0.15f*cspread}
Cw_a2_x  a2_x  vss {0.15f*cspread}
Cw_a2_y  a2_y  vss {0.15f*cspread}
Cw_a2_t  a2_t  vss {0.15f*cspread}
Cw_a2_u  a2_u  vss {0.15f*cspread}
Cw_b2    b2    vss {0.15f*cspread}
Cw_b2_p1 b2_p1 vss {0.15f*cspread}
Cw_b2_p2 b2_p2 vss {0.15f*cspread}
Cw_b2_p3 b2_p3 vss {0.15f*cspread}
Cw_b2_x  b2_x  vss {0.15f*cspread}
Cw_b2_y  b2_y  vss {0.15f*cspread}
Cw_b2_t  b2_t  vss {0.15f*cspread}
Cw_b2_u  b2_u  vss {0.15f*cspread}
Cw_o2    o2    vss {0.15f*cspread}
Cw_a3b   a3b   vss {0.15f*cspread}
Cw_a3_p1 a3_p1 vss {0.15f*cspread}
Cw_a3_x  a3_x  vss {0.15f*cspread}
Cw_a3_w  a3_w  vss {0.15f*cspread}
Cw_a3_y  a3_y  vss {0.15f*cspread}
Cw_a3_t  a3_t  vss {0.15f*cspread}
Cw_a3_u  a3_u  vss {0.15f*cspread}
Cw_b3b   b3b   vss {0.15f*cspread}
Cw_b3_s  b3_s  vss {0.15f*cspread}
Cw_b3_r  b3_r  vss {0.15f*cspread}
Cw_b3_x  b3_x  vss {0.15f*cspread}
Cw_b3_w  b3_w  vss {0.15f*cspread}
Cw_b3_v  b3_v  vss {0.15f*cspread}
Cw_b3_y  b3_y  vss {0.15f*cspread}
Cw_b3_t  b3_t  vss {0.15f*cspread}
Cw_b3_u  b3_u  vss {0.15f*cspread}
Cw_a3    a3    vss {0.15f*cspread}
Cw_d1b   d1b   vss {0.15f*cspread}
Cw_d1_p1 d1_p1 vss {0.15f*cspread}
Cw_d1_x  d1_x  vss {0.15f*cspread}
Cw_d1_w  d1_w  vss {0.15f*cspread}
Cw_d1_y  d1_y  vss {0.15f*cspread}
Cw_d1_t  d1_t  vss {0.15f*cspread}
Cw_d1_u  d1_u  vss {0.15f*cspread}
Cw_dq    dq    vss {0.15f*cspread}
Cw_dv_p1 dv_p1 vss {0.15f*cspread}
Cw_dv_x  dv_x  vss {0.15f*cspread}
Cw_dv_w  dv_w  vss {0.15f*cspread}
Cw_dv_y  dv_y  vss {0.15f*cspread}
Cw_dv_t  dv_t  vss {0.15f*cspread}
Cw_dv_u  dv_u  vss {0.15f*cspread}
Cw_dqb   dqb   vss {0.15f*cspread}
.ends divider
