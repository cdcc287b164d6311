"""The preset bench's decks and their reading (design review DR-6, DR-7), shared by the preset
bench (benches/preset.py) and the model's preset measure (modelrun.preset_meas), so that no module
of benches/lib/ loads a bench: the settle deck (benches/preset_settle.sp) with its four events,
the leak deck (benches/preset_leak.sp), the waveform's cycle means and the settling count.
"""
import pathlib

import kspice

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


HERE = pathlib.Path(__file__).resolve().parents[1]   # benches/, where the templates are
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
