* prescaler: Kavlin-Core first divider stage, TSPC divide-by-2/3 at the full output rate
* (architecture, section 2 and 6).  26 transistors.
*
* Ports: in modin modout out vdd vss
*   in     full-rate clock (the output buffer's clkout); both flip-flops act on its rising edge.
*   modin  swallow control, full swing.  It is sampled on the rising edge of `in` at which `out`
*          rises (the prescaler leaves its state A = 1); when it is high there, the prescaler
*          cycle that starts at that edge lasts 3 input cycles, else 2.
*   modout the swallow state B (high during the third input cycle of a divide-by-3 cycle);
*          it is a state output only (no block needs it; the parent gives it its wire load).
*   out    prescaler output, the divider's clock: high 1 (divide by 2) or 2 (divide by 3)
*          input cycles, low 1 input cycle; its rising edge follows the edge that sampled modin.
*
* Top wiring (the only one this cell is designed for):
*   prescaler in = clkout, modin = div (divider output), modout = its own net, out = divider in.
*   The divider holds div high for the prescaler cycles that must divide by 3; its div edge
*   follows a rising edge of out, so div settles two input cycles before it is sampled again.
*
* State machine on the input's rising edge:  A' = NOR(A, B),  B' = A AND modin,  out = NOT A.
*   divide by 2: AB 10 -> 00 -> 10;  divide by 3: 10 -> 01 -> 00 -> 10.  No lock-up state
*   (11 -> 0x -> 00 -> 10).
*
* Each flip-flop is a true single-phase clocked (TSPC) positive-edge flip-flop whose first stage
* is the logic gate: the first stage (gate + clocked PMOS) is transparent while in is low, the
* second stage is precharged while in is low and evaluates on the rising edge, the third stage
* passes the result while in is high.  The output equals the first-stage gate's value at the
* edge.  Minimum length everywhere: this is the fastest node of the chip (about 12 GHz at ff).
* Every local net carries 0.15 fF of wire times wire_x (the deck's wire-load factor: 2, the
* layout's stand-in, from the wire-load study on; 1 for that study's first run), scaled by cspread.

.subckt prescaler in modin modout out vdd vss
* --- flip-flop A: first stage NOR(A, B), output a = A
Npa1  a_p1 a     vdd  vdd pmos_rvt l=21n nfin=3 $ NOR pull-up in series of three: wider for the 12 GHz edge
Npa2  a_p2 modout a_p1 vdd pmos_rvt l=21n nfin=3 $ NOR pull-up, input B (modout is the B state)
Npa3  a_x  in    a_p2 vdd pmos_rvt l=21n nfin=3 $ clocked pull-up of the transparent first stage
Nna1  a_x  a     vss  vss nmos_rvt l=21n nfin=2 $ NOR pull-down, input A; minimum
Nna2  a_x  modout vss vss nmos_rvt l=21n nfin=2 $ NOR pull-down, input B; minimum
Npa4  a_y  in    vdd  vdd pmos_rvt l=21n nfin=2 $ precharge of the second stage while in is low
Nna3  a_y  a_x   a_t  vss nmos_rvt l=21n nfin=3 $ evaluating pair of the second stage: must discharge
Nna4  a_t  in    vss  vss nmos_rvt l=21n nfin=3 $   a_y within half a 12 GHz cycle
Npa5  a    a_y   vdd  vdd pmos_rvt l=21n nfin=3 $ third stage pull-up; drives A into both first stages
Nna5  a    in    a_u  vss nmos_rvt l=21n nfin=3 $ third stage clocked pull-down pair
Nna6  a_u  a_y   vss  vss nmos_rvt l=21n nfin=3 $   (same strength as the pull-up)
* --- flip-flop B: first stage NAND(A, modin), output b_q = NOT B
Npb1  b_p1 a     vdd  vdd pmos_rvt l=21n nfin=2 $ NAND pull-up, input A; minimum (parallel pair)
Npb2  b_p1 modin vdd  vdd pmos_rvt l=21n nfin=2 $ NAND pull-up, input modin; minimum
Npb3  b_x  in    b_p1 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up of the first stage
Nnb1  b_x  a     b_w  vss nmos_rvt l=21n nfin=3 $ NAND pull-down in series of two: wider
Nnb2  b_w  modin vss  vss nmos_rvt l=21n nfin=3 $ NAND pull-down, input modin
Npb4  b_y  in    vdd  vdd pmos_rvt l=21n nfin=2 $ precharge of the second stage
Nnb3  b_y  b_x   b_t  vss nmos_rvt l=21n nfin=3 $ evaluating pair of the second stage, as in A
Nnb4  b_t  in    vss  vss nmos_rvt l=21n nfin=3 $   (same half-cycle budget)
Npb5  b_q  b_y   vdd  vdd pmos_rvt l=21n nfin=2 $ third stage pull-up; drives one inverter
Nnb5  b_q  in    b_u  vss nmos_rvt l=21n nfin=2 $ third stage clocked pull-down pair
Nnb6  b_u  b_y   vss  vss nmos_rvt l=21n nfin=2 $   (light load: minimum)
* --- B = NOT b_q: the state into flip-flop A's NOR, brought out as modout
Npi1  modout b_q vdd  vdd pmos_rvt l=21n nfin=2 $ static inverter, one input cycle to settle
Nni1  modout b_q vss  vss nmos_rvt l=21n nfin=2 $   through it into flip-flop A
* --- out = NOT A: the divider's clock (16 clocked gates and its wire)
Npo1  out  a     vdd  vdd pmos_rvt l=21n nfin=4 $ output inverter: sharp edges into about 2 fF
Nno1  out  a     vss  vss nmos_rvt l=21n nfin=4 $   of divider clock load
* --- wire load of the local nets
Cw_a    a    vss {0.15f*wire_x*cspread}
Cw_a_p1 a_p1 vss {0.15f*wire_x*cspread}
Cw_a_p2 a_p2 vss {0.15f*wire_x*cspread}
Cw_a_x  a_x  vss {0.15f*wire_x*cspread}
Cw_a_y  a_y  vss {0.15f*wire_x*cspread}
Cw_a_t  a_t  vss {0.15f*wire_x*cspread}
Cw_a_u  a_u  vss {0.15f*wire_x*cspread}
Cw_b_p1 b_p1 vss {0.15f*wire_x*cspread}
Cw_b_x  b_x  vss {0.15f*wire_x*cspread}
Cw_b_w  b_w  vss {0.15f*wire_x*cspread}
Cw_b_y  b_y  vss {0.15f*wire_x*cspread}
Cw_b_t  b_t  vss {0.15f*wire_x*cspread}
Cw_b_u  b_u  vss {0.15f*wire_x*cspread}
Cw_b_q  b_q  vss {0.15f*wire_x*cspread}
.ends prescaler
