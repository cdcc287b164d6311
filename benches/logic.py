#!/usr/bin/env python3
"""Bench `logic`: the self-checking RTL bench of the Kavlin-Core logic (rtl/, top kavlin_ctrl).

Builds rtl/*.sv with rtl/tb/kavlin_tb.sv under Icarus Verilog (iverilog -g2012) and runs it
with the stimuli of tests/cases (logic_regs.vec, logic_nwrites.vec). The bench is digital and
has no corner (no_corners in the sign-off configuration); its row is logic_bench at tt.

What the bench checks (each failed check prints "FAIL <name>" and counts once):
  - every register's power-up value and read-back; refused writes (N 9, 17, 0, 31, 255;
    band 16, 17, 255) keep the old value and set the error bit, which clears by writing 1;
  - N written in every sequencer state (second review, case 4): BIAS, PRESET, BAND, TRIM
    entry (10 to 16 after BAND), between the two trim counts (16 to 15), CLOSE, LOCK_WAIT,
    LOCKED (to LOCK_WAIT with the loop closed, band and trim kept), LOCK_WAIT after a locked
    N change, NO_BAND; each start-up ends LOCKED with the band nearest the target and the
    trim code within one code of TRIM_P over the dcount that the modelled oscillator implies
    for the final N, and equal to round(TRIM_P / dcount) of the measured dcount;
  - DR-9: the divided clock locked at 1000 phases (fixed seed) within +-100 ps of the rising
    reference edge, +-10 ps on each edge: lock within five windows every time;
  - case 2: second-pump activity while LOCKED (a 3 pi lagging step, a 3.2 pi leading step whose
    counts move before the activity is seen, and a 1 ns pulse) goes to
    LOCK_WAIT with en held, sets lol, never PRESET, and lock is regained;
  - case 5: divided clock 0.3 % slow with red_en = 0: lol within 3 us, then PRESET;
  - a reference no band reaches (oscillator too slow, too fast): NO_BAND, lock never;
  - LOCK_WAIT timeout (a dead loop): PRESET after 32 windows of 256 cycles, lock never;
  - a second pump held on through LOCK_WAIT (RV-14): never read as lock, PRESET at the timeout;
  - trim errors: TRIM_P 1048575 (code above 255) and no trim step (dcount 0): trim_err, code 160,
    the loop still locks, and trim_err clears at the next good trim;
  - manual mode: band and trim from the registers, no BAND or TRIM, loss of lock no restart;
  - monitors: en and pre_en never both high, en only in CLOSE, LOCK_WAIT, LOCKED (DR-4),
    n<4:0> changes and en rises only on a falling reference edge, lock = (state LOCKED).

The register map document (title "Kavlin-Core logic: register map", its table of fields) is
checked against the RTL by regmap_check() below: its table parsed (every address 0x0 to 0xF, its
eight bits each in exactly one field, widths, access, reset, accepted values, the error bit a
refused write sets), vectors written from it, and rtl/tb/kavlin_regmap_tb.sv run on kavlin_ctrl
alone with them (power-up values, read-back of written fields, refused writes, read-only
addresses). Every mismatch, an unparsed or missing row, and a bench that does not finish count
in failures.

Figures:
  failures       failed checks (row logic_bench), the register map's included. Caught by the planted faults: the count
                 sampled on the rising reference edge (DR-9 phases fail to lock), the
                 sequencer skipping the trim (the code stays 160, off the modelled one).
  dr9_unlocked   phases of the 1000 that did not lock within five windows; a rising-edge
                 sample of the count makes windows read 255 or 257 near the edge.
  lol_case5_us   time from the divided clock going 0.3 % slow to lol; a lock detector without
                 the running sum of window errors never sets it (and the bench fails).
  startup_us     power-up to LOCKED at N = 16; a sequencer that repeats or skips a step moves it.

Exits non-zero when the build fails, the simulation does not finish or prints no count.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import kspice  # noqa: E402,F401  (its exit hook prints bench_cpu_min, the CPU of the tools run)


# ------------------------------------------------------------------ the register map document
REGMAP_DOC = ROOT / "docs" / "registers.md"
REGMAP_TB = ROOT / "rtl" / "tb" / "kavlin_regmap_tb.sv"
REGMAP_HEAD = ["addr", "register", "bits", "field", "width", "access", "reset", "accepts"]
ACCESS = ("R/W", "R", "W1C", "W1P")


def parse_regmap(text):
    """The field table of the register map document: {addr: [field dicts]} and a list of
    errors. Every address 0x0..0xF must be there with its eight bits each in one field."""
    errs, regs = [], {}
    lines = text.splitlines()
    head = None
    for i, line in enumerate(lines):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[:len(REGMAP_HEAD)] == REGMAP_HEAD:
            head = i
            break
    if head is None:
        return {}, ["register map: no table with the columns " + ", ".join(REGMAP_HEAD)]
    for n, line in enumerate(lines[head + 2:], start=head + 3):
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        where = f"register map line {n}"
        if len(cells) != 9:
            errs.append(f"{where}: {len(cells)} columns, not 9")
            continue
        a, reg, bits, field, width, acc, reset, accepts, refused = cells
        try:
            addr = int(a, 16)
            hi, _, lo = bits.partition(":")
            hi, lo = int(hi), int(lo or hi)
            w = int(width)
        except ValueError:
            errs.append(f"{where}: address, bits or width not a number ({a!r}, {bits!r}, {width!r})")
            continue
        f = dict(addr=addr, reg=reg, hi=hi, lo=lo, field=field, width=w, access=acc,
                 refused=refused, line=n)
        if not (0 <= addr <= 15 and 0 <= lo <= hi <= 7):
            errs.append(f"{where}: address {a} or bits {bits} outside the 4-bit bus's 8-bit registers")
        if w != hi - lo + 1:
            errs.append(f"{where}: width {w} but bits {bits}")
        if acc not in ACCESS:
            errs.append(f"{where}: access {acc!r} not one of {', '.join(ACCESS)}")
        m = re.fullmatch(r"TRIM_P_DEFAULT\[(\d+):(\d+)\]", reset)
        try:
            if m:
                f["reset"] = ("P", int(m.group(2)), int(m.group(1)) - int(m.group(2)) + 1)
                if f["reset"][2] != w:
                    errs.append(f"{where}: reset {reset} is not {w} bits wide")
            else:
                f["reset"] = int(reset, 0)
                if not 0 <= f["reset"] < (1 << w):
                    errs.append(f"{where}: reset {reset} does not fit {w} bits")
        except ValueError:
            errs.append(f"{where}: reset {reset!r} unparsed")
            continue
        if field == "-" and (acc != "R" or f["reset"] != 0):
            errs.append(f"{where}: an unused field must be R with reset 0")
        f["accepts"] = None
        if acc == "R/W":
            r = re.fullmatch(r"(\d+)\.\.(\d+)", accepts)
            if r:
                f["accepts"] = (int(r.group(1)), int(r.group(2)))
                if not (lo == 0 and f["accepts"][1] < (1 << w) and f["accepts"][0] <= f["accepts"][1]):
                    errs.append(f"{where}: accepted {accepts} is not a range of the field's {w} bits")
                e = re.search(r"STATUS\.(\w+)", refused)
                if not e:
                    errs.append(f"{where}: a refused write names no STATUS bit")
                f["err"] = e.group(1) if e else None
            elif accepts != "any":
                errs.append(f"{where}: accepts {accepts!r} is neither 'any' nor LO..HI")
        regs.setdefault(addr, []).append(f)
    for addr in range(16):
        if addr not in regs:
            errs.append(f"register map: address 0x{addr:X} missing")
            continue
        got = sorted(b for f in regs[addr] for b in range(f["lo"], f["hi"] + 1))
        if got != list(range(8)):
            errs.append(f"register map: address 0x{addr:X}'s fields cover bits {got}, not 0 to 7 once each")
        if len({f["reg"] for f in regs[addr]}) != 1:
            errs.append(f"register map: address 0x{addr:X} has more than one register name")
    status = {f["field"]: f for f in regs.get(7, [])}
    for fs in regs.values():
        for f in fs:
            if f.get("err") and (f["err"] not in status or status[f["err"]]["access"] != "W1C"):
                errs.append(f"register map line {f['line']}: STATUS.{f['err']} is not a W1C bit of STATUS")
    return regs, errs


def regmap_vectors(regs):
    """Vectors for kavlin_regmap_tb and a description of each: [(vector, what)]."""
    v = []
    st = {f["field"]: f for f in regs[7]}

    def mask(f):
        return ((1 << f["width"]) - 1) << f["lo"]
    # power-up: every address, every field at its reset value
    for addr in range(16):
        name = regs[addr][0]["reg"]
        plain, pm = 0, 0
        for f in regs[addr]:
            if isinstance(f["reset"], tuple):
                _, src, w = f["reset"]
                v.append((f"P {addr:x} {f['lo']:x} {w:x} {src:x}",
                          f"{name}.{f['field']} at power-up (TRIM_P_DEFAULT bits, line {f['line']})"))
            else:
                plain |= f["reset"] << f["lo"]
                pm |= mask(f)
        if pm:
            v.append((f"R {addr:x} {plain:02x} {pm:02x}",
                      f"{name} at power-up: reset 0x{plain:02X} under mask 0x{pm:02X}"))
    # read-only addresses (with W1C bits, all clear now): writes of 0xFF, 0x00, 0xA5 change
    # nothing at any address
    v.append(("A", "every address before the writes to the read-only ones"))
    for addr in range(16):
        fs = regs[addr]
        if "R/W" in {f["access"] for f in fs}:
            continue
        for w in (0xFF, 0x00, 0xA5):
            v.append((f"W {addr:x} {w:02x}", f"{fs[0]['reg']}: write 0x{w:02X}"))
        v.append(("B", f"writes of 0xFF, 0x00, 0xA5 to {fs[0]['reg']} (read only, W1C bits "
                  "clear) change no address"))
    for addr in range(16):
        fs = regs[addr]
        name = fs[0]["reg"]
        if "R/W" not in {f["access"] for f in fs}:
            continue
        ranged = [f for f in fs if f["accepts"]]
        if ranged:
            f = ranged[0]
            lo, hi = f["accepts"]
            for w in sorted({lo, (lo + hi) // 2, hi}):
                v.append((f"W {addr:x} {w:02x}", f"{name}: write {w} (accepted)"))
                v.append((f"R {addr:x} {w:02x} ff", f"{name}: {w} reads back"))
            for w in sorted({x for x in (lo - 1, hi + 1, 0xFF, 0x80) if 0 <= x <= 255 and not lo <= x <= hi}):
                e = st[f["err"]]
                eb = 1 << e["lo"]
                v.append((f"K {addr:x}", f"{name}: value before the refused write {w}"))
                v.append((f"W {addr:x} {w:02x}", f"{name}: write {w} (refused)"))
                v.append((f"Q {addr:x} ff", f"{name}: the refused write {w} keeps the old value"))
                v.append((f"R 7 {eb:02x} {eb:02x}", f"{name}: the refused write {w} sets STATUS.{f['err']}"))
                v.append(("W 7 00", "STATUS: write 0"))
                v.append((f"R 7 {eb:02x} {eb:02x}", f"STATUS.{f['err']}: writing 0 keeps it"))
                v.append((f"W 7 {eb:02x}", f"STATUS: write 1 to {f['err']}"))
                v.append((f"R 7 00 {eb:02x}", f"STATUS.{f['err']}: writing 1 clears it"))
            continue
        for w in (0xFF, 0x00, 0x55, 0xAA):
            exp = 0
            for f in fs:
                if f["access"] == "R/W":
                    exp |= w & mask(f)
            v.append((f"W {addr:x} {w:02x}", f"{name}: write 0x{w:02X}"))
            v.append((f"R {addr:x} {exp:02x} ff", f"{name}: a write of 0x{w:02X} reads 0x{exp:02X} "
                      "(R/W fields as written, W1P and unused bits 0)"))
    return v


def regmap_check(run_dir, rtl):
    """The register map document against the RTL: returns its failures (each printed as a
    FAIL line). Broken RTL it catches (each a failure here, whatever the big bench's own
    hand-written vectors say): a reset value changed in kavlin_regs.sv without the document
    (N 16, TRIM 160, CTRL.red_en 1, CH_TRIM 160, WINDOW 0x80, ID 0x4B, the TRIM_P_DEFAULT
    bytes), a field made narrower or wider (trim_p[19:16], band_reg[3:0]), an unused bit that
    reads 1, an accepted range moved (N 9..16 or 10..17, BAND 0..16), a refused write that
    takes the value or does not set its error bit (or sets another), an error bit that a write
    of 0 clears or a write of 1 does not, a read-only address that takes a write (a case of the
    write decoder on A_STATE..A_ID), two addresses swapped in the read decoder, restart that
    reads 1; and the document changed without the RTL. An unparsed table, a missing address,
    a bench that does not build or finish: failures too."""
    fails = []
    text = REGMAP_DOC.read_text() if REGMAP_DOC.exists() else ""
    regs, errs = parse_regmap(text) if text else ({}, [f"{REGMAP_DOC} missing"])
    fails += errs
    if not errs:
        vec = regmap_vectors(regs)
        (run_dir / "regmap.vec").write_text(
            "# written by benches/logic.py from the register map document's table\n"
            + "\n".join(f"{a}  # {w}" for a, w in vec) + "\n")
        sim_path = run_dir / "kavlin_regmap_tb.vvp"
        b = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "kavlin_regmap_tb", "-o",
                            str(sim_path)] + [str(p) for p in rtl] + [str(REGMAP_TB)],
                           capture_output=True, text=True)
        (run_dir / "regmap_build.log").write_text(b.stdout + b.stderr)
        if b.returncode != 0 or not sim_path.exists():
            fails.append("register map bench did not build: " + (b.stdout + b.stderr)[-300:])
        else:
            s = subprocess.run(["vvp", "-n", str(sim_path), f"+vec={run_dir / 'regmap.vec'}"],
                               capture_output=True, text=True, cwd=run_dir)
            out = s.stdout + s.stderr
            (run_dir / "regmap_run.log").write_text(out)
            m = re.findall(r"^failures = (\d+)\s*$", s.stdout, re.M)
            nv = re.findall(r"^vectors = (\d+)\s*$", s.stdout, re.M)
            fl = [ln for ln in s.stdout.splitlines() if ln.startswith("FAIL")]
            for ln in fl:
                k = re.match(r"FAIL vector (\d+): (.*)", ln)
                if k and 1 <= int(k.group(1)) <= len(vec):
                    fails.append(f"{vec[int(k.group(1)) - 1][1]}: {k.group(2)}")
                else:
                    fails.append(ln[5:])
            if s.returncode != 0 or len(m) != 1 or "$finish called" not in out:
                fails.append("register map bench did not finish with its count")
            elif int(m[0]) != len(fl):
                fails.append(f"register map bench counts {m[0]} failures but printed {len(fl)}")
            elif not nv or int(nv[0]) != len(vec):
                fails.append(f"register map bench ran {nv[0] if nv else 'no'} of {len(vec)} vectors")
            else:
                print(f"  register map: {len(vec)} vectors from the document's table, "
                      f"{len(fl)} failed")
    for f in fails:
        print(f"FAIL register map: {f}")
    return len(fails)


def main():
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    run_dir.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    tb = ROOT / "rtl" / "tb" / "kavlin_tb.sv"
    vvp = run_dir / "kavlin_tb.vvp"
    if not rtl or not tb.exists():
        print("logic: rtl/*.sv or rtl/tb/kavlin_tb.sv missing", file=sys.stderr)
        return 2
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "kavlin_tb", "-o", str(vvp)]
                           + [str(p) for p in rtl] + [str(tb)],
                           capture_output=True, text=True)
    (run_dir / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not vvp.exists():
        sys.stderr.write(build.stdout + build.stderr)
        print("logic: the bench did not build", file=sys.stderr)
        return 2
    sim = subprocess.run(["vvp", "-n", str(vvp), f"+cases={ROOT / 'tests' / 'cases'}"],
                         capture_output=True, text=True, cwd=run_dir)
    out = sim.stdout + sim.stderr
    (run_dir / "run.log").write_text(out)
    for line in out.splitlines():
        if line.startswith("FAIL") or line.startswith("  "):
            print(line)
    m = re.findall(r"^failures = (\d+)\s*$", sim.stdout, re.M)
    if sim.returncode != 0 or len(m) != 1 or "$finish called" not in out:
        sys.stderr.write(out[-4000:])
        print("logic: the simulation did not finish with its count", file=sys.stderr)
        return 3
    figures = {"failures": int(m[0])}
    d = re.search(r"DR-9: 1000 phases .*?, (\d+) without lock", out)
    c5 = re.search(r"case 5: lol ([0-9.]+) us", out)
    su = re.search(r"start-up timing .* LOCKED (\d+)", out)
    if d:
        figures["dr9_unlocked"] = int(d.group(1))
    if c5:
        figures["lol_case5_us"] = float(c5.group(1))
    if su:
        figures["startup_us"] = int(su.group(1)) * 4e-3
    for k in ("dr9_unlocked", "lol_case5_us", "startup_us"):
        if k not in figures:                      # a check that did not run is a failure
            print(f"FAIL figure {k} not printed by the bench")
            figures["failures"] += 1
    figures["failures"] += regmap_check(run_dir, rtl)
    for k, v in figures.items():
        print(f"{k} = {v:.3f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
