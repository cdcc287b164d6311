# Prescaler and divider: datasheet

The feedback divider of Kavlin-Core (architecture, sections 2 and 6): `prescaler`, a TSPC
divide-by-2/3 at the full output rate (26 transistors), and `divider`, the counter after it
(80 transistors), dividing clkout by N = 10 to 16 set by n<4:0> in binary.

## Wiring at the top

| net | from | to |
|---|---|---|
| clkout | d2s out | prescaler in |
| pout | prescaler out | divider in |
| div | divider div | detector (red div) and prescaler modin |
| modout | prescaler modout | nothing (state output; its wire load only) |

Every prescaler cycle that samples div high divides by 3, every other one by 2. The prescaler
samples modin on the clkout edge at which its output rises; div changes after that edge and has
two clkout cycles to settle before the next sample.

## How it counts

N = 2K + H: K prescaler cycles a period, H of them with div high.

- K = 4 + 2q + r from two 2/3 cells in the divider (cell 2 clocked by pout, cell 3 by cell 2's
  output): r = NOT n1, q = n4 OR (n2 AND n1).
- H = 2 + h from the div flip-flop: h = n0.
- N = 10 + 4q + 2r + h, which is N for every code from 10 to 16. Other codes divide by 10 to 17;
  no code and no start state hangs.

Every bit of N is sampled at one edge per period, two clkout cycles after div rises. A new N
written at any other time of a period (the logic writes it about 2 ns after div rises) takes
effect at that edge: the period sequence goes from the old N straight to the new N.

div rises once a period, one prescaler cycle after the counter's terminal state, and stays high
for 5 clkout cycles (even N) or 8 (odd N): 1.24 ns at 4.0 GHz, N = 16.

## Figures (bench `divider`)

Measured with `python3 benches/divider.py --corner CORNER`: an ideal clock through two minimum
inverters into `in`, N stepped 10, 11, ..., 16, 10 by a register on div, every period's clkout
edges counted.

| figure | tt | ss | ff |
|---|---|---|---|
| div_failures | 0 | 0 | 0 |
| fmax_ok_ghz (highest tested, all N) | 8 | 6 | 13 |
| fmin_ok_ghz (lowest tested, all N) | 1.2 | 0.9 | 1.8 |
| power_uw (4.0 GHz, N = 16) | 9.0 | 8.4 | 10.1 |
| cin_ff (prescaler input) | 0.97 | 0.91 | 1.07 |
| div_high_ns (4.0 GHz, N = 16) | 1.24 | 1.24 | 1.25 |

CPU per corner (two ngspice runs at once, one thread each): 161 s at tt, 177 s at ss, 198 s at
ff. Single-frequency runs beyond the bench (`--freq F`): all N count at 10 GHz at tt, 16 GHz at
ff and 0.6 GHz at ss.

Budget (architecture, section 2): 0.3 mW for both at 4.0 GHz, tt; 9 uW measured. The band table
reaches about 7.2 GHz at tt and 12 GHz at ff at its top and 1.3 GHz at tt and 0.9 GHz at ss at its
bottom (architecture, section 4).

## Limits of the design

- The cells are dynamic (TSPC): below the tested bottom frequencies, leakage on the held nodes is
  the first thing to fail; the hottest corner (ss, 125 C) sets it.
- The n<4:0> inputs are sampled without synchronisation; the architecture's timing (N written
  half a period after div rises) keeps them away from the sampling edge.
