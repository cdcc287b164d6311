# Kavlin-Core blocks: ports and conventions

This is the project's own port list for the cells of the architecture (title "Kavlin-Core
architecture", section 2). Every cell is one file `spice/CELL.sp` holding `.subckt CELL`, with
the ports below in this order and `vdd vss` last. Buses are written out bit by bit, most
significant bit first (`band<3:0>` is `band3 band2 band1 band0`). `ring.sp` and
`kavlin_core.sp` are the only parents; they hold instances and wire capacitors only.

| cell | ports |
|---|---|
| red | ref div up dn en red_en refm divm up2 dn2 vdd vss |
| pfd | refm divm en up upb dn dnb vdd vss |
| cp_main | up upb dn dnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ib vctrl dump vbpc vbnc vdd vss |
| cp_amp | inp out ib vdd vss |
| cp_aux | up2 dn2 vbpc vbnc vctrl vdd vss |
| lpf | vctrl vdd vss |
| preset | vctrl pre_en pre_sel3 pre_sel2 pre_sel1 pre_sel0 pre_step ref ib vdd vss |
| ring_stage | inp inn outp outn vctrl vdd vss |
| bank | node band3 band2 band1 band0 vdd vss |
| bias | en ib0 ib1 ib2 vdd vss |
| prescaler | in modin modout out vdd vss |
| divider | in n4 n3 n2 n1 n0 div vdd vss |
| d2s | inp inn out vdd vss |
| ring (parent) | vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vdd vss |
| kavlin_core (parent) | ref clkout div vctrl n4 n3 n2 n1 n0 band3 band2 band1 band0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 red_en en pre_en pre_sel3 pre_sel2 pre_sel1 pre_sel0 pre_step bias_en vdd vss |

One port is added to the architecture's list: cp_main's `dump`, the node where the steered-off
pump currents go, which cp_amp (inp on vctrl, out on dump) holds at vctrl. The architecture's
wiring needs the connection and its list has no port for it.

## Signals and levels
- Logic inputs are full-swing 0 / `{vdd}`; active high unless the name ends in `b`.
- `ib0`, `ib1`, `ib2` (bias outputs) each source 5 uA (PMOS mirror drains) into a
  diode-connected NMOS in the receiving block: `ib0` to cp_main, `ib1` to cp_amp, `ib2` to preset.
- `trim<7:0>`: pump code, Icp = code x Iu with Iu = 0.25 uA (a mirror of ib0 = 5 uA / 20);
  power-up code 160 (Icp = 40 uA).
- `vbpc`, `vbnc`: gate biases of cp_main's trimmed Icp, for cp_aux to mirror.
- Preset ladder: 16 equal segments from 0.28 VDD to 0.72 VDD (a string between vdd and vss);
  `pre_sel` = i selects 0.28 + 0.0275 i VDD (i = 0..15): 0.50 VDD is i = 8; the band decisions
  use i = 1 (0.3075 VDD) and i = 14 (0.665 VDD), the taps nearest 0.31 and 0.68 VDD that stay
  inside 0.20 to 0.50 V at every corner.
- `band<3:0>`: a higher code is a higher frequency.
- Vctrl window 0.20 to 0.50 V; a higher vctrl is a higher frequency.

## Passives and wire load
- Every designed resistor is written `{VALUE*rspread}`, every designed capacitor
  `{VALUE*cspread}`.
- Every local net inside a leaf cell (each net that is not a port and not vdd/vss) carries
  `Cw_<net> <net> vss {0.15f*cspread}`. The parents put the same on every net between blocks.
- Transistors: `N<name> d g s b <flavour> l=.. nfin=..`, flavours nmos_/pmos_ lvt rvt slvt sram;
  bulk of NMOS to vss and PMOS to vdd. A device meant to match is drawn as separate parallel
  instances (each gets its own mismatch draw), never as m=.
- Each device line carries a short comment with the reason for its size.
