# d2s: duty cycle moved 4 points between tt and ss

**What failed.** vco bench, 4.0 GHz point: duty 50.8 % at tt but 46.5 % at ss (budget
50 +- 1.5 %).

**Cause.** The buffer is two inverting stages (input inverter to b, output inverter to
out). Their rise/fall skews cancel only when the two stages have about the same delay.
The input inverter (2 fins) drove the 8-fin output gate at a fan-out near 5, the output
drove 21 fF at a fan-out near 26, so the output stage's skew passed almost whole, and it
grows at ss, where the PMOS is relatively weaker.

**Fix.** Output and dummy inverters 16 / 18 fins (P / N), input inverters 3 / 2 fins:
the fan-outs are closer, the two skews cancel, and the P:N ratios centre the duty. Tried
at the 4.0 GHz point of each corner (output P/N, input P: duty tt / ss): 8/8, 2: 50.8 /
46.5; 16/16, 2: 53.1 / 52.7; 12/16, 2: 50.6 / 47.3; 16/16, 3: 51.5 / 50.2; 16/18, 3:
50.7 / 49.0. Cost: about 10 uW more at 4.0 GHz.
