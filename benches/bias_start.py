#!/usr/bin/env python3
"""Bias start-up bench (architecture section 2, bias).

Two copies of the bias cell in one transient at the chosen corner:
  A: supply ramped from 0 V to {vdd} in 10 us, en tied to the supply (power-on);
  B: supply steady, en rising at 1 us (enable from the off state).
Each output feeds a diode-connected NMOS like the receiving blocks'.  Figures: ib0..ib2 of A at the
end (uA), ib0 of B at the end, start times (from the start of the ramp for A, from en for B: ib0 within
10 % of its final value), the off current of B before en (nA) and the power of A (uW).
Every measure must exist, else the bench fails.

Deck template benches/bias_start.sp (it has no placeholders: this script runs it as it is,
through kspice, at the corner).
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / 'lib'))
import kspice  # noqa: E402

TEMPLATE = pathlib.Path(__file__).resolve().parent / "bias_start.sp"   # the whole deck body

EXPECT = ["ib0_ua", "ib1_ua", "ib2_ua", "ibb_ua", "ioff_a", "ta", "tb", "pa"]


def main():
    name, c = kspice.corner_from_args()
    wd = kspice.workdir("bias_start") / name
    wd.mkdir(parents=True, exist_ok=True)
    try:
        f = kspice.run(kspice.fill(TEMPLATE), c, wd, name="bias_start", cells=["bias"], expect=EXPECT)
        kspice.figure("ib0_ua", f["ib0_ua"] * 1e6)
        kspice.figure("ib1_ua", f["ib1_ua"] * 1e6)
        kspice.figure("ib2_ua", f["ib2_ua"] * 1e6)
        kspice.figure("ib0_en_ua", f["ibb_ua"] * 1e6)
        kspice.figure("ioff_na", abs(f["ioff_a"]) * 1e9)
        kspice.figure("start_ramp_us", f["ta"] * 1e6)
        kspice.figure("start_en_us", (f["tb"] - 1e-6) * 1e6)
        kspice.figure("power_uw", -f["pa"] * c["vdd"] * 1e6)
        ok = all(4.0 < f[k] * 1e6 < 6.0 for k in ("ib0_ua", "ib1_ua", "ib2_ua", "ibb_ua"))
        if not ok:
            print("bias_start: an output is outside 4 to 6 uA (did not start)", file=sys.stderr)
            return 1
    except kspice.BenchError as e:
        print(f"bias_start: {e}", file=sys.stderr)
        return 1
    print(f"cpu_s = {f['_cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
