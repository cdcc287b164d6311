#!/usr/bin/env python3
"""The start-up timing diagram of Kavlin-Core: BIAS to LOCKED at N = 16, from the model at one
corner (tt by default), and the table of each state's entry time and duration.

The run is the model bench's own (benches/model.py, benches/lib/modelrun.py), made again here in
full: the block measurements at the corner on the transistor cells (the preset's taps and step,
the pumps' currents, the reset pulse, the oscillator's table; nothing cached, nothing committed
as a number), the parameter folder written from them, then the real logic (rtl/*.sv, top
kavlin_ctrl) around the real-number blocks (model/*.sv, kv_core) in model/tb/kv_model_tb.sv,
scenario 0 (the start-up from power-on) at N = 16, held one lock window after LOCKED. The
diagram is drawn from that run's event log (format in the bench's header): the sequencer's state,
band, trim, pre_en, en, lock and vctrl against time from the release of reset.

Writes docs/startup.png and docs/startup.md (both say they are generated, by this script, from
which commit and corner); the run folder is build/dev/startup/CORNER (logs, parameters).
A run that does not reach LOCKED, a log without its end line, or a state the table needs that
the log does not show is an error (exit non-zero), never a diagram.

Usage: docs/startup.py [--corner tt|ss|ff] [--replot]   (make startup)
  --replot   draw the diagram and table again from the run folder's log (no new run)
About 8 to 9 CPU minutes at tt (two ngspice processes at once; 8.98 and 8.23 in its first two runs),
most of it the oscillator's table.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import kspice  # noqa: E402
import modelrun as mr  # noqa: E402
import model as mb  # noqa: E402  (benches/model.py: its measure() and read_log())

N = 16
HOLD = 1                       # lock windows (256 reference cycles) run after LOCKED
TREF_PS = 4000.0
T0_PS = 110.0                  # kv_model_tb releases rst_n at 110 ps: time 0 of the diagram
STATES = ["BIAS", "PRESET", "BAND", "TRIM", "CLOSE", "LOCK_WAIT", "LOCKED", "NO_BAND"]
OUT_PNG = ROOT / "docs" / "startup.png"
OUT_MD = ROOT / "docs" / "startup.md"


# what the run reads: the logic, the models and their bench, the block measurements, the cells
READS = ["rtl", "model", "benches/model.py", "benches/lib", "benches/model_osc.sp",
         "benches/model_pump.sp", "benches/model_reset.sp",
         "benches/preset_settle.sp", "spice", "docs/startup.py"]


def commit_label():
    return kspice.commit_label(READS, skip=("rtl/tb/",))


def run(cname, c, wd):
    p = mb.measure(c, wd)
    pdir = mr.write_params(wd / "params", p)
    sim = mr.compile_model(wd, mr.MODEL / "tb" / "kv_model_tb.sv", rtl=True)
    ev, end = mb.run_model(sim, wd, "start_n16", pdir,
                           ["+scenario=0", f"+n={N}", f"+hold={HOLD}"])
    rst = p["reset"]
    R, C1, C2 = p["filter"]
    summary = (f"reset pulse {rst * 1e12:.2f} ps; filter R {R:.4g} ohm, C1 {C1 * 1e12:.4g} pF, "
               f"C2 {C2 * 1e12:.4g} pF; preset taps 1, 8, 14 at "
               + ", ".join(f"{v:.4f}" for v in p["taps"]) + " V")
    (wd / "summary.txt").write_text(summary + "\n" + commit_label() + "\n")
    return summary


def load(wd):
    ev, end = mb.read_log(wd / "start_n16" / "model.log")
    if mb.FAILS:
        raise kspice.BenchError("the run's checks failed: " + "; ".join(mb.FAILS))
    if len(end) > 4 and end[4] == "timeout":
        raise kspice.BenchError(f"the model run timed out in state {end[1]}")
    return ev, end


def steps(rows, t_end, col=1):
    """(t, v) of a piecewise-constant signal from its change events, to t_end (us)."""
    t, v = [0.0], [rows[0][col] if rows and rows[0][0] <= T0_PS else 0.0]
    for r in rows:
        tt = max(0.0, (r[0] - T0_PS) * 1e-6)
        t += [tt, tt]
        v += [v[-1], r[col]]
    t.append(t_end)
    v.append(v[-1])
    return t, v


def table(ev):
    """[(state, entry us, duration us, cycles)] of the first pass from BIAS to LOCKED."""
    seq = [(max(0.0, (t - T0_PS) * 1e-6), int(s)) for t, s in ev["s"]]
    if not seq or seq[0][1] != 0:
        seq.insert(0, (0.0, 0))
    rows = []
    for (t, s), nxt in zip(seq, seq[1:] + [None]):
        if s == 6:
            rows.append((STATES[s], t, None, None))
            break
        if nxt is None:
            raise kspice.BenchError(f"the log ends in state {STATES[s]}, before LOCKED")
        rows.append((STATES[s], t, nxt[0] - t, round((nxt[0] - t) * 1e6 / TREF_PS)))
    names = [r[0] for r in rows]
    for s in STATES[:7]:
        if s not in names:
            raise kspice.BenchError(f"state {s} not in the log of the start-up")
    if len(rows) != 7:
        raise kspice.BenchError(f"the start-up went {names}, not BIAS to LOCKED in one pass")
    return rows


def draw(ev, rows, label, summary, cname):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t_lock = rows[-1][1]
    t_end = (ev["r"][-1][0] - T0_PS) * 1e-6
    fig, ax = plt.subplots(6, 1, figsize=(8.0, 8.6), sharex=True, dpi=80,
                           gridspec_kw=dict(height_ratios=[1.5, 1, 1, 1.3, 0.5, 1.6]))
    a_st, a_b, a_t, a_dig, a_lock, a_v = ax
    t, v = steps(ev["s"], t_end)
    a_st.plot(t, v, lw=1.0, color="k")
    a_st.set_yticks(range(7))
    a_st.set_yticklabels(STATES[:7], fontsize=7)
    a_st.set_ylim(-0.5, 6.5)
    a_st.set_ylabel("state", fontsize=8)
    for name, te, dur, _ in rows:
        for a in ax:
            a.axvline(te, color="0.8", lw=0.5, zorder=0)
    t, v = steps(ev["b"], t_end)
    a_b.plot(t, v, lw=0.9)
    a_b.set_ylabel("band", fontsize=8)
    a_b.set_ylim(-0.5, 15.5)
    a_b.set_yticks([0, 4, 8, 12, 15])
    t, v = steps(ev["t"], t_end)
    a_t.plot(t, v, lw=0.9, color="tab:purple")
    a_t.set_ylabel("trim code", fontsize=8)
    a_t.set_ylim(0, 260)
    for i, (key, col, name) in enumerate([("p", 1, "pre_en"), ("p", 3, "pre_step"),
                                          ("e", 1, "en")]):
        t, v = steps(ev[key], t_end, col)
        a_dig.plot(t, [2.4 - 1.2 * i + 0.8 * x for x in v], lw=0.9)
        a_dig.text(-0.01, 2.6 - 1.2 * i, name, fontsize=7, ha="right", va="center",
                   transform=a_dig.get_yaxis_transform())
    a_dig.set_yticks([])
    a_dig.set_ylim(-0.3, 3.5)
    t, v = steps(ev["l"], t_end)
    a_lock.plot(t, v, lw=0.9, color="tab:green")
    a_lock.set_yticks([0, 1])
    a_lock.set_ylabel("lock", fontsize=8)
    a_lock.set_ylim(-0.2, 1.3)
    tr = [(r[0] - T0_PS) * 1e-6 for r in ev["r"]]
    a_v.plot(tr, [r[2] for r in ev["r"]], lw=0.7, color="tab:red")
    a_v.set_ylabel("vctrl (V)", fontsize=8)
    a_v.set_xlabel("time from the release of reset (us)", fontsize=8)
    a_v.set_ylim(-0.02, 0.55)
    for a in ax:
        a.tick_params(labelsize=7)
    a_st.set_xlim(0, t_end)
    fig.suptitle(f"Kavlin-Core start-up at N = {N}, {cname}: model around the real logic "
                 f"(LOCKED at {t_lock:.2f} us)\n"
                 f"docs/startup.py, commit {label}", fontsize=8)
    fig.tight_layout(rect=(0.03, 0, 1, 0.97))
    fig.savefig(OUT_PNG)
    plt.close(fig)


def write_md(ev, rows, label, summary, cname):
    d = [r for r in ev["d"]]
    band = int(mb.value_at(ev["b"], ev["s"][-1][0] + 1))
    code = int(mb.value_at(ev["t"], ev["s"][-1][0] + 1))
    lines = [
        f"<!-- Generated by docs/startup.py (make startup) from commit {label}, corner "
        f"{cname}; do not edit by hand. -->",
        "# Kavlin-Core start-up timing",
        "",
        f"Power-on to LOCKED at N = {N}, corner {cname}: the real logic (top kavlin_ctrl) around "
        "the real-number models of the blocks (kv_core) in the model's bench, scenario 0, with "
        "the blocks' parameters measured on the transistor cells in the same run "
        f"(`docs/startup.py`, commit {label}). Time 0 is the release of the power-on reset; "
        "the diagram is `startup.png` beside this file.",
        "",
        "| state | entry (us) | duration (us) | reference cycles | what it does |",
        "|---|---|---|---|---|",
    ]
    what = {
        "BIAS": "bias_en = 1, pumps off, preset off: the bias start",
        "PRESET": "pre_en = 1 at tap 8 (0.50 VDD), loop open: preset settling",
        "BAND": "binary search of the band at tap 8, then the chosen band and the one above, "
                "taps 1 and 14 (every count 64 + 256 cycles)",
        "TRIM": "preset at the trim tap, counts of 4096 cycles with pre_step off and on, the "
                "division, then the predicted lock tap",
        "CLOSE": "preset released, en on the next falling reference edge",
        "LOCK_WAIT": "the loop's pull-in, then four 256-cycle windows of exactly 256 edges",
        "LOCKED": "lock = 1",
    }
    for name, te, dur, cyc in rows:
        if dur is None:
            lines.append(f"| {name} | {te:.3f} | (held) | | {what[name]} |")
        else:
            lines.append(f"| {name} | {te:.3f} | {dur:.3f} | {cyc} | {what[name]} |")
    lines += [
        "",
        f"LOCKED {rows[-1][1]:.3f} us after the release of reset, band {band}, trim code {code}"
        + (f" (dcount {int(d[0][1])})" if d else "") + f". Blocks as measured in the run: "
        f"{summary}.",
        "",
        "The model leaves out the bias cell's own start (BIAS is the logic's fixed 500 cycles), "
        "the blocks' propagation delays and noise (the model's datasheet, \"What the model "
        "leaves out\").",
    ]
    OUT_MD.write_text("\n".join(lines) + "\n")


def main():
    cname, c = kspice.corner_from_args()
    wd = kspice.workdir(f"startup/{cname}")
    if "--replot" in sys.argv[1:]:
        f = wd / "summary.txt"
        if not f.exists():
            raise kspice.BenchError(f"{f} missing: run without --replot first")
        summary, label = f.read_text().splitlines()[:2]
    else:
        print(f"start-up at {cname}: block measurements, then the model run", flush=True)
        summary = run(cname, c, wd)
        label = commit_label()
    ev, end = load(wd)
    rows = table(ev)
    draw(ev, rows, label, summary, cname)
    write_md(ev, rows, label, summary, cname)
    for name, te, dur, cyc in rows:
        print(f"{name:10s} {te:8.3f} us" + ("" if dur is None else f"  {dur:8.3f} us  {cyc}"))
    print(f"wrote {OUT_PNG.relative_to(ROOT)} ({OUT_PNG.stat().st_size // 1024} kB) and "
          f"{OUT_MD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kspice.BenchError as e:
        print(f"startup: {e}", file=sys.stderr)
        sys.exit(2)
