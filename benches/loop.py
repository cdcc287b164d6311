#!/usr/bin/env python3
"""Bench `loop`: the whole Kavlin-Core loop (kavlin_core) at N = 16, 4.0 GHz.

There is no logic yet, so the bench sets what the sequencer will set:
  1. band: a binary search on the oscillator alone (ring + d2s, vctrl from an ideal source at
     0.50 VDD, the band-search tap) for the band whose frequency is nearest 4.0 GHz;
  2. vctrl: a secant search in that band for 4.0 GHz (oscillator alone);
  3. a short run of the whole core with en = 0 (pumps off, vctrl and the filter's capacitors
     started by .ic at that vctrl), giving the divider's phase;
  4. the locked run: the same start, the reference placed so that its rising edges meet the
     divider's, en raised on a falling reference edge, then about 0.45 us closed.
Trim is the power-up code 160 (before trim).

Figures (specification, "Rows and figures"): locked (1 when, over the last 64 reference cycles,
every divider rising edge lies within +-20 ps of its mean offset from the reference's rising edge
and the output's mean frequency is within 100 ppm of N fref), cp2_pulses_locked (pulses of up2 or
dn2 wider than 5 ps at VDD/2 in those cycles; printed only when locked), power_mw (mean supply
power over those cycles), lock_time_us (from en rising to the first reference cycle after which
every divider edge stays within +-20 ps of the final mean offset), and the search's results.
"""
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import kspice  # noqa: E402
from redlib import edges  # noqa: E402  (threshold crossings, shared with the detector benches)
import numpy as np  # noqa: E402

N = 16
FREF = 250e6
TREF = 1 / FREF
FTARGET = N * FREF
TRIM = 160
LOCK_CYCLES = 64
CLOSED_NS = float(os.environ.get("KAVLIN_LOOP_CLOSED_NS", "300"))
T_EN_NS = 20.0          # en rises here, after the start-up (a falling reference edge)
TSTOP_NS = T_EN_NS + 4.0 + CLOSED_NS   # both core runs have this end time (the same deck until
                        # vctrl is released; the phase run stops itself after its 22 ns)
RAMP_PS = 200.0         # supply ramp: the divider's flip-flops have no operating point (uic)
STEP_PS = 5.0           # 50 steps per 4 GHz cycle
METHOD = "gear"         # trap stalls at a TSPC edge of the divider ("Timestep too small");
                        # the search and the loop runs use the same method
OPTIONS = os.environ.get("KAVLIN_LOOP_OPTIONS", "rshunt=1e10")
                        # 1e10 ohm to ground on every node (35 pA on vctrl): the kit's model
                        # stalls the step where a node is left with no DC path
FF_OPTIONS = "chgtol=1e-16"   # at ff the whole core stalls in the bias cell at the start
                              # ("Timestep too small" at xbias.vbn) with the default charge
                              # tolerance; a tighter one runs (see the loop note on ff)

# Behavioural stand-ins in use (a stand-in for every cell whose transistor file is missing,
# or as named in KAVLIN_BEHAV while a swap is being tried).
CELLS = kspice.LEAVES


def behav_list():
    env = os.environ.get("KAVLIN_BEHAV")
    names = set(env.split(",")) if env else set()
    only = os.environ.get("KAVLIN_TRANSISTOR")   # while swapping: these cells are transistors,
    if only is not None:                          # every other one its stand-in
        keep = set(only.split(",")) - {""}
        names |= set(CELLS) - keep
        if not keep & {"ring_stage", "bank"}:
            names |= {"ring"}
    names |= set(kspice.missing_cells(CELLS))
    if names & {"ring_stage", "bank"} or not (kspice.ROOT / "spice" / "ring.sp").exists():
        names |= {"ring"}
    if "ring" in names:
        names -= {"ring_stage", "bank"}
    # the stand-in pairs share private conventions: swap them together
    for a, b in (("cp_main", "cp_aux"), ("prescaler", "divider")):
        if a in names or b in names:
            names |= {a, b}
    names.discard("lpf")          # ideal R and C: the cell itself serves
    return sorted(n for n in names if n)


def bits(value, width, prefix):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def logic_sources(levels):
    """Static logic levels: a 1 is tied to the supply node (it follows the supply's ramp)."""
    return "\n".join(f"V{k} {k} {'vdd' if v else '0'} 0" for k, v in sorted(levels.items()))


def ring_ic(prefix, vdd):
    """.ic of the ring's nodes in one state of its oscillation, for the whole core, which starts
    from a supply ramp (uic): from all nodes at 0 V the ring can stay stuck (seen at ff)."""
    lv = [0, vdd, vdd, 0, 0, vdd, vdd, 0]
    names = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]
    return " ".join(f"v({prefix}{n})={v:.4f}" for n, v in zip(names, lv))


def ring_kick(node, t_ps):
    """A 6 fC current pulse into one ring node, so the ring leaves its balanced operating point
    (as in the oscillator bench). The banks' bleeders need the run to start from the operating
    point; only the whole core, whose divider has none, starts from a supply ramp."""
    return f"Ik 0 {node} PULSE(0 200u {t_ps}p 5p 5p 30p 1)"


def osc_freq(c, wd, band, vctrls, behav, tag):
    """Oscillator alone (ring + d2s + 21 fF): output frequency at each vctrl, in Hz.
    One ngspice run for each vctrl (XSPICE stand-ins do not restart cleanly in one session)."""
    out, cpu = [], 0.0
    vh = 0.5 * c["vdd"]
    for i, v in enumerate(vctrls):
        lv = bits(band, 4, "band")
        body = [logic_sources(lv), "Vdd vdd 0 {vdd}", f"Vct vctrl 0 {v:.6f}",
                "Xring vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vdd 0 ring",
                "Xd2s p3 n3 out vdd 0 d2s", "Cload out 0 21f", ring_kick("p0", 0),
                f".option method={METHOD} {OPTIONS}", ".control", "set num_threads=1",
                f"tran {STEP_PS}p 10n 0 {STEP_PS}p",
                f"meas tran ta when v(out)={vh} rise=3",
                f"meas tran tb when v(out)={vh} rise=7",
                "let f = 4/(tb-ta)", 'echo "@@ f $&f"', "quit", ".endc"]
        r = kspice.run("\n".join(body), c, wd, name=f"osc_{tag}_{i}", cells=CELLS, behav=behav,
                       parents=["ring"], expect=["f"])
        out.append(r["f"])
        cpu += r["_cpu_s"]
    return out, cpu


def search(c, wd, behav):
    cpu = 0.0
    vmid = 0.5 * c["vdd"]
    lo, hi = 0, 15
    fmid = {}
    while lo < hi:            # nearest-band binary search at 0.50 VDD (the band-search tap)
        b = (lo + hi + 1) // 2
        (f,), t = osc_freq(c, wd, b, [vmid], behav, f"b{b}")
        cpu += t
        fmid[b] = f
        if f > FTARGET:
            hi = b - 1
        else:
            lo = b
    b = lo
    for cand in (b, b + 1):
        if 0 <= cand <= 15 and cand not in fmid:
            (f,), t = osc_freq(c, wd, cand, [vmid], behav, f"b{cand}")
            cpu += t
            fmid[cand] = f
    band = min((k for k in (b, b + 1) if k in fmid), key=lambda k: abs(math.log(fmid[k] / FTARGET)))
    v0, v1 = vmid - 0.03, vmid + 0.03
    (f0, f1), t = osc_freq(c, wd, band, [v0, v1], behav, "sec0")
    cpu += t
    for it in range(3):       # secant on vctrl
        v2 = v1 + (FTARGET - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, 0.05), c["vdd"] - 0.05)
        (f2,), t = osc_freq(c, wd, band, [v2], behav, f"sec{it + 1}")
        cpu += t
        v0, f0, v1, f1 = v1, f1, v2, f2
        if abs(f2 / FTARGET - 1) < 2e-4:
            break
    # the gain at the lock point, from a pair 15 mV either side (the secant's last pair can be
    # too close together for the frequency's resolution)
    (fa, fb), t = osc_freq(c, wd, band, [v1 - 0.015, v1 + 0.015], behav, "kvco")
    cpu += t
    kvco = (fb - fa) / 0.030
    return band, v1, f1, kvco, cpu


def lpf_ic_nodes():
    """Capacitor nodes of the filter, for .ic (the integrating capacitor starts at vctrl)."""
    text = (kspice.ROOT / "spice" / "lpf.sp").read_text()
    sub = kspice._subckts(text)["lpf"]
    ports = sub.splitlines()[0].split()[2:]
    nodes = set()
    for line in sub.splitlines():
        t = line.split()
        if t and t[0][0].upper() == "C":
            for n in t[1:3]:
                if n not in ("vss", "0"):
                    nodes.add(n)
    return [("vctrl" if n == "vctrl" else f"xcore.xlpf.{n}") for n in nodes if n not in ports[1:]]


def preset_ic_nodes():
    """The disabled preset's trim-step network (switched capacitor c, its hold node m and the
    buffer's feedback node fb) sits at vctrl in steady state, where the reference has been
    switching it all along. From a supply ramp it would start at 0 V and its first transfer
    would pull vctrl down by about 30 mV at the first reference edge, so it starts at vctrl."""
    text = (kspice.ROOT / "spice" / "preset.sp").read_text()
    nodes = ["c", "m", "fb"]
    sub = kspice._subckts(text)["preset"]
    for n in nodes:
        if not re.search(rf"\s{n}\s", sub):
            raise kspice.BenchError(f"preset has no node {n} for the loop bench's start")
    return [f"xcore.xpre.{n}" for n in nodes]


def core_deck(c, band, vstart, t_ref_ns, t_en_ns, tstop_ns, behav, with_en, stop_ns=None):
    lv = {}
    lv.update(bits(N, 5, "n"))
    lv.update(bits(band, 4, "band"))
    lv.update(bits(TRIM, 8, "trim"))
    lv.update(bits(8, 4, "pre_sel"))
    lv.update(red_en=1, pre_en=0, pre_step=0, bias_en=1)
    vdd = c["vdd"]
    half = TREF / 2 * 1e9
    # ref: low until its first rising edge at t_ref_ns, then every Tref (20 ps edges). Until
    # vctrl is released the phase run and the locked run are then the same deck, so the
    # divider's phase read in the first holds in the second.
    ref = (f"Vref ref 0 PULSE(0 {{vdd}} {t_ref_ns - 0.01:.6f}n 20p 20p {half - 0.02:.6f}n "
           f"{TREF * 1e9:.6f}n)" if with_en else "Vref ref 0 0")
    en = (f"Ven en 0 PWL(0 0 {t_en_ns:.6f}n 0 {t_en_ns + 0.02:.6f}n {{vdd}})" if with_en
          else "Ven en 0 0")
    ics = " ".join(f"v({n})={vstart:.6f}" for n in lpf_ic_nodes() + preset_ic_nodes())
    # The bench holds vctrl at the searched value through an ideal switch until 2 ns before en,
    # so the start-up of the blocks (uic) cannot move it; then the loop owns it.
    t_rel = t_en_ns - 2.0 if with_en else tstop_ns + 1.0
    body = [logic_sources(lv), f"Vdd vdd 0 PWL(0 0 {RAMP_PS}p {{vdd}})", ref, en,
            "Xcore ref clkout div vctrl n4 n3 n2 n1 n0 band3 band2 band1 band0 trim7 trim6 trim5"
            " trim4 trim3 trim2 trim1 trim0 red_en en pre_en pre_sel3 pre_sel2 pre_sel1 pre_sel0"
            " pre_step bias_en vdd 0 kavlin_core",
            "Cload clkout 0 20f",
            f"Vhold hold 0 {vstart:.6f}", "Shold vctrl hold hctl 0 swhold",
            f"Vhctl hctl 0 PWL(0 1 {t_rel:.6f}n 1 {t_rel + 0.01:.6f}n 0)",
            ".model swhold sw(vt=0.5 vh=0 ron=10 roff=1e15)",
            f".ic {ics} {ring_ic('xcore.r', vdd)}",
            f".option method={METHOD} {OPTIONS} {FF_OPTIONS if c['process'] == 'ff' else ''}",
            ".control", "set num_threads=1",
            (f"stop when time > {stop_ns}n" if stop_ns else "*"),
            f"tran {STEP_PS}p {tstop_ns}n 0 {STEP_PS}p uic",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            "wrdata wave.txt v(ref) v(div) v(clkout) v(vctrl) v(xcore.up2) v(xcore.dn2) i(vdd)",
            'echo "@@ done 1"', "rusage all", "quit", ".endc"]
    return "\n".join(body)


def read_wave(path):
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[0] < 100:
        raise kspice.BenchError(f"{path}: no waveform")
    return d


def pulses_wider(t, v, level, width):
    r = edges(t, v, level, True)
    f = edges(t, v, level, False)
    n = 0
    for tr in r:
        later = f[f > tr]
        end = later[0] if len(later) else t[-1]
        if end - tr > width:
            n += 1
    if len(f) and (len(r) == 0 or f[0] < r[0]) and v[0] > level and f[0] - t[0] > width:
        n += 1          # high at the window's start
    return n


def main():
    name, c = kspice.corner_from_args()
    wd = kspice.workdir("loop")
    behav = behav_list()
    print(f"loop bench at {name}; behavioural stand-ins: {', '.join(behav) or 'none'}", flush=True)
    band, vstart, fstart, kvco, cpu = search(c, wd, behav)
    print(f"search: band {band}, vctrl {vstart:.4f} V gives {fstart / 1e9:.5f} GHz, "
          f"Kvco {kvco / 1e9:.3f} GHz/V", flush=True)
    # 3. divider phase with the loop open (vctrl held): the whole core's output frequency at the
    # searched vctrl can differ a little from the oscillator alone's, so the phase run measures
    # it over its last 12 ns and, if it is off by more than 100 ppm, corrects vctrl along the
    # gain once and runs again
    pre_ns = T_EN_NS + 2.0
    for attempt in range(2):
        r = kspice.run(core_deck(c, band, vstart, 1.0, T_EN_NS, TSTOP_NS, behav, False,
                                 stop_ns=pre_ns), c, wd,
                       name=f"phase{attempt}", behav=behav, expect=["done"])
        cpu += r["_cpu_s"]
        d = read_wave(wd / "wave.txt")
        t, vdiv = d[:, 0], d[:, 2]
        ce = edges(t, d[:, 3], 0.5 * c["vdd"])
        ce = ce[ce > pre_ns * 1e-9 - 12e-9]
        if len(ce) < 20:
            raise kspice.BenchError("phase run: the output is not running")
        fcore = (len(ce) - 1) / (ce[-1] - ce[0])
        print(f"phase run {attempt}: vctrl {vstart:.5f} V gives {fcore / 1e9:.5f} GHz in the core",
              flush=True)
        if abs(fcore / FTARGET - 1) < 1e-4 or attempt == 1:
            break
        vstart += (FTARGET - fcore) / kvco
    de = edges(t, vdiv, 0.5 * c["vdd"])
    if len(de) < 2:
        raise kspice.BenchError("phase run: fewer than two divider edges")
    tdiv = N / fcore          # the divider's period from the core's measured output frequency
                              # (its first intervals, while it powers up, are not periods)
    # the first reference rising edge after en (en rises on a falling reference edge, half a
    # period before) is placed on the divider's predicted edge
    k = math.ceil((T_EN_NS * 1e-9 + 0.5 * TREF - de[-1]) / tdiv)
    t_first = de[-1] + k * tdiv
    t_en = t_first - 0.5 * TREF
    t_ref0 = t_first
    tstop = TSTOP_NS
    # 4. the locked run
    r = kspice.run(core_deck(c, band, vstart, t_ref0 * 1e9, t_en * 1e9, tstop, behav, True),
                   c, wd, name="locked", behav=behav, expect=["done"])
    cpu += r["_cpu_s"]
    d = read_wave(wd / "wave.txt")
    t = d[:, 0]
    vh = 0.5 * c["vdd"]
    re_ = edges(t, d[:, 1], vh)
    de = edges(t, d[:, 2], vh)
    ce = edges(t, d[:, 3], vh)
    re_ = re_[(re_ > t_en) & (re_ < t[-1] - 0.5 * TREF)]   # each with its divider edge inside
    # pair each reference edge with the nearest divider edge
    offs = []
    for tr in re_:
        j = np.argmin(np.abs(de - tr))
        offs.append(de[j] - tr)
    offs = np.array(offs)
    if len(offs) < LOCK_CYCLES + 1:
        raise kspice.BenchError(f"locked run: only {len(offs)} reference cycles closed")
    win = offs[-LOCK_CYCLES:]
    t0, t1 = re_[-LOCK_CYCLES - 1], re_[-1]
    mean_off = float(np.mean(win))
    spread = float(np.max(np.abs(win - mean_off)))
    cw = ce[(ce >= t0) & (ce <= t1)]
    fout = (len(cw) - 1) / (cw[-1] - cw[0])
    ppm = (fout / FTARGET - 1) * 1e6
    locked = int(spread <= 20e-12 and abs(ppm) <= 100)
    sel = (t >= t0) & (t <= t1)
    ivdd = -d[sel, 7]
    tt = t[sel]
    pmw = float(np.trapezoid(ivdd, tt) / (tt[-1] - tt[0]) * c["vdd"] * 1e3)
    inside = np.abs(offs - mean_off) <= 20e-12
    bad = np.nonzero(~inside)[0]
    k0 = bad[-1] + 1 if len(bad) else 0
    lock_time = (re_[k0] - t_en) * 1e6 if k0 < len(re_) else float("nan")
    cp2 = pulses_wider(tt, d[sel, 5], vh, 5e-12) + pulses_wider(tt, d[sel, 6], vh, 5e-12)
    np.savetxt(wd / "lock_offsets.csv", np.column_stack([re_ - t_en, offs]), delimiter=",",
               header="t_after_en_s,div_minus_ref_s", comments="")
    (wd / "lock_meta.txt").write_text(
        f"{t_en:.12e}\nloop bench, corner {name}, N = {N}, band {band}; "
        f"stand-ins: {', '.join(behav) or 'none'}; locked = {locked}\n")
    print(f"offset mean {mean_off * 1e12:.2f} ps, spread +-{spread * 1e12:.2f} ps, "
          f"fout {fout / 1e9:.6f} GHz ({ppm:+.1f} ppm)", flush=True)
    kspice.figure("band", band, "{:d}")
    kspice.figure("vctrl_start_v", vstart)
    kspice.figure("kvco_ghz_per_v", kvco / 1e9)
    kspice.figure("locked", locked, "{:d}")
    kspice.figure("offset_ps", mean_off * 1e12)
    kspice.figure("offset_spread_ps", spread * 1e12)
    kspice.figure("freq_error_ppm", ppm)
    kspice.figure("power_mw", pmw)
    if locked:
        kspice.figure("cp2_pulses_locked", cp2, "{:d}")
        kspice.figure("lock_time_us", lock_time)
    kspice.figure("cpu_min", cpu / 60)


if __name__ == "__main__":
    try:
        main()
    except kspice.BenchError as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
