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

Decks: the templates benches/preset_settle.sp and benches/preset_leak.sp, which the script
fills in (the controls' PWL points at the events, the time step and stop time) and runs
through kspice; the model bench runs the settle deck too (benches/lib/modelrun.py).
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / 'lib'))
import kspice  # noqa: E402

TREF = 4e-9
WIN = 400e-9               # each event's window (the bench's settling figure reaches 92 cycles)
TEV = [20e-9, 420e-9, 820e-9, 1220e-9]
TEND = 1620e-9


def events(win=WIN):
    """(event times, end) for windows of `win` seconds."""
    return [20e-9 + k * win for k in range(4)], 20e-9 + 4 * win
TSTEP = TREF / 50          # the waveform's grid (linearize): 50 points per reference cycle
TMAX = TREF / 20           # the largest step: the reference's edges set the steps around them,
                           # the filter settles over tens of cycles (taps and step within 2 uV
                           # of a TREF/50 step at tt; TREF/10 stops with "timestep too small"
                           # in the bias cell's start at ss)
TE = 20e-12                # ref and control edges


HERE = pathlib.Path(__file__).resolve().parent
SETTLE_SP = HERE / "preset_settle.sp"   # the settle deck (settle_body)
LEAK_SP = HERE / "preset_leak.sp"       # the leak deck (leak_body)


def step_src(t_on, t_off=None, vdd="{vdd}"):
    """PWL points of a control that rises at t_on (and falls at t_off), with TE edges."""
    # a source that rises at 0 has no second point at 0 (a PWL time must increase)
    pts = ("0 0" + (f" {t_on:.6e} 0" if t_on > 0 else "")) + f" {t_on + TE:.6e} {vdd}"
    if t_off is not None:
        pts += f" {t_off:.6e} {vdd} {t_off + TE:.6e} 0"
    return pts


def settle_body(win=WIN):
    """The settle deck's body for windows of `win` seconds: benches/preset_settle.sp filled in."""
    tev, tend = events(win)
    return kspice.fill(SETTLE_SP,
                       pre_en=step_src(tev[0]),
                       # pre_sel: 8 (1000) from E1, 14 (1110) from E2, 1 (0001) from E3
                       s3=step_src(0, tev[2]),
                       s2=step_src(tev[1], tev[2]),
                       s1=step_src(tev[1], tev[2]),
                       s0=step_src(tev[2]),
                       pre_step=step_src(tev[3]),
                       tstep=f"{TSTEP:.4e}", tstop=f"{tend:.6e}", tmax=f"{TMAX:.4e}",
                       tmeas=f"{tend - 20e-9:.6e}")


def leak_body():
    """The leak deck's body: benches/preset_leak.sp filled in."""
    return kspice.fill(LEAK_SP, tstep=f"{TSTEP:.4e}", tmax=f"{TMAX:.4e}")


def cycle_means(path):
    t, v = [], []
    for line in pathlib.Path(path).read_text().split("\n"):
        s = line.split()
        if len(s) >= 2:
            t.append(float(s[0]))
            v.append(float(s[1]))
    if len(t) < 100:
        raise kspice.BenchError("settle: vctrl waveform missing")
    dt = t[1] - t[0]
    n = int(round(TREF / dt))
    means = []
    for k in range(int(t[-1] / TREF)):
        i0 = int(round(k * TREF / dt))
        seg = v[i0:i0 + n]
        if len(seg) == n:
            means.append(sum(seg) / n)
    return means


def settle(means, ev, tnext):
    c0, c1 = int(ev / TREF) + 1, int(tnext / TREF) - 1
    final = sum(means[c1 - 8:c1]) / 8
    last_out = c0
    for k in range(c0, c1):
        if abs(means[k] - final) > 1e-3:
            last_out = k + 1
    return final, last_out - ev / TREF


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
