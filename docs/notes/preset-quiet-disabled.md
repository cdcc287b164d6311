# Preset: the disabled preset switched its capacitor onto vctrl (design review RV-19)

**What failed.** The preset's switched capacitor (gates A and B, 16-fin slvt) was clocked by ref
whatever pre_en was, so the disabled preset moved switch charge onto vctrl at every reference
edge while the loop was locked.

**Fix (spice/preset.sp).** A's and B's clocks come from NAND(ref, pre_en) and NOR(ref, not
pre_en) with an inverter each (12 devices of 1 fin in place of the 2-device ref inverter; 79
devices in all). Disabled, both gates stay open and nothing in the step network switches.

**Attempts on the way.**
- A 1-fin slvt keeper from vctrl to m while disabled (so the open step network cannot float):
  the nominal pump run at tt no longer settled in 96 cycles (drift 0.164 / 0.238 ps). The keeper
  and Cm make a slow leaky capacitor on vctrl. Removed.
- The enable device at the output of the NAND and NOR stacks: the preset bench's settling deck
  stopped with "Timestep too small" at tt, ss and ff. The ref device stays at the output.

**The preset bench's leak deck.** With the network open, the deck's supply ramp (uic) pushed m
and fb to 0.6 to 0.9 V. Its 500 ns window then read their drift back through Cff (29 nA at
0.50 V, tt), which is not a leak. The deck now holds c, m and fb at vctrl through 1 kOhm switches
until 10 ns, which is how the enabled preset leaves them. It also runs with rshunt = 10 GOhm, as
the pump decks do: without it the deck stalled 15 ns after the release. The old cell in this
deck: 4.37 / 3.15 / 6.66 nA at tt / ss / ff.

**Measured** (scratch copies of the working tree on 2026-12-24; the commit that carries this
note has the same cell):

| corner | settling cycles, nominal pump run (before → after) | points a cycle | nominal spur, dBc | pump dc leak, nA | preset bench leak_na, nA |
|---|---|---|---|---|---|
| tt | 48 → 32 | 208 → 202 | -99.5 → -97.0 | 0.499 → 0.498 | 4.37 → 0.62 |
| ss | 64 → 48 | 187 → 179 | -85.3 → -97.8 | -5.71 → -5.73 | 3.15 → 0.82 |
| ff | 16 → 16 | 226 → 214 | -82.0 → -97.7 | 0.392 → 0.393 | 6.66 → 0.65 |

The runs were `KAVLIN_PUMP_SEEDS=0 python3 benches/pump.py --corner C` and `python3
benches/preset.py --corner C`. Taps, step and settling are unchanged to the printed digit.
Examples: tt 0.2122 / 0.3494 / 0.4645 V, step 78.07 mV, 43 cycles; ss tap 1 0.1951 V, 79 cycles.
en_hold at tt: 0.00016 mV.

The whole pump bench at tt with this cell: spe_worst_ps 4.711 (seed 11), ref_spur_dbc -96.24,
leak_worst_na 0.532, 3 unsettled seeds (11, 28, 29), failures 0, 85.0 CPU min. The CPU figure is
not comparable with earlier runs because the machine's speed changed during the day (6.8 ms an
accepted point against 16 to 20 ms in the morning). The loop bench at tt with this cell: locked
1, offset_ps 1.595, power_mw 0.7387, step_error_pct 10.04, 78.5 CPU min.

What this does not fix: the points a cycle fall by only 3 to 5 %. Most of them sit at the
flip-flops' edges, not at the switched capacitor.
