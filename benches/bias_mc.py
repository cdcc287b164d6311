#!/usr/bin/env python3
"""Bench `bias_mc`: the bias cell's three outputs under mismatch and their start-up, at one
corner (design review RV-27, the cause of RV-23).

Deck template benches/bias_mc.sp, one run per seed (the nominal netlist and seeds 1..30), each
in its own run folder, at most JOBS ngspice processes at once (one thread each). Two copies of
the cell in one transient from 0 V: A powered on by a supply ramp of RAMP with en tied to the
supply, B enabled by en rising at TEN with the supply up; every output into a diode-connected
NMOS sized like the receiving block's (ib0: cp_main's 20-fin Nd; ib1: cp_amp's 4-fin Nib;
ib2: preset's 4-fin NNib).

Mismatch: the draws of benches/lib/mismatch.py, as in the pump bench: every transistor instance of
the cell gets delvtrand, Gaussian with sigma 10 mV, from numpy's generator seeded with (seed,
crc32 of "bias.instance"); a device drawn as k parallel instances takes k draws. So a seed
here gives the bias cell the same offsets as in the pump bench's run of that seed.

Figures (printed as "name = number"; currents in uA, deviations in %, times in reference
periods of 4 ns):
  ib0_nom_ua, ib1_nom_ua, ib2_nom_ua  A's outputs, nominal netlist (seed 0)
  ib0_dev_pct, ib1_dev_pct, ib2_dev_pct  worst |I - I_nominal| / I_nominal over the 30 seeds
                  (A and B both), each output against its own nominal at this corner
  ib_dev_worst_pct, ib_dev_seed  the worst of the three and its seed (limit +-20 %)
  ib_dev5_worst_pct  the worst |I - 5 uA| / 5 uA over the seeds and the nominal
  ib_min_ua, ib_max_ua  the lowest and highest output over the seeds
  start_ramp_periods  worst over the runs and outputs of the last crossing of 90 % of the
                  final value, from the start of the supply ramp (A)
  start_en_periods  the same from en rising (B); limit START_MAX periods for both
  ioff_na         worst |ib0| of B while en = 0 (nA)
  power_uw        nominal A's supply power (uW)
  settle_pct      worst |change| of any run's ib0 between the two averaging windows (%): a
                  run still moving at the end is not a figure (limit 0.5 %)
  failures        limit checks failed (each listed): deviation beyond 20 %, start beyond
                  START_MAX, unsettled, A and B apart by more than 0.5 %
The failed checks are the figure failures (row bias_checks); the bench exits 2 when a run fails or
a measure is missing, so that every figure of a cell that fails its checks is still printed.
"""
import concurrent.futures as cf
import math
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "lib"))
import kspice  # noqa: E402
import mismatch  # noqa: E402  (the draws and the runner with a given netlist)

TEMPLATE = (HERE / "bias_mc.sp").read_text()
TREF = 4e-9                  # reference period (250 MHz)
RAMP = 10e-9                 # supply ramp of A
TEN = 40e-9                  # en rising in B
TSTOP = 300e-9               # 75 reference periods: the averaging windows (tw0 200 to 240 ns, tw1 260
                             # to 300 ns) start 60 ns (15 periods) after the latest start the checks
                             # accept (B: en at TEN, then START_MAX periods, 140 ns); the currents
                             # are those of windows at 300 to 400 ns to their printed digits
TMAX = TREF / 50             # largest time step: 50 points a reference period (the specification's
                             # rule for a frequency; the windows and start times are in periods).
                             # Without it ngspice took the 50 ps print step as its largest step, and
                             # every run was 8000 points set by that bound alone (note on the
                             # sign-off's cost: the runs before and after, every figure compared)
START_MAX = 25               # reference periods: start-up bound (A from the ramp, B from en)
DEV_MAX = 20.0               # % against the corner's nominal
SETTLE_MAX = 0.5             # % between the two averaging windows
SEEDS = list(range(1, 31))
JOBS = int(os.environ.get("KAVLIN_BIAS_JOBS", "2"))
CPU = {}                     # CPU seconds of each ngspice run, by its folder
EXPECT = ["a0", "a1", "a2", "b0", "b1", "b2", "a0e", "b0e", "boff", "pa",
          "ta0", "ta1", "ta2", "tb0", "tb1", "tb2", "pka0", "pkb0"]


def body():
    return kspice.fill(TEMPLATE, ramp=f"{RAMP:.4e}", ten=f"{TEN:.4e}", ten2=f"{TEN + 20e-12:.5e}",
                       tstop=f"{TSTOP:.4e}", tmax=f"{TMAX:.4e}", tw1=f"{TSTOP - 40e-9:.4e}", tw0=f"{TSTOP - 100e-9:.4e}",
                       tw0e=f"{TSTOP - 60e-9:.4e}", toff=f"{TEN - 10e-9:.4e}")


def one(seed, c, base, netlist0):
    net, draws = mismatch.with_offsets(netlist0, seed, ["bias"])
    f = mismatch.run_deck(body(), c, base / f"s{seed}", "bias_mc", net, CPU, expect=EXPECT)
    f["seed"] = seed
    f["ndraws"] = len(draws)
    return f


def main():
    name, c = kspice.corner_from_args()
    base = kspice.workdir("bias_mc") / name
    netlist0 = kspice.netlist_text(["bias"])
    print(f"# bias_mc at {name}: sigma 10 mV per transistor instance, seeds {SEEDS[0]}..{SEEDS[-1]} "
          f"and the nominal; commit {kspice.commit_label(['spice/bias.sp', 'benches'])}", flush=True)
    res = {}
    with cf.ThreadPoolExecutor(JOBS) as ex:
        futs = {ex.submit(one, s, c, base, netlist0): s for s in [0] + SEEDS}
        for fu in cf.as_completed(futs):
            r = fu.result()
            res[r["seed"]] = r
            print(f"# seed {r['seed']:2d}: A {r['a0']*1e6:.3f} {r['a1']*1e6:.3f} {r['a2']*1e6:.3f} uA, "
                  f"B {r['b0']*1e6:.3f} {r['b1']*1e6:.3f} {r['b2']*1e6:.3f} uA; start A "
                  f"{max(r['ta0'], r['ta1'], r['ta2']) / TREF:.2f}, B "
                  f"{(max(r['tb0'], r['tb1'], r['tb2']) - TEN) / TREF:.2f} periods; draws {r['ndraws']}",
                  flush=True)
    nom = res[0]
    nomv = [nom["a0"], nom["a1"], nom["a2"]]
    fails = []
    dev = [0.0, 0.0, 0.0]
    worst, wseed, dev5, imin, imax = 0.0, 0, 0.0, 1.0, 0.0
    st_a, st_b, settle, ioff = 0.0, 0.0, 0.0, 0.0
    for s in [0] + SEEDS:
        r = res[s]
        for k in range(3):
            for v in (r[f"a{k}"], r[f"b{k}"]):
                dev5 = max(dev5, abs(v / 5e-6 - 1) * 100)
                if s == 0:
                    continue
                d = abs(v / nomv[k] - 1) * 100
                dev[k] = max(dev[k], d)
                imin, imax = min(imin, v), max(imax, v)
                if d > worst:
                    worst, wseed = d, s
            if abs(r[f"a{k}"] / r[f"b{k}"] - 1) * 100 > SETTLE_MAX:
                fails.append(f"seed {s}: ib{k} of A and B apart ({r[f'a{k}']*1e6:.3f} / {r[f'b{k}']*1e6:.3f} uA)")
        sa = max(r["ta0"], r["ta1"], r["ta2"]) / TREF
        sb = (max(r["tb0"], r["tb1"], r["tb2"]) - TEN) / TREF
        st_a, st_b = max(st_a, sa), max(st_b, sb)
        if sa > START_MAX or sb > START_MAX:
            fails.append(f"seed {s}: start {sa:.1f} / {sb:.1f} periods")
        st = max(abs(r["a0"] / r["a0e"] - 1), abs(r["b0"] / r["b0e"] - 1)) * 100
        settle = max(settle, st)
        if st > SETTLE_MAX:
            fails.append(f"seed {s}: ib0 still moving ({st:.2f} %)")
        ioff = max(ioff, abs(r["boff"]))
    if worst > DEV_MAX:
        fails.append(f"worst deviation {worst:.2f} % (seed {wseed}) beyond {DEV_MAX} %")
    if res[1]["ndraws"] == 0:
        fails.append("no draws")
    for f in fails:
        print(f"# FAIL {f}", flush=True)
    for k in range(3):
        kspice.figure(f"ib{k}_nom_ua", nomv[k] * 1e6)
    for k in range(3):
        kspice.figure(f"ib{k}_dev_pct", dev[k])
    kspice.figure("ib_dev_worst_pct", worst)
    kspice.figure("ib_dev_seed", wseed, "{:d}")
    kspice.figure("ib_dev5_worst_pct", dev5)
    kspice.figure("ib_min_ua", imin * 1e6)
    kspice.figure("ib_max_ua", imax * 1e6)
    kspice.figure("start_ramp_periods", st_a)
    kspice.figure("start_en_periods", st_b)
    kspice.figure("ioff_na", ioff * 1e9)
    kspice.figure("power_uw", -nom["pa"] * c["vdd"] * 1e6)
    kspice.figure("settle_pct", settle)
    kspice.figure("failures", len(fails), "{:d}")
    print(f"cpu_min = {sum(CPU.values()) / 60:.2f}")
    return 0                 # the failed checks are a figure (row bias_checks), listed above


if __name__ == "__main__":
    if os.environ.get("KAVLIN_BIAS_SEEDS"):
        SEEDS = [int(x) for x in os.environ["KAVLIN_BIAS_SEEDS"].split(",")]
    try:
        sys.exit(main())
    except kspice.BenchError as e:
        print(f"bias_mc: {e}", file=sys.stderr)
        sys.exit(2)
