#!/usr/bin/env python3
"""Bench `flow`: the Kavlin-Core logic (rtl/, top kavlin_ctrl) through the installed OpenROAD
flow on ASAP7 cells at 250 MHz (rows logic_setup, logic_hold, logic_drc, all at tt).

What is run: flow/run.sh, i.e. `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`
with the final report (logs/.../6_report.log) as its target
in the run folder $SIGNOFF_DIR/orfs (build/flow/orfs outside the sign-off), emptied first,
never in $FLOW_HOME: Yosys synthesis at the slow corner, floorplan, placement, clock tree, global and
detailed route, fill, and the final report with OpenRCX extraction, all repaired and timed at
the flow's two corners (slow: SS, 0.63 V, 100 C; fast: FF, 0.77 V, 25 C), constraints
flow/kavlin_ctrl.sdc. NUM_CORES is 1 unless KAVLIN_FLOW_CORES is set. The bench has no corner
of its own (no_corners in the sign-off configuration): the flow times its own corners.

Figures, each read from the flow's own output of this run (a figure that is missing, not a
number or not finite fails the bench; none has a default):
  setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
                   worst slack at each corner apart, from reports/.../6_kavlin_corners.rpt,
                   written by flow/corner_report.tcl inside the flow's final step (the routed
                   database with its extracted SPEF);
  setup_slack_ns, hold_slack_ns
                   the worse of the two corners (rows logic_setup, logic_hold); checked
                   against the flow's own finish__timing__setup__ws / __hold__ws metrics of
                   logs/.../6_report.json, which must agree;
  drc_violations   the detailed router's count on the final route,
                   detailedroute__route__drc_errors of logs/.../5_2_route.json, checked
                   against the violations listed in reports/.../5_route_drc.rpt (row logic_drc);
  cells            standard cells of the final netlist without the physical-only ones:
                   finish__design__instance__count__stdcell of logs/.../6_report.json (which
                   leaves out the fill) less its __class:tap_cell (tie cells, buffers and the
                   clock tree are counted);
  area_um2         their area, finish__design__instance__area__stdcell less the taps' area;
  logic_power_mw   the logic's power at 250 MHz at the fast corner (FF, 0.77 V, 25 C: the
                   higher supply of the two, an upper bound on the typical 0.70 V), in lock:
                   ref_clk and div at 250 MHz, cp2_act and rst_n still, every other input at
                   activity 0.1 a reference cycle propagated through the logic (OpenSTA
                   report_power on the extracted layout, from 6_kavlin_corners.rpt). Reported
                   apart from the analog power (row power is the transistor loop's alone);
  logic_power_slow_mw  the same at the slow corner;
  bench_cpu_min    CPU minutes of the children (printed last).

Failing designs these figures catch: a path that misses 250 MHz at the slow corner (a
combinational divider in place of seq_div), a hold miss at the fast corner (hold repair at
one corner only), a route left with shorts or spacing faults. A constraint file that times
nothing would give an infinite slack: the corner report's slack must be a finite number, and
its endpoint count is printed (endpoints) and must be above zero.

Left out: LVS (the flow's `make lvs` fails as installed on this machine), the kit's DRC deck
beyond the router's own checks (no DRC sign-off deck for asap7 here), the GDS (the make target
is the final report: the flow's KLayout merge, whose output no figure reads, is not run) and the
final report's static IR-drop analysis (flow/config.mk leaves the supply nets' voltages empty).

Exits non-zero when the flow fails or any figure cannot be read.
"""
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import kspice  # noqa: E402,F401  (its exit hook prints bench_cpu_min, the CPU of the tools run)
SUB = pathlib.Path("asap7") / "kavlin_ctrl" / "base"
CORNERS = ("slow", "fast")


class Missing(Exception):
    pass


def number(text, what):
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise Missing(f"{what}: '{text}' is not a number")
    if not math.isfinite(v) or abs(v) >= 1e29:
        raise Missing(f"{what}: {text} is not finite (nothing constrained?)")
    return v


def metrics(path):
    if not path.exists():
        raise Missing(f"{path} missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise Missing(f"{path}: {e}")


def metric(d, key, path):
    if key not in d:
        raise Missing(f"{path}: no metric {key}")
    return number(d[key], f"{path.name} {key}")


def read_figures(work):
    logs, reps = work / "logs" / SUB, work / "reports" / SUB
    fig = {}
    # ---- slack at each corner apart, from the flow's final step
    crpt = reps / "6_kavlin_corners.rpt"
    if not crpt.exists():
        raise Missing(f"{crpt} missing (flow/corner_report.tcl did not run)")
    text = crpt.read_text()
    for c in CORNERS:
        for kind in ("setup", "hold"):
            m = re.findall(rf"^{c} {kind} (\S+)\s*$", text, re.M)
            if len(m) != 1:
                raise Missing(f"{crpt}: {len(m)} lines '{c} {kind}'")
            fig[f"{kind}_slack_{c}_ns"] = number(m[0], f"{c} {kind} slack") * 1e-3   # ps -> ns
    m = re.findall(r"^endpoints (\d+)\s*$", text, re.M)
    if len(m) != 1 or int(m[0]) <= 0:
        raise Missing(f"{crpt}: no timed endpoints")
    fig["endpoints"] = int(m[0])
    fig["setup_slack_ns"] = min(fig[f"setup_slack_{c}_ns"] for c in CORNERS)
    fig["hold_slack_ns"] = min(fig[f"hold_slack_{c}_ns"] for c in CORNERS)
    # the flow's own metrics of the same final step must agree (worst over its corners)
    rep = logs / "6_report.json"
    fin = metrics(rep)
    for kind in ("setup", "hold"):
        flow_ws = metric(fin, f"finish__timing__{kind}__ws", rep) * 1e-3
        if abs(flow_ws - fig[f"{kind}_slack_ns"]) > 1e-3:
            raise Missing(f"{kind} slack: the corner report's {fig[f'{kind}_slack_ns']:.4f} ns "
                          f"and the flow's metric {flow_ws:.4f} ns disagree")
    # ---- detailed-routing violations of the final route
    rj = logs / "5_2_route.json"
    drc = metric(metrics(rj), "detailedroute__route__drc_errors", rj)
    drpt = reps / "5_route_drc.rpt"
    if not drpt.exists():
        raise Missing(f"{drpt} missing")
    listed = len(re.findall(r"^\s*violation type:", drpt.read_text(), re.M))
    if listed != int(drc):
        raise Missing(f"DRC: the router counts {int(drc)} and its report lists {listed}")
    fig["drc_violations"] = int(drc)
    # ---- cells and area of the final netlist
    n_all = metric(fin, "finish__design__instance__count__stdcell", rep)
    area = metric(fin, "finish__design__instance__area__stdcell", rep)
    taps = metric(fin, "finish__design__instance__count__class:tap_cell", rep)
    tap_area = metric(fin, "finish__design__instance__area__class:tap_cell", rep)
    if "finish__design__instance__count__class:fill_cell" not in fin:
        raise Missing(f"{rep}: no fill-cell count (did the fill step run?)")
    fig["cells"] = int(n_all) - int(taps)
    fig["area_um2"] = area - tap_area
    # ---- the logic's power at 250 MHz in lock
    for c in CORNERS:
        m = re.findall(rf"^{c} power (\S+)\s*$", text, re.M)
        if len(m) != 1:
            raise Missing(f"{crpt}: {len(m)} lines '{c} power'")
        p = number(m[0], f"{c} power") * 1e3                                 # W -> mW
        if p <= 0:
            raise Missing(f"{c} power {p} mW is not positive")
        fig["logic_power_mw" if c == "fast" else f"logic_power_{c}_mw"] = p
    return fig


def main():
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    run_dir.mkdir(parents=True, exist_ok=True)
    work = run_dir / "orfs"                 # the flow's WORK_HOME, emptied first: a fresh run
    if work.exists():
        shutil.rmtree(work)
    log = run_dir / "flow.log"
    with open(log, "w") as f:
        r = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)],
                           stdout=f, stderr=subprocess.STDOUT, cwd=ROOT)
    if r.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(True)[-40:]))
        print(f"flow: the flow failed (exit {r.returncode}); log {log}", file=sys.stderr)
        return 2
    try:
        fig = read_figures(work)
    except Missing as e:
        print(f"flow: {e}", file=sys.stderr)
        return 3
    for c in CORNERS:
        print(f"  {c}: setup {fig[f'setup_slack_{c}_ns']:.4f} ns, hold {fig[f'hold_slack_{c}_ns']:.4f} ns")
    for k in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
              "hold_slack_fast_ns", "setup_slack_ns", "hold_slack_ns", "drc_violations",
              "endpoints", "cells", "area_um2", "logic_power_mw", "logic_power_slow_mw"):
        v = fig[k]
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
