# Kavlin-Core oscillator: ring_stage, bank, ring, d2s

The oscillator of the architecture (title "Kavlin-Core architecture", sections 2 and 4):
a four-stage pseudo-differential ring of `ring_stage` cells, one `bank` on each of its
eight nodes (band<3:0>, 16 bands), and the `d2s` buffer on p3/n3 driving the 20 fF
clock-tree load plus 1 fF of prescaler input. Ports as in the project's port list.

## Cells

| cell | devices | what sets the sizes |
|---|---|---|
| ring_stage | 11 | 48-fin inverters, 12-fin latch, l = 42 nm (flicker); tail: 10-fin slvt + 12-fin lvt gated by vctrl, 10-fin rvt floor gated by vdd, for a band span of about 0.45 of f(0.50 VDD) |
| bank | 32 (+15 bleeder R) | PMOS series/parallel network decoding band<3:0> (x_i at vdd when band < i), 15 capacitors 1.82 to 6.68 fF graded from measured band loads; 1 Mohm bleeder on every bottom plate |
| d2s | 12 | 3/2-fin input inverters, 1-fin latch, 16/18-fin output and an identical dummy on 21 fF |
| ring (parent) | 4 ring_stage + 8 bank = 300 devices | |

Why the bleeders: a carry (band 7 to 8, 11 to 12) leaves a whole subtree of the network
floating behind one off switch; left to itself that cluster sits near vdd and its on
switches load the ring with their channel capacitance (steps not monotonic, and larger
at ss). Held near vss, those switches are cut off. The bleeder is an open circuit at the
ring's frequency (omega R C above 40 in every band where a capacitor is off, at every corner) and takes
0.7 uA per on capacitor. Benches must start the ring from its operating point (the
bleeders' R C, about 30 ns, is far longer than a run).

## Measured (vco bench, one run per corner)

FIGURES

The band chosen for a target is the one whose f(0.50 VDD) is nearest it (architecture,
section 4). Temperature hold: at the corner's process and supply, the band chosen at
-40 C for 4.0 and 2.5 GHz must still reach its target inside 0.20 to 0.50 V at 125 C, and
the band chosen at 125 C at -40 C; the least margin is in % of the target.

Tuning curves at tt: `plots/tuning_tt.png`.
