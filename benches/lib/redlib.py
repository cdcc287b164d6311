"""Helpers shared by the detector benches (detector, red_range, red_step, red_handback): cell
choice, the detector-and-pump instance block, ideal clock sources with edges at given times, and
waveform edges.  red_range, red_step and red_handback keep their decks as templates
(benches/red_range.sp, red_step.sp, red_handback.sp) with the instance block, the trim sources
and the transient options written out in them: a change to instances(), trim_sources() or
TRAN_OPTIONS here is to be made in those templates too."""
import pathlib
import numpy as np
import kspice

TREF = 4e-9          # 250 MHz reference
TEDGE = 20e-12       # ideal edges (specification, "Conditions")
# Transient options for these decks.  chgtol below a 0.15 fF node's charge (the default stalls
# the step on the flip-flops' internal nodes); a 10 GOhm shunt on every node gives the
# operating point of the dynamic nodes a DC path (70 pA at full swing, below the devices' own
# leakage at 125 C and a 1 mV droop over 8 ns at -40 C).
TRAN_OPTIONS = ".option method=trap chgtol=1e-18 rshunt=1e10"


def choose_cells(names):
    """Transistor cell where spice/CELL.sp exists, else the stand-in; the behavioural cp_main
    and cp_aux share a private convention, so they are swapped together."""
    behav = set(kspice.missing_cells(names))
    if behav & {"cp_main", "cp_aux"}:
        behav |= {"cp_main", "cp_aux"} & set(names)
    return sorted(behav)


def trim_sources(code):
    """Ideal sources on the pump's trim inputs trim0..trim7 for a trim code."""
    return "\n".join(f"Vtr{i} trim{i} 0 {{{'vdd' if (code >> i) & 1 else '0'}}}"
                     for i in range(8))


WIRE = "{0.15f*cspread}"     # wire load on a net between blocks (specification, "Conditions")


def instances(bias=True, lpf=False, pump_vdd="vdd", ib=("ib0", "ib1"), clock_wire=False):
    """The detector-and-pump instance lines as the core connects them: red, pfd, cp_main (trim
    on trim7..trim0, output on vctrl), cp_amp on the dump node, cp_aux; with bias (ib0, ib1 from
    bias_en's bias cell) or, with bias=False, the pumps' reference currents on the nodes `ib`
    from the deck's own sources; with lpf, the loop filter on vctrl.  The pumps sit on pump_vdd
    (a deck that measures the detectors' own power feeds them apart).  Then the wire load on
    every net between these blocks (ref and div too with clock_wire, for a deck whose clocks do
    not come from an ideal source)."""
    i0, i1 = ib
    lines = []
    if bias:
        lines.append("Xbias bias_en ib0 ib1 ib2 vdd 0 bias")
    lines += [
        "Xred ref div up dn en red_en refm divm up2 dn2 vdd 0 red",
        "Xpfd refm divm en up upb dn dnb vdd 0 pfd",
        "Xcp up upb dn dnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 "
        f"{i0} vctrl dump vbpc vbnc {pump_vdd} 0 cp_main",
        f"Xamp vctrl dump {i1} {pump_vdd} 0 cp_amp",
        f"Xaux up2 dn2 vbpc vbnc vctrl {pump_vdd} 0 cp_aux"]
    if lpf:
        lines.append("Xlpf vctrl vdd 0 lpf")
    nets = (["ref", "div"] if clock_wire else []) + \
        "refm divm up upb dn dnb up2 dn2".split() + (["vctrl"] if lpf else []) + \
        (["ib0", "ib1"] if bias else []) + ["dump", "vbpc", "vbnc"]
    lines.append("* wire load on the nets between blocks")
    lines += [f"Cw_{n} {n} 0 {WIRE}" for n in nets]
    return "\n".join(lines)


def clock_pwl(rise_times, vname="{vdd}", high=None):
    """PWL text of a clock that rises at each time in rise_times (20 ps edges) and falls half a
    reference period later (or `high` later)."""
    h = TREF / 2 if high is None else high
    pts = ["0 0"]
    last = 0.0
    for t in rise_times:
        # a pulse that overlaps the next edge would give a PWL whose time goes backwards,
        # which ngspice only warns about (and then draws another clock): refuse it here
        if t <= last:
            raise kspice.BenchError(f"clock edge at {t:.4e} s before the previous pulse ends "
                                    f"({last:.4e} s): pulses of {h:.3e} s overlap")
        pts += [f"{t:.7e} 0", f"{t + TEDGE:.7e} {vname}", f"{t + h:.7e} {vname}",
                f"{t + h + TEDGE:.7e} 0"]
        last = t + h + TEDGE
    return " ".join(pts)


def level_pwl(changes, v0, vname="{vdd}"):
    """PWL of a logic level: changes = [(time, 0 or 1)], starting at v0 (0 or 1)."""
    lv = lambda b: vname if b else "0"
    pts = [f"0 {lv(v0)}"]
    cur = v0
    for t, b in changes:
        pts += [f"{t:.7e} {lv(cur)}", f"{t + TEDGE:.7e} {lv(b)}"]
        cur = b
    return " ".join(pts)


def read_wave(path, names):
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[0] < 100:
        raise kspice.BenchError(f"{path}: no waveform")
    # wr_singlescale with wr_vecnames: time, then one column per vector
    out = {"t": d[:, 0]}
    for i, n in enumerate(names):
        out[n] = d[:, i + 1]
    return out


def edges(t, v, level, rising=True):
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def pulses(t, v, level, t0=None, t1=None, min_width=0.0):
    """(start, end) of every high pulse of v above level, wider than min_width."""
    r = edges(t, v, level, True)
    f = edges(t, v, level, False)
    out = []
    for a in r:
        later = f[f > a]
        b = later[0] if later.size else t[-1]
        if b - a > min_width and (t0 is None or a >= t0) and (t1 is None or a < t1):
            out.append((a, b))
    return out


def overlap(pa, pb):
    """Total time where a pulse of pa and a pulse of pb are both high, per pulse of pa."""
    res = []
    for a0, a1 in pa:
        ov = 0.0
        for b0, b1 in pb:
            ov += max(0.0, min(a1, b1) - max(a0, b0))
        res.append(ov)
    return res


def cumulative(t, v):
    return np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])


def ideal_state(t, ref_edges, div_edges, lim=2):
    """The ideal range-extended detector's state at times t: +1 at each reference edge, -1 at
    each divided edge, saturating at +-lim (lim = 1: a plain detector)."""
    ev = sorted([(x, 1) for x in ref_edges] + [(x, -1) for x in div_edges])
    s = 0
    times, vals = [0.0], [0]
    for x, d in ev:
        s = max(-lim, min(lim, s + d))
        times.append(x)
        vals.append(s)
    idx = np.searchsorted(np.array(times), t, side="right") - 1
    return np.array(vals)[idx]


def high_intervals(t, v, level):
    """Every interval of v above level inside t's span, a level held high at either end of the
    span included (clipped to it): a second pump held on through the window is one interval."""
    r = list(edges(t, v, level, True))
    f = list(edges(t, v, level, False))
    if v[0] > level:
        r.insert(0, t[0])
    out = []
    for a in r:
        later = [x for x in f if x > a]
        out.append((a, later[0] if later else t[-1]))
    return out
