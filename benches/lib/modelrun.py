"""Block measurements for the real-number models of Kavlin-Core, and the model runs built on them.

The models (`model/*.sv`, architecture section 8, "Model equations") take every number from a
parameter folder that a bench writes in its own run folder at its own corner (design review,
RV-6): nothing here is cached or shared between benches.

Measurements, each through kspice (the corner's header and the cell netlist under signoff):
  osc_table     ring + bank + d2s (+ 21 fF), one gear transient at the loop's step (5 ps; 2.5 at ff) a band with vctrl stepped
                through its levels (the transistor loop's method and step, design review RV-8);
                frequency of each level from the output's rising and falling crossings after
                the level settles
  pump_table    cp_main with cp_amp on its dump node and cp_aux, ideal vctrl, the bias cell: up and
                down current of each code at each vctrl, cp_aux's up and down current at code 160
  reset_pulse   red + pfd loaded by cp_main and cp_aux (their real switch gates, design review
                RV-11), ref and div edges together: the overlap of UP and DN at VDD/2
  preset_meas   the preset bench's deck (preset + lpf + bias): taps 1, 8, 14, the trim step and
                the settling after each event
  filter_values R, C1, C2 read from spice/lpf.sp, times the corner's rspread and cspread
  measure_blocks  all of them for the model bench (and lock_time): every band at the preset's
                three taps, the bands the loop can lock in over the window, the pump table, the
                preset and its DR-1 skews, the reset pulse and the filter (two ngspice processes)
The decks of the first three are templates in benches/ (model_osc.sp, model_pump.sp,
model_reset.sp) that this module fills in with the numbers each run needs; preset_meas runs the
preset bench's own deck (benches/preset.py, settle_body) with a current probe on ib0's load and
its measure written in.

Model runs (Icarus Verilog, `iverilog -g2012`):
  measure_step_params(c, wd, band, vlock)   the few measurements the locked step needs
  step_response(params, ...)                the model loop locked at N, reference advanced by
                                            step_ps: e[k] = divider edge - reference edge
"""
import concurrent.futures as cf
import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

import kspice
from kspice import BenchError
from redlib import edges

ROOT = kspice.ROOT
MODEL = ROOT / "model"
TEMPLATES = ROOT / "benches"    # the decks' templates: model_osc.sp, model_pump.sp, model_reset.sp
FREF = 250e6
TREF = 1.0 / FREF
STEP_PS = 5.0            # the transistor loop's step and method (design review, RV-8)
FF_STEP_PS = 2.5         # the loop's step at ff (benches/loop.py takes it from here: its whole
                         # core stalls at ff at 5 ps with default tolerances; note on the ff
                         # stall, fourth attempt); at 2.5 ps gear gives band 4 at ff a Kvco
                         # 2 % above the 5 ps figure (8.90 against 8.72 GHz/V), so the model is
                         # measured at the loop's own step at every corner


def step_ps(c):
    """The transistor loop's largest step at corner c, in ps (the model's blocks are measured
    at it: RV-8)."""
    return FF_STEP_PS if c["process"] == "ff" else STEP_PS
METHOD = "gear"
OPTIONS = "rshunt=1e10"  # as the loop bench: a DC path on every node for the kit's model
CLOAD = "21f"            # 20 fF clock-tree load + 1 fF of the prescaler's input (specification)

# rough f(0.50 VDD) of band 0 and the band ratio by process (the oscillator bench's estimates):
# they size each level's length only; a level with too few edges fails the run
F0_EST = {"tt": 1.62e9, "ss": 0.98e9, "ff": 2.15e9}
R_EST = {"tt": 1.083, "ss": 1.09, "ff": 1.072}
SETTLE_CYC = 1           # cycles left to settle after each vctrl step (the ring follows at once)
MEAS_CYC = 2             # cycles measured on each level at least (edges interpolated at VDD/2:
                         # about 1e-4 of the period, against the 4e-3 of a 256-edge count)
SLACK_CYC = 0.5          # the first VDD/2 crossing after the settling, rising or falling, comes
                         # within half a cycle: MEAS_CYC + 1 crossings of one polarity follow
START_S = 0.5e-9         # the ring's start from its operating point with the kick
PRESET_WIN = 400e-9      # the preset deck's window an event (100 reference cycles): the 8 -> 14
                         # change settles within 1 mV in 78 cycles at ss (19 at tt), so a
                         # shorter window would move the taps and the trim step
RESET_CYC = 6            # reference edges of the reset-pulse run: 3 pulses measured after 2


def _bits(value, width, prefix):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def _f_guess(c, band, v):
    """A low guess of f(band, v) from the oscillator bench's estimates, for the level lengths."""
    f = F0_EST[c["process"]] * R_EST[c["process"]] ** band
    return 0.8 * f * (0.76 + 0.47 * (v - 0.20) / 0.30)


# ---------------------------------------------------------------- oscillator
def osc_deck(c, band, levels, guess):
    """One transient (template benches/model_osc.sp): vctrl held at each level in turn (10 ps
    ramps between them); each level lasts SETTLE_CYC + MEAS_CYC + SLACK_CYC cycles at the
    guessed (low) frequency guess(v)."""
    vh = 0.5 * c["vdd"]
    pts, t, wins = [], 0.0, []
    for i, v in enumerate(levels):
        f = guess(v)
        tl = (SETTLE_CYC + MEAS_CYC + SLACK_CYC) / f + (START_S if i == 0 else 0.0)
        if i == 0:
            pts.append(f"0 {v:.6f}")
        else:
            pts.append(f"{t + 10e-12:.6e} {v:.6f}")
        wins.append((t + (START_S if i == 0 else 10e-12), t + tl, v, f))
        t += tl
        pts.append(f"{t:.6e} {v:.6f}")
    bandv = {k: ("vdd" if b else "0") for k, b in _bits(band, 4, "band").items()}
    body = kspice.fill(TEMPLATES / "model_osc.sp", **bandv, vctrl_pwl=" ".join(pts),
                       cload=CLOAD, method=METHOD, options=OPTIONS, tstep=f"{step_ps(c)}",
                       tstop=f"{t:.6e}", band=f"{band}")
    return body, wins, vh


def osc_table(c, wd, band_levels, tag="osc", guess=None):
    """{band: (levels, freqs)} for {band: [vctrl levels]}, and the CPU seconds. guess(band, v)
    is a low guess of the frequency (default: the oscillator bench's estimates). A level's
    frequency is the mean of its rising and its falling crossings' (each polarity with
    MEAS_CYC + 1 crossings or more after the settling: cycles over the time they span); a level
    where neither polarity has them fails the run."""
    out, cpu = {}, 0.0
    g = guess or (lambda b, v: _f_guess(c, b, v))
    for band, levels in sorted(band_levels.items()):
        body, wins, vh = osc_deck(c, band, levels, lambda v: g(band, v))
        r = kspice.run(body, c, wd, name=f"{tag}_b{band}", cells=["ring_stage", "bank", "d2s"],
                       parents=["ring"], expect=["done"])
        cpu += r["_cpu_s"]
        d = np.loadtxt(wd / f"osc_b{band}.txt", skiprows=1)
        pol = [edges(d[:, 0], d[:, 1], vh, True), edges(d[:, 0], d[:, 1], vh, False)]
        fs = []
        for a, b, v, fg in wins:
            got = []
            for e in pol:
                ee = e[(e > a + SETTLE_CYC / fg) & (e <= b)]
                if len(ee) >= MEAS_CYC + 1:
                    got.append((len(ee) - 1) / (ee[-1] - ee[0]))
            if not got:
                raise BenchError(f"oscillator band {band} at {v:.4f} V: fewer than "
                                 f"{MEAS_CYC + 1} crossings of either polarity")
            fs.append(sum(got) / len(got))
        out[band] = (list(levels), fs)
    return out, cpu


# ---------------------------------------------------------------- pump
T0_PUMP = 20e-9
TSEG_PUMP = 30e-9


def _pwl(values, t0, tseg):
    """The points of a PWL that steps to each value in turn, every tseg from t0, in 10 ps."""
    pts = ["0 0"]
    for k, v in enumerate(values):
        t = t0 + k * tseg
        pts.append(f"{t:.6e} {pts[-1].split()[-1]} {t + 10e-12:.6e} {v:.6g}")
    return " ".join(pts)


def pump_table(c, wd, codes, vcs, tag="pump"):
    """Up and down current of cp_main for each (code, vctrl) and cp_aux's at code 160, fed by the
    bias cell (ib0 to cp_main, ib1 to cp_amp), so that the currents carry the corner's ib as the
    preset's step does (the trim relies on both following ib). Returns
    ({(code, vc): (iup, idn)}, {vc: (iaux_up, iaux_dn)}, ib0, cpu_s). Each held state lasts
    30 ns, means over its last 10 ns; a first, unmeasured state lets the servo start (template
    benches/model_pump.sp)."""
    vdd = c["vdd"]
    # by code, then vctrl: the replica servo of cp_main re-settles least between segments
    seg = [(code, v, st) for code in codes for v in vcs for st in ("up", "dn")]
    seg += [(160, v, st) for v in vcs for st in ("a_up", "a_dn")]
    # a first, unmeasured segment in the first state: the servo and amplifier start up in it
    seg = [seg[0]] + seg
    states = {"up": (1, 0, 0, 0), "dn": (0, 1, 0, 0), "a_up": (0, 0, 1, 0), "a_dn": (0, 0, 0, 1)}
    src = dict(vc=[v for _, v, _ in seg], vca=[v for _, v, _ in seg])
    for b in range(8):
        src[f"t{b}"] = [vdd * ((code >> b) & 1) for code, _, _ in seg]
    for k, name in enumerate(["up", "dn", "up2", "dn2"]):
        src[name] = [vdd * states[st][k] for _, _, st in seg]
    src["upb"] = [vdd * (1 - states[st][0]) for _, _, st in seg]
    src["dnb"] = [vdd * (1 - states[st][1]) for _, _, st in seg]
    tend = T0_PUMP + len(seg) * TSEG_PUMP
    meas, exp = [], []
    for k, (code, v, st) in enumerate(seg):
        if k == 0:
            continue
        t1 = T0_PUMP + (k + 1) * TSEG_PUMP
        t0 = t1 - 10e-9
        sname = "Vma" if st.startswith("a_") else "Vm"
        n = f"i{k}"
        meas.append(f"meas tran {n} avg i({sname}) from={t0:.6e} to={t1:.6e}")
        meas.append(f'echo "@@ {n} $&{n}"')
        exp.append(n)
    exp.append("ib0")
    # the steps at each change (the PWL breakpoints, 0.05 ns); 0.1 ns at most where the states
    # are held and nothing switches (the currents move by 2e-5 against 0.05 ns throughout). A
    # 0.15 ns cap stalled at the bias cell's vbn at tt (note on the pump table's time step); the
    # sign-off voids a run whose log reports a stall even when a retry succeeds, so the table
    # takes the finer cap from the start
    values = dict({k: _pwl(x, T0_PUMP, TSEG_PUMP) for k, x in src.items()}, vsupply=f"{vdd}",
                  tend=f"{tend:.6e}", ib0_from=f"{tend - 10e-9:.6e}", meas="\n".join(meas))
    r = kspice.run(kspice.fill(TEMPLATES / "model_pump.sp", **values, tmax="0.1n"), c, wd,
                   name=tag, cells=["cp_main", "cp_amp", "cp_aux", "bias"], parents=[],
                   expect=exp)
    main, aux = {}, {}
    for k, (code, v, st) in enumerate(seg):
        if k == 0:
            continue
        i = r[f"i{k}"]          # current from the source into the pump's vctrl node
        if st == "up":
            main.setdefault((code, v), [0, 0])[0] = -i
        elif st == "dn":
            main.setdefault((code, v), [0, 0])[1] = i
        elif st == "a_up":
            aux.setdefault(v, [0, 0])[0] = -i
        else:
            aux.setdefault(v, [0, 0])[1] = i
    for key, (u, d) in list(main.items()) + list(aux.items()):
        if not (u > 0 and d > 0):
            raise BenchError(f"pump: no current at {key}: up {u}, down {d}")
    return main, aux, r["ib0"], r["_cpu_s"]


# ---------------------------------------------------------------- detector
def reset_pulse(c, wd, tag="pfd"):
    """Overlap of UP and DN at VDD/2 with ref and div edges together (lock), red + pfd driving
    cp_main and cp_aux (the bias cell, vctrl an ideal source at 0.35 V; template
    benches/model_reset.sp). Mean over the cycles after 2 (RESET_CYC - 3 cycles); returns
    (reset_s, cpu_s)."""
    from redlib import clock_pwl, pulses, overlap
    t0 = 4e-9
    ref = [t0 + i * TREF for i in range(RESET_CYC)]
    body = kspice.fill(TEMPLATES / "model_reset.sp", en_t0=f"{t0 - TREF / 2:.6e}",
                       en_t1=f"{t0 - TREF / 2 + 20e-12:.6e}", clock=clock_pwl(ref),
                       method=METHOD, options=OPTIONS, tstep=f"{step_ps(c)}", tstop=f"{ref[-1]:.6e}")
    r = kspice.run(body, c, wd, name=tag, cells=["red", "pfd", "cp_main", "cp_amp", "cp_aux", "bias"],
                   parents=[], expect=["done"])
    d = np.loadtxt(wd / "pfd.txt", skiprows=1)
    t, vh = d[:, 0], 0.5 * c["vdd"]
    a, b = ref[2] - 0.5e-9, ref[-1] - 0.5e-9
    pu = pulses(t, d[:, 1], vh, a, b)
    pd = pulses(t, d[:, 2], vh, a - 0.1e-9, b)
    ov = overlap(pu, pd)
    if len(ov) < 3 or min(ov) <= 0:
        raise BenchError(f"reset pulse: {len(ov)} UP pulses with overlap {ov}")
    return float(np.mean(ov)), r["_cpu_s"]


# ---------------------------------------------------------------- preset
def with_spread(c, rspread, cspread):
    """The corner c with its resistor and capacitor spreads replaced (the design review's DR-1
    test runs the trim with R and C skewed apart); decks run with it get a header with those
    spreads (under signoff, the corner's header with its two .param values replaced)."""
    c2 = dict(c, rspread=rspread, cspread=cspread)
    return c2


def preset_meas(c, wd, tag="preset"):
    """The preset bench's settle deck (preset + lpf + bias), with the bias cell's ib0 measured
    into its diode load: {'tap1','tap8','tap14','step','tau','ib0'} and cpu_s. tau is the time
    constant of a first-order settling that takes the worse of the two tap changes (8 -> 14,
    14 -> 1) to 1 mV in the reference cycles the deck measured."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("preset_bench", ROOT / "benches" / "preset.py")
    pb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pb)
    (wd / "vctrl.txt").unlink(missing_ok=True)
    tev, tend = pb.events(PRESET_WIN)
    body = pb.settle_body(PRESET_WIN)
    if "NLd0 ib0 ib0 0 0" not in body or "\nlinearize" not in body:
        raise BenchError("preset bench deck: no ib0 load to measure")
    body = body.replace("NLd0 ib0 ib0 0 0", "Vib0 ib0 ib0x 0\nNLd0 ib0x ib0x 0 0")
    # before `linearize`, which leaves only vctrl in its plot
    body = body.replace("\nlinearize", f"\nmeas tran ib0 avg i(Vib0) from={tend - 120e-9:.6e} "
                        f"to={tend - 20e-9:.6e}\necho \"@@ ib0 $&ib0\"\nlinearize", 1)
    # A stopped time step is repeated once with Gear's integration instead of the trapezoidal
    # rule (kspice.gear_after_stall: the same circuit and events; trap can ring at a stiff node).
    # Anything else, or a second stop, fails the bench.
    gear = kspice.gear_after_stall(
        suffix="_retry", before=lambda: (wd / "vctrl.txt").unlink(missing_ok=True))
    f = kspice.run(body, c, wd, name=tag, cells=["preset", "lpf", "bias"], parents=[],
                   expect=["vend", "ib0"], fallbacks=[gear])
    means = pb.cycle_means(wd / "vctrl.txt")
    bounds = tev[1:] + [tend]
    res = [pb.settle(means, e, b) for e, b in zip(tev, bounds)]
    tap8, tap14, tap1, stepped = res[0][0], res[1][0], res[2][0], res[3][0]
    # first-order settling: |dV| e^(-t/tau) = 1 mV at the measured cycle count (tap changes E2, E3)
    taus = []
    for (fin, cyc), prev in ((res[1], tap8), (res[2], tap14)):
        dv = abs(fin - prev)
        if dv > 1e-3 and cyc > 0:
            taus.append(cyc * TREF / math.log(dv / 1e-3))
    if not taus:
        raise BenchError("preset: no settling measured")
    return dict(tap1=tap1, tap8=tap8, tap14=tap14, step=stepped - tap1, tau=max(taus),
                ib0=f["ib0"]), f["_cpu_s"]


# ---------------------------------------------------------------- filter
def filter_values(c):
    """R, C1, C2 of spice/lpf.sp at the corner (designed value times rspread, cspread)."""
    text = (ROOT / "spice" / "lpf.sp").read_text()
    val = {}
    for name in ("R1", "C1", "C2"):
        m = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kpfnu]?)\*(rspread|cspread)\}}",
                      text, re.M)
        if not m:
            raise BenchError(f"lpf.sp: no designed value for {name}")
        x = float(m.group(1)) * {"": 1, "k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9,
                                 "u": 1e-6}[m.group(2)]
        val[name] = x * c[m.group(3)]
    return val["R1"], val["C1"], val["C2"]


# ---------------------------------------------------------------- monotone cubic (as model/kv_osc.sv)
def pchip_slopes(x, y):
    """Fritsch-Carlson slopes, the same rule as kv_osc's table (architecture section 8)."""
    n = len(x)
    h = [x[i + 1] - x[i] for i in range(n - 1)]
    dl = [(y[i + 1] - y[i]) / h[i] for i in range(n - 1)]
    m = [0.0] * n
    if n == 2:
        return [dl[0], dl[0]]
    m[0], m[-1] = dl[0], dl[-1]
    for i in range(1, n - 1):
        if dl[i - 1] * dl[i] <= 0:
            m[i] = 0.0
        else:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            m[i] = (w1 + w2) / (w1 / dl[i - 1] + w2 / dl[i])
    return m


def pchip_eval(x, y, m, v):
    """(f, df/dv) at v; beyond the ends, the end point's slope."""
    n = len(x)
    if v <= x[0]:
        return y[0] + m[0] * (v - x[0]), m[0]
    if v >= x[-1]:
        return y[-1] + m[-1] * (v - x[-1]), m[-1]
    i = 0
    while v > x[i + 1]:
        i += 1
    h = x[i + 1] - x[i]
    s = (v - x[i]) / h
    h00, h10, h01, h11 = 2 * s ** 3 - 3 * s ** 2 + 1, s ** 3 - 2 * s ** 2 + s, \
        -2 * s ** 3 + 3 * s ** 2, s ** 3 - s ** 2
    f = h00 * y[i] + h10 * h * m[i] + h01 * y[i + 1] + h11 * h * m[i + 1]
    d00, d10, d01, d11 = (6 * s ** 2 - 6 * s) / h, 3 * s ** 2 - 4 * s + 1, \
        (-6 * s ** 2 + 6 * s) / h, 3 * s ** 2 - 2 * s
    df = d00 * y[i] + d10 * m[i] + d01 * y[i + 1] + d11 * m[i + 1]
    return f, df


def osc_solve(levels, freqs, ft):
    """vctrl where the interpolated curve gives ft, and the local slope there."""
    pts = sorted(zip(levels, freqs))
    x, y = [p[0] for p in pts], [p[1] for p in pts]
    m = pchip_slopes(x, y)
    lo, hi = x[0] - 0.1, x[-1] + 0.1
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if pchip_eval(x, y, m, mid)[0] < ft:
            lo = mid
        else:
            hi = mid
    v = 0.5 * (lo + hi)
    return v, pchip_eval(x, y, m, v)[1]


# ---------------------------------------------------------------- the model bench's block measurements
# (the model bench and lock_time run them: every block measured at the corner for the model)
NS = list(range(10, 17))
CODES = [64, 112, 160, 208, 255]
VCS = [0.22, 0.34, 0.46]
GRID = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]   # the window in 50 mV steps
TAP_GAP = 0.010                # a grid level this near a tap is left out (the tap serves):
                               # two levels 1 mV apart would give the curve a noisy local slope
SKEWS = {"rhi_cl": (1.2, 0.8), "rlo_ch": (0.8, 1.2)}
AMBIG = 0.02                   # two bands whose tap-8 frequencies lie this near N fref alike
                               # (in |f/(N fref) - 1|): both measured over the window (a count
                               # is 256 edges, so the search's rounding is 0.4 % a count)


def lock_bands(osc, searches):
    """Bands the sequencer's search can choose: for each (tap 8 voltage, [N]), the band whose
    frequency at tap 8 (the monotone cubic through its tap points) lies nearest N fref, and the
    next nearest when it lies within AMBIG of it. Sorted."""
    out = set()
    for v8, ns in searches:
        f8 = {b: pchip_eval(*_xy3(osc, b), v8)[0] for b in range(16)}
        for n in ns:
            ft = n * FREF
            d = sorted((abs(f8[b] / ft - 1), b) for b in range(16))
            out.add(d[0][1])
            if d[1][0] - d[0][0] < AMBIG:
                out.add(d[1][1])
    return sorted(out)


def _xy3(osc, b):
    x, y = osc[b]
    return x, y, pchip_slopes(x, y)


def measure_blocks(c, wd):
    """Every block the model needs, measured at corner c in WD: the preset (and its DR-1 skews),
    the pump table, every band at the three taps, the bands the loop can lock in over the
    window, the reset pulse and the filter; returns the parameter dict."""
    cpu = {}
    pool = cf.ThreadPoolExecutor(max_workers=2)     # two ngspice processes at most
    # one run folder a worker (design review RV-22): every run that goes on beside another
    # has a subfolder of its own
    for sub in ("preset", "pump", "pfd"):
        (wd / sub).mkdir(exist_ok=True)
    pre_f = pool.submit(preset_meas, c, wd / "preset")
    pump_f = pool.submit(pump_table, c, wd / "pump", CODES, VCS)
    pre, cpu["preset"] = pre_f.result()
    taps = [round(pre["tap1"], 5), round(pre["tap8"], 5), round(pre["tap14"], 5)]
    print(f"# preset: taps 1, 8, 14 at {taps[0]:.4f}, {taps[1]:.4f}, {taps[2]:.4f} V, step "
          f"{pre['step'] * 1e3:.2f} mV, settling tau {pre['tau'] * 1e9:.1f} ns, ib0 "
          f"{pre['ib0'] * 1e6:.3f} uA", flush=True)
    # every band at the three taps: two chains (even and odd bands) in two ngspice processes,
    # each band's level lengths from the band two below it (slower), the first from estimates
    wd1 = wd / "osc_taps"
    wd1.mkdir(exist_ok=True)

    def chain(bands):
        got, cp = {}, 0.0
        prev = None
        for b in bands:
            (wd1 / f"b{b}").mkdir(exist_ok=True)
            g = None
            if prev is not None:
                # the band two below, times the corner's band-ratio estimate squared less 8 %:
                # a low guess, as each level's length needs (the least two-band ratio measured
                # at 0.50 VDD is 1.168 at tt, 1.171 at ss, 1.114 at ff; this gives 1.079, 1.093,
                # 1.057)
                fp = dict(zip(*prev))
                r2 = 0.92 * R_EST[c["process"]] ** 2
                g = (lambda band, v, fp=fp, r2=r2:
                     r2 * (min(fp.values()) if v not in fp else fp[v]))
            t, x = osc_table(c, wd1 / f"b{b}", {b: taps}, f"taps{b}", g)
            got[b] = t[b]
            prev = t[b]
            cp += x
        return got, cp
    ch = [pool.submit(chain, list(range(0, 16, 2))), pool.submit(chain, list(range(1, 16, 2)))]
    skew_f = {}
    for key, (rs, cs) in SKEWS.items():
        (wd / f"skew_{key}").mkdir(exist_ok=True)
        skew_f[key] = pool.submit(preset_meas, with_spread(c, rs, cs), wd / f"skew_{key}",
                                  f"preset_{key}")
    osc = {}
    cpu["osc_taps"] = 0.0
    for fu in ch:
        t, cp = fu.result()
        osc.update(t)
        cpu["osc_taps"] += cp
    main, aux, ib0_pump, cpu["pump"] = pump_f.result()
    # the skewed spreads' preset (design review DR-1): its tap 8 is where the band search of
    # the skewed runs counts, so it takes part in choosing the bands measured over the window
    skew_pre = {}
    for key, fu in skew_f.items():
        skew_pre[key], cpu[f"preset_{key}"] = fu.result()
    # the bands the loop can lock in: for each N, the band the sequencer's search chooses from
    # the counts at tap 8 (the nearest to N fref), and the runner-up where the two lie within
    # AMBIG of each other (the counts' rounding, and the skewed runs' own tap 8 at N = 16)
    full = lock_bands(osc, [(taps[1], NS)] + [(round(skew_pre[k]["tap8"], 5), [16])
                                              for k in SKEWS])
    print(f"# bands measured over the window: {full}", flush=True)
    grid = [v for v in GRID if all(abs(v - t) > TAP_GAP for t in taps)]
    wd2 = wd / "osc_full"
    wd2.mkdir(exist_ok=True)
    futs = {}
    for b in full:
        (wd2 / f"b{b}").mkdir(exist_ok=True)
        # level lengths from the quadratic through the band's three taps, 10 % low
        (x0, x1, x2), (y0, y1, y2) = osc[b]

        def guess(band, v, x0=x0, x1=x1, x2=x2, y0=y0, y1=y1, y2=y2):
            q = (y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
                 + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
                 + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1)))
            return 0.9 * max(q, 0.5 * y0)
        futs[b] = pool.submit(osc_table, c, wd2 / f"b{b}", {b: grid}, f"full{b}", guess)
    rst_f = pool.submit(reset_pulse, c, wd / "pfd")
    cpu["osc_full"] = 0.0
    for b, fu in futs.items():
        t, cp = fu.result()
        lv = list(osc[b][0]) + t[b][0]
        fs = list(osc[b][1]) + t[b][1]
        pts = sorted(zip(lv, fs))
        osc[b] = ([p[0] for p in pts], [p[1] for p in pts])
        cpu["osc_full"] += cp
    rst, cpu["reset"] = rst_f.result()
    pool.shutdown()
    for b in range(16):
        fs = osc[b][1]
        if any(y <= x for x, y in zip(fs, fs[1:])):
            print(f"# note: band {b} table not monotonic in vctrl: {[round(f / 1e9, 4) for f in fs]}")
    p = dict(osc=osc, pump=main, aux=aux, reset=rst, filter=filter_values(c), preset=pre,
             ib0_pump=ib0_pump, full=full, taps=taps, skew_pre=skew_pre)
    print(f"# reset pulse {rst * 1e12:.2f} ps; pump code 160 at 0.34 V: up "
          f"{main[(160, 0.34)][0] * 1e6:.3f} uA, down {main[(160, 0.34)][1] * 1e6:.3f} uA; "
          f"ib0 {ib0_pump * 1e6:.3f} uA", flush=True)
    print("# CPU s: " + ", ".join(f"{k} {v:.0f}" for k, v in cpu.items()), flush=True)
    return p


# ---------------------------------------------------------------- parameter folder
def write_params(pdir, p):
    """The run's parameter files, one for each model (model/*.sv read them at time 0)."""
    pdir = pathlib.Path(pdir)
    pdir.mkdir(parents=True, exist_ok=True)
    with open(pdir / "osc.txt", "w") as fh:      # band  vctrl_V  f_Hz  (ascending vctrl)
        for band, (lv, fs) in sorted(p["osc"].items()):
            for v, f in sorted(zip(lv, fs)):
                fh.write(f"{band} {v:.6f} {f:.6e}\n")
    with open(pdir / "pump.txt", "w") as fh:     # code  vctrl_V  Iup_A  Idn_A
        for (code, v), (u, d) in sorted(p["pump"].items()):
            fh.write(f"{code} {v:.6f} {u:.6e} {d:.6e}\n")
    with open(pdir / "aux.txt", "w") as fh:      # vctrl_V  Iaux_up/Iup(160)  Iaux_dn/Idn(160)
        for v, (u, d) in sorted(p["aux"].items()):
            mu, md = p["pump"][(160, v)]
            fh.write(f"{v:.6f} {u / mu:.6e} {d / md:.6e}\n")
    (pdir / "pfd.txt").write_text(f"{p['reset']:.6e}\n")       # reset pulse, s
    R, C1, C2 = p["filter"]
    (pdir / "lpf.txt").write_text(f"{R:.6e} {C1:.6e} {C2:.6e}\n")
    pr = p.get("preset", dict(tap1=0.0, tap8=0.0, tap14=0.0, step=0.0, tau=1e-9))
    (pdir / "preset.txt").write_text(
        f"{pr['tap1']:.6e} {pr['tap8']:.6e} {pr['tap14']:.6e} {pr['step']:.6e} {pr['tau']:.6e}\n")
    return pdir


# ---------------------------------------------------------------- the locked step (model_match)
def measure_step_params(c, wd, band, vlock):
    """The block measurements of the locked step at this corner (about 2 CPU minutes): the
    oscillator's f(vctrl) in `band` at 7 levels 15 mV apart around vlock, the pump's up and
    down current at code 160 at three levels around vlock, cp_aux's, the reset pulse, and the
    filter's R, C1, C2. Returns a dict for step_response (and write_params)."""
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    levels = [round(vlock + 0.015 * k, 6) for k in range(-3, 4)]
    osc, cpu = osc_table(c, wd, {band: levels}, tag="step_osc")
    vcs = [round(vlock + d, 4) for d in (-0.03, 0.0, 0.03)]
    main, aux, ib0, t = pump_table(c, wd, [160], vcs, tag="step_pump")
    cpu += t
    rst, t = reset_pulse(c, wd, tag="step_pfd")
    cpu += t
    return dict(corner=c["name"], osc=osc, pump=main, aux=aux, reset=rst,
                filter=filter_values(c), cpu_s=cpu)


def read_log(path):
    """The model run's event log: ({kind: [values]}, the end line's fields)."""
    ev = {k: [] for k in "sbtplekrwxvd"}
    end = None
    for line in pathlib.Path(path).read_text().split("\n"):
        s = line.split()
        if not s:
            continue
        if s[0] == "end":
            end = s[1:]
        elif s[0] in ev:
            ev[s[0]].append([float(x) for x in s[1:]])
    if end is None:
        raise BenchError(f"{path}: the model run did not finish")
    return ev, end


def compile_model(wd, tb, out="sim", rtl=False):
    """iverilog -g2012 of model/*.sv (with rtl/*.sv, the logic as it is synthesised, when rtl is
    set) and the bench `tb`."""
    srcs = sorted(str(p) for p in MODEL.glob("*.sv"))
    if rtl:
        r = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
        if not r:
            raise BenchError("no rtl/*.sv to compile")
        srcs += r
    cmd = ["iverilog", "-g2012", "-o", str(pathlib.Path(wd) / out), "-I", str(MODEL)]
    p = subprocess.run(cmd + srcs + [str(tb)], capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog failed: {p.stderr[-2000:]}")
    return pathlib.Path(wd) / out


def run_vvp(wd, sim, args, log="vvp.log"):
    """The model run; bounded by the bench's own counts (its cycle limits), not by a clock."""
    p = subprocess.run(["vvp", "-n", str(sim)] + args, cwd=wd, capture_output=True, text=True)
    (pathlib.Path(wd) / log).write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "ERROR" in p.stdout or "FATAL" in p.stdout:
        raise BenchError(f"model run failed (exit {p.returncode}); see {pathlib.Path(wd) / log}")
    return p.stdout


def read_edges(path):
    ref, div = [], []
    for line in pathlib.Path(path).read_text().split("\n"):
        s = line.split()
        if len(s) == 2:
            (ref if s[0] == "r" else div).append(float(s[1]) * 1e-12)
    return np.array(ref), np.array(div)


def pair_errors(ref, div):
    """Divider edge minus reference edge for each reference edge (the nearest divider edge)."""
    out = []
    for tr in ref:
        j = np.argmin(np.abs(div - tr))
        out.append(div[j] - tr)
    return np.array(out)


def step_response(params, n=16, band=None, trim=160, step_ps=100.0, cycles=125, vlock=None,
                  wd=None, red_en=1, settle_cycles=400, full=False):
    """The model loop locked at N (no sequencer: the bench drives band, trim, en = 1 and
    red_en as the registers would in manual mode), started at the model's own lock point
    (vctrl where the interpolated curve gives N fref; vlock is only checked against it), run
    `settle_cycles` reference cycles to settle, then the reference advanced by step_ps.
    Returns e[k] (seconds), divider edge minus reference edge of each of the next `cycles`
    reference cycles (k = 0 is the first advanced edge); with full=True a dict that also holds
    the baseline before the step, the start point and the raw edges."""
    if band is None:
        band = sorted(params["osc"])[0]
    wd = pathlib.Path(wd or params.get("wd") or kspice.workdir("modelrun"))
    run = wd / f"step_n{n}_b{band}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    pdir = write_params(run / "params", params)
    lv, fs = params["osc"][band]
    v0, kv = osc_solve(lv, fs, n * FREF)
    if vlock is not None and abs(v0 - vlock) > 0.05:
        raise BenchError(f"the model's lock point {v0:.4f} V is far from {vlock:.4f} V")
    sim = compile_model(run, MODEL / "tb" / "kv_step_tb.sv")
    tstep = settle_cycles + 0.5
    args = [f"+pdir={pdir}/", f"+n={n}", f"+band={band}", f"+trim={trim}", f"+red_en={red_en}",
            f"+v0={v0:.9f}", f"+step_ps={step_ps}", f"+step_cycle={settle_cycles}",
            f"+cycles={settle_cycles + cycles + 4}", "+edges=edges.txt"]
    run_vvp(run, sim, args)
    ref, div = read_edges(run / "edges.txt")
    e = pair_errors(ref, div)
    k0 = settle_cycles           # the first advanced reference edge
    if len(e) < k0 + cycles:
        raise BenchError(f"model step: {len(e)} reference edges, {k0 + cycles} needed")
    res = e[k0:k0 + cycles]
    if not full:
        return res
    return dict(e=res, baseline=e[k0 - 64:k0], v0=v0, kvco=kv, ref=ref, div=div, run=str(run),
                t_step=ref[k0])
