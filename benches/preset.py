#!/usr/bin/env python3
"""Preset bench (design review DR-6 and DR-7): the buffered ladder tap into the loop filter.

Deck "settle": preset + lpf + bias (ib2 feeds the preset), ref an ideal 250 MHz square wave with
20 ps edges, the filter discharged at t = 0 (power-up).  Events, 400 ns apart:
  E1 pre_en rises with pre_sel = 8;  E2 pre_sel 8 -> 14;  E3 pre_sel 14 -> 1;  E4 pre_step rises.
vctrl is averaged over each reference cycle; a window's final value is the mean of its last 8
cycles; settling = reference cycles after the event until the cycle mean stays within 1 mV of it.
Deck "leak": three preset cells with pre_en = 0 on ideal vctrl sources at 0.20, 0.35, 0.50 V, ref
toggling (the disabled cell gates it off), mean current over the last 50 ns of 500 ns.

Figures: tap_lo_v (pre_sel 1), tap_mid_v (8), tap_hi_v (14), taps_in_window (1 when all three
lie in 0.20 to 0.50 V), step_mv (pre_step at pre_sel 1), settle_cycles (worst of E1 to E3),
settle_step_cycles (E4), leak_na (pre_en = 0, worst of the three).

Decks: the templates benches/preset_settle.sp and benches/preset_leak.sp, which
benches/lib/presetlib.py fills in (the controls' PWL points at the events, the time step and stop
time); this script runs them through kspice; the model bench runs the settle deck too
(benches/lib/modelrun.py, through the same library).
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / 'lib'))
import kspice  # noqa: E402

from presetlib import (TEND, TEV, cycle_means, leak_body, settle,  # noqa: E402
                       settle_body)


def main():
    name, c = kspice.corner_from_args()
    wd = kspice.workdir("preset") / name
    wd.mkdir(parents=True, exist_ok=True)
    try:
        (wd / "vctrl.txt").unlink(missing_ok=True)
        f = kspice.run(settle_body(), c, wd, name="settle", cells=["preset", "lpf", "bias"],
                       expect=["vend"])
        means = cycle_means(wd / "vctrl.txt")
        bounds = TEV[1:] + [TEND]
        res = [settle(means, e, b) for e, b in zip(TEV, bounds)]
        for (fin, cyc), lab in zip(res, ["E1 pre_en, sel 8", "E2 sel 8->14", "E3 sel 14->1", "E4 pre_step"]):
            print(f"# {lab}: final {fin:.5f} V, settled to 1 mV after {cyc:.1f} reference cycles")
        tap_mid, tap_hi, tap_lo, stepped = res[0][0], res[1][0], res[2][0], res[3][0]
        kspice.figure("tap_lo_v", tap_lo)
        kspice.figure("tap_mid_v", tap_mid)
        kspice.figure("tap_hi_v", tap_hi)
        kspice.figure("taps_in_window", float(all(0.20 <= x <= 0.50 for x in (tap_lo, tap_mid, tap_hi))))
        print(f"# ideal taps: {0.3075*c['vdd']:.5f} {0.50*c['vdd']:.5f} {0.665*c['vdd']:.5f} V")
        kspice.figure("step_mv", (stepped - tap_lo) * 1e3)
        kspice.figure("settle_cycles", max(r[1] for r in res[:3]))
        kspice.figure("settle_step_cycles", res[3][1])
        g = kspice.run(leak_body(), c, wd, name="leak", cells=["preset"],
                       expect=["il1", "il2", "il3"])
        kspice.figure("leak_na", max(abs(g[f"il{k}"]) for k in (1, 2, 3)) * 1e9)
    except kspice.BenchError as e:
        print(f"preset: {e}", file=sys.stderr)
        return 1
    print(f"cpu_s = {f['_cpu_s'] + g['_cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
