"""Shared ngspice runner for the Kavlin-Core benches.

A bench builds the body of a deck (sources, instances, analysis, .control) and
calls run().  run() puts the corner header, the cell netlist and the parents
(ring.sp, kavlin_core.sp) in front of it, runs ngspice with one thread in the
bench's own folder, and returns the figures the deck printed as lines of the
form

    @@ name value

Every name in `expect` must be printed with a finite value, ngspice must not
report an error or abort, else BenchError is raised (ngspice on ASAP7 can abort
and still exit 0).

Under `signoff`, the corner comes from SIGNOFF_* and the header and the cell
netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.  Outside it (while
designing), `--corner tt|ss|ff` selects the corner and the leaf cells are read
from spice/*.sp directly.
"""
import atexit
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
# The specification's corners (section "Conditions"); used only outside signoff.
CORNERS = {
    "tt": dict(process="tt", vdd=0.700, temp=25, rspread=1.0, cspread=1.0),
    "ss": dict(process="ss", vdd=0.665, temp=125, rspread=1.2, cspread=1.2),
    "ff": dict(process="ff", vdd=0.735, temp=-40, rspread=0.8, cspread=0.8),
    # the crossings of the corners' ranges that the statement of work asks each block's shortest
    # bench to be run at once, by hand (never under the sign-off, whose corners are the three above)
    "slow_cold": dict(process="ss", vdd=0.665, temp=-40, rspread=1.2, cspread=1.2),
    "fast_hot": dict(process="ff", vdd=0.735, temp=125, rspread=0.8, cspread=0.8),
}
PARENTS = ["ring", "kavlin_core"]
LEAVES = ["red", "pfd", "cp_main", "cp_amp", "cp_aux", "lpf", "preset",
          "ring_stage", "bank", "bias", "prescaler", "divider", "d2s"]


class BenchError(RuntimeError):
    """A bench that cannot give its figures."""


def corner_from_args(argv=None):
    """Return (name, dict) of the corner: SIGNOFF_CORNER if set, else --corner."""
    argv = sys.argv[1:] if argv is None else argv
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        name = "tt"
        if "--corner" in argv:
            name = argv[argv.index("--corner") + 1]
    if name not in CORNERS:
        raise BenchError(f"unknown corner {name!r}")
    c = dict(CORNERS[name])
    if os.environ.get("SIGNOFF_CORNER"):
        c["vdd"] = float(os.environ["SIGNOFF_VDD"])
        c["temp"] = float(os.environ["SIGNOFF_TEMP"])
        c["rspread"] = float(os.environ["SIGNOFF_RSPREAD"])
        c["cspread"] = float(os.environ["SIGNOFF_CSPREAD"])
        c["process"] = os.environ["SIGNOFF_PROCESS"]
    c["name"] = name
    return name, c


def header_text(c):
    """The corner's header: signoff's (with c's resistor and capacitor spreads written into
    its two .param lines, so that a deck run with a skewed copy of the corner, as the model
    bench's DR-1 trim test does, gets those spreads), or kspice's own while designing.
    Nothing here changes the process's environment: benches run decks from several threads."""
    h = os.environ.get("SIGNOFF_HEADER")
    if h:
        text = pathlib.Path(h).read_text()
        for k in ("rspread", "cspread"):
            text, n = re.subn(rf"(\b{k}\s*=\s*)[-+0-9.eE]+", rf"\g<1>{c[k]}", text)
            if n == 0:
                raise BenchError(f"the corner header {h} has no {k} to write")
        if not _WIRE.search(text):
            raise BenchError(f"the corner header {h} includes no wire-load file (spice/wire_*.sp)")
        return text
    return (f"* {c['name']}\n"
            f".include {PDK_ROOT}/asap7/models/ngspice/{MODELS[c['process']]}\n"
            f".temp {c['temp']}\n"
            f".param vdd={c['vdd']}\n"
            f".param rspread={c['rspread']}\n"
            f".param cspread={c['cspread']}\n"
            f".include \"{ROOT / 'spice' / ('wire_' + wire_from_args() + '.sp')}\"\n")


# The wire-load factor of the ring, its bank and the prescaler (specification, "Conditions"):
# signoff's header includes spice/wire_$wire.sp (kavlin.toml's [vars] wire, 2x by default);
# while designing, --wire 1x|2x (default 2x).
_WIRE = re.compile(r"^\.include\s+\"?\S*spice/wire_(1x|2x)\.sp\"?\s*$", re.M)


def wire_from_args(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    w = "2x"
    if "--wire" in argv:
        w = argv[argv.index("--wire") + 1]
    if w not in ("1x", "2x"):
        raise BenchError(f"unknown wire load {w!r} (1x or 2x)")
    return w


_SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.I | re.M | re.S)


def _subckts(text):
    return {m.group(1).lower(): m.group(0) for m in _SUBCKT.finditer(text)}


def netlist_text(cells=None, behav=()):
    """Leaf cells: signoff's netlist (or spice/CELL.sp while designing), with the cells named in
    `behav` replaced by their behavioural stand-ins from spice/behav/ (used only while the
    transistor cell does not exist yet, or in a bench that says so)."""
    behav = [b for b in behav if b not in PARENTS]
    n = os.environ.get("SIGNOFF_NETLIST")
    cells = LEAVES if cells is None else cells
    if n:
        text = pathlib.Path(n).read_text()
        if not behav:
            return text
        keep = {k: v for k, v in _subckts(text).items() if k not in behav}
        parts = list(keep.values())
    else:
        parts = []
        for cell in cells:
            if cell in behav:
                continue
            p = ROOT / "spice" / f"{cell}.sp"
            if p.exists():
                parts.append(p.read_text())
    for cell in behav:
        parts.append((ROOT / "spice" / "behav" / f"{cell}.sp").read_text())
    return "\n".join(parts)


def merge_parallel(text):
    """Netlist text with the exact parallel instances of each subcircuit written as one: device
    lines (N...) of one .subckt with the same nodes, model and parameters become the first of
    them with m = their count. An OSDI device with m = k carries k times the currents, charges
    and noise of one, so the circuit is the same (the d2s output stage's ten two-fin pull-ups,
    drawn as ten instances so that the mismatch benches give each its own threshold draw, are
    one evaluation instead of ten); a line with its own delvtrand or m is left alone."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    out, first = [], {}
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt") or low.startswith(".ends"):
            first = {}
            out.append(ln)
            continue
        if s and s[0] in "Nn" and "delvtrand" not in low and not re.search(r"\bm\s*=", low):
            toks = s.split("$")[0].split()
            key = tuple(t.lower() for t in toks[1:])
            if key in first:
                out[first[key]][1] += 1
                continue
            first[key] = len(out)
            out.append([toks, 1, ln])
            continue
        out.append(ln)
    res = []
    for o in out:
        if isinstance(o, list):
            toks, k, ln = o
            res.append(ln if k == 1 else " ".join(toks) + f" m={k} $ {k} parallel instances")
        else:
            res.append(o)
    return "\n".join(res)


def missing_cells(cells):
    """Leaf cells that have no transistor file yet (a bench then takes the stand-in)."""
    return [c for c in cells if not (ROOT / "spice" / f"{c}.sp").exists()]


def parents_text(names=PARENTS, behav=()):
    out = []
    for n in names:
        p = ROOT / "spice" / ("behav" if n in behav else "") / f"{n}.sp"
        if p.exists():
            out.append(p.read_text())
    return "\n".join(out)


def workdir(bench):
    d = os.environ.get("SIGNOFF_DIR") or os.environ.get("KAVLIN_DEV_DIR")
    if d:
        p = pathlib.Path(d)
    else:
        p = ROOT / "build" / "dev" / bench
    p.mkdir(parents=True, exist_ok=True)
    return p


_ERR = re.compile(r"(^Error|error:|aborted|Timestep too small|singular matrix|"
                  r"simulation\(s\) aborted|no such vector|not found|non-increasing PWL)", re.I | re.M)
_FIG = re.compile(r"^@@\s+(\S+)\s+(\S+)", re.M)


# BSIM-CMG: the kit's compiled model, or the copy of the kit's source compiled here with
# Newton-iteration limiting (spice/models/bsimcmg-limit.patch; design review RV-5): the same
# equations and parameters, each Newton iterate of a device's terminal voltages bounded as
# ngspice bounds its built-in models'. Which binary a run loads: model_osdi().
KIT_OSDI = pathlib.Path(PDK_ROOT) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
KIT_VA = pathlib.Path(PDK_ROOT) / "asap7" / "bsimcmg"
LIMIT_PATCH = ROOT / "spice" / "models" / "bsimcmg-limit.patch"
OSDI_DIR = ROOT / "build" / "osdi"


def _limited_inputs():
    """The digest of what the limited model is built from: the kit's Verilog-A files, the
    patch and OpenVAF's version. A missing tool or file fails here."""
    import hashlib
    import shutil
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH: the limited BSIM-CMG cannot be compiled")
    if not (KIT_VA / "bsimcmg.va").is_file():
        raise BenchError(f"the kit's BSIM-CMG source is missing ({KIT_VA / 'bsimcmg.va'})")
    if not LIMIT_PATCH.is_file():
        raise BenchError(f"the limiting patch is missing ({LIMIT_PATCH})")
    h = hashlib.sha256()
    for f in sorted(KIT_VA.iterdir()):
        if f.is_file():
            h.update(f.name.encode() + b"\0" + f.read_bytes())
    h.update(LIMIT_PATCH.read_bytes())
    v = subprocess.run(["openvaf", "--version"], capture_output=True, text=True)
    h.update((v.stdout + v.stderr).encode())
    return h.hexdigest()


def limited_osdi():
    """build/osdi/bsimcmg-limit.osdi, compiled once for its inputs (_limited_inputs): the kit's
    source copied to a folder of this process, patched with spice/models/bsimcmg-limit.patch,
    compiled by OpenVAF to a temporary name and renamed (a rename is atomic), under a lock on
    build/osdi, so that benches that start at once compile it once and none reads it half
    written. Nothing of the kit is written into the project's sources. Fails when openvaf, the
    kit's source or the patch is missing, or when the patch or the compile fails."""
    import fcntl
    import shutil
    digest = _limited_inputs()
    OSDI_DIR.mkdir(parents=True, exist_ok=True)
    out = OSDI_DIR / "bsimcmg-limit.osdi"
    stamp = OSDI_DIR / "bsimcmg-limit.inputs"
    with open(OSDI_DIR / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if out.is_file() and stamp.is_file() and stamp.read_text().strip() == digest:
            return out
        src = OSDI_DIR / f"src.{os.getpid()}"
        shutil.rmtree(src, ignore_errors=True)
        shutil.copytree(KIT_VA, src)
        try:
            p = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(LIMIT_PATCH)],
                               cwd=src, capture_output=True, text=True)
            if p.returncode != 0 or list(src.glob("*.rej")):
                raise BenchError(f"the limiting patch does not apply to {KIT_VA}: "
                                 f"{(p.stdout + p.stderr).strip()[-400:]}")
            tmp = OSDI_DIR / f"bsimcmg-limit.osdi.{os.getpid()}"
            p = subprocess.run(["openvaf", "bsimcmg.va", "-o", str(tmp)], cwd=src,
                               capture_output=True, text=True)
            if p.returncode != 0 or not tmp.is_file():
                raise BenchError("openvaf failed on the patched BSIM-CMG: "
                                 f"{(p.stdout + p.stderr).strip()[-400:]}")
            os.replace(tmp, out)
            stamp.write_text(digest + "\n")
        finally:
            shutil.rmtree(src, ignore_errors=True)
    return out


# The benches whose runs at ff take modelrun.FF_STEP_PS, the 5 ps cap at which the whole core
# stalls with the kit's binary (the loop, red_step's oscillator search, acquire, and the model's
# block measurements of model, lock_time and docs/startup.py), named by their script: at ff
# they load the limited copy. The duty bench loads it at every corner (LIMITED_ALWAYS): its
# oscillator with the prescaler and divider on the output stalled with the kit's binary at ff
# in every run and at tt in some seeds (note on the duty bench's start with the core's load).
# Every other run loads the kit's binary: the limited copy gives the same solutions (note on the
# ff stall, sixth attempt) at about 1.2 to 1.3 times the CPU of each Newton iteration, which
# only the core at ff wins back.
LIMITED_AT_FF = {"loop", "red_step", "acquire", "model", "lock_time", "startup"}
LIMITED_ALWAYS = {"duty"}


def model_osdi(c):
    """The BSIM-CMG binary of a run at corner c: the limited copy (limited_osdi) at ff for the
    benches of LIMITED_AT_FF and at every corner for those of LIMITED_ALWAYS, else the kit's.
    KAVLIN_OSDI=kit or =limited names one for every run of the process (the before and after
    runs of a comparison)."""
    which = os.environ.get("KAVLIN_OSDI")
    if which is None:
        bench = pathlib.Path(sys.argv[0]).stem
        which = ("limited" if bench in LIMITED_ALWAYS
                 or (c["process"] == "ff" and bench in LIMITED_AT_FF) else "kit")
    if which == "kit":
        if not KIT_OSDI.is_file():
            raise BenchError(f"the kit's BSIM-CMG is missing ({KIT_OSDI})")
        return KIT_OSDI
    if which == "limited":
        return limited_osdi()
    raise BenchError(f"KAVLIN_OSDI={which!r}: kit or limited")


def spiceinit_text(c):
    return f"osdi {model_osdi(c)}\nset num_threads=1\n"


def write_spiceinit(wd, c):
    """WD/.spiceinit (the BSIM-CMG of model_osdi(c) and one thread), written once and never rewritten:
    ngspice reads it from its working folder when it starts, and a file truncated by another
    thread's rewrite at that moment is read empty, so that run loads no BSIM-CMG and fails
    (design review RV-22). A missing or different file is written to a temporary name of this
    process and thread and renamed over it (a rename is atomic), so a reader sees the whole
    file or none. Runs that go on at the same time still take a folder each (one run folder a
    worker); this makes the runner safe when a bench forgets it."""
    import threading
    f = pathlib.Path(wd) / ".spiceinit"
    text = spiceinit_text(c)
    try:
        if f.read_text() == text:
            return
    except FileNotFoundError:
        pass
    tmp = f.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, f)


_BUSY = set()
_BUSY_LOCK = __import__("threading").Lock()


class deck_files:
    """The files of one run, WD/NAME.*, held for the run's length: a second run of this process
    that would write the same files while the first is live fails at once (one run folder a
    worker, design review RV-22: no bench writes one file from two threads). Two runs with
    different names in one folder are allowed (tests/spiceinit_race.py does that on purpose)."""

    def __init__(self, wd, name):
        self.key = (str(pathlib.Path(wd).resolve()), name)

    def __enter__(self):
        with _BUSY_LOCK:
            if self.key in _BUSY:
                raise BenchError(f"two runs at once write {self.key[0]}/{self.key[1]}.*: "
                                 "one run folder a worker (design review RV-22)")
            _BUSY.add(self.key)
        return self

    def __exit__(self, *exc):
        with _BUSY_LOCK:
            _BUSY.discard(self.key)
        return False


class Fallback:
    """One retry a bench asks for: when a run fails and its log matches the pattern `when`, the
    same deck is run once more with edit(body) under NAME + suffix, and the log of the bench
    says why ("# NAME: WHY; repeated with WHAT"). A bench gives a list of them to run(): each is
    used at most once, in the list's order, for the failure of the attempt before it; a failure
    that none matches, or the last attempt's, fails the run. The failed attempt's log stays as
    NAME.log. before, if given, is called before the repeat (to remove a file the failed
    attempt wrote and the bench reads)."""

    def __init__(self, when, why, what, edit, suffix="_retry", before=None):
        self.when, self.why, self.what, self.edit, self.suffix = when, why, what, edit, suffix
        self.before = before


def gear_after_stall(suffix="_retry", before=None):
    """A stopped time step repeated once with Gear's integration instead of the trapezoidal
    rule (the same circuit and events; trap can ring at a stiff node). The deck must hold one
    `method=trap` to change."""
    def edit(body):
        if body.count("method=trap") != 1:
            raise BenchError("the deck has no single method=trap option to change")
        return body.replace("method=trap", "method=gear")
    return Fallback(r"Timestep too small", "time step failed", "method=gear", edit, suffix,
                    before)


def op_recovered(err):
    """ngspice's stderr with the singular-matrix warnings of an operating point that its gmin or
    source stepping then found removed: the warnings that precede the last "stepping completed"
    note. ngspice prints them in that order when the operating point's Newton iterations meet a
    singular matrix and the stepping then converges; the transient starts from the point found.
    Seen in the pump bench's open runs at ff (seeds 4, 25 and 26 of the clean-clone run of
    48bee48, whose runs had all completed; in seed 25's open deck a change of the .ic's value by
    0.2 uV turned the warning on and off, with the same charge to four digits: note on the pump
    bench's open runs at power-up). A singular matrix after that note, in the transient, stays
    an error. Returns (text, number of warnings removed)."""
    lines = err.splitlines()
    done = [i for i, x in enumerate(lines) if re.search(r"stepping completed", x)]
    if not done:
        return err, 0
    keep = [x for i, x in enumerate(lines)
            if not (i < done[-1] and re.match(r"^Warning: singular matrix", x))]
    return "\n".join(keep), len(lines) - len(keep)


def run(body, c, wd, name="deck", cells=None, behav=(), parents=PARENTS,
        expect=(), on_start=None, netlist=None, op_singular=False, tolerate=None,
        fallbacks=(), on_cpu=None):
    """The run of _run below, with its files held against a second live run (deck_files), and
    the retries the bench asks for (`fallbacks`, a list of Fallback): the runner's retries all
    live here. on_cpu, if given, is called with the CPU seconds of every ngspice process the run
    started, a failed attempt's included."""
    todo = list(fallbacks)
    while True:
        try:
            with deck_files(wd, name):
                return _run(body, c, wd, name, cells, behav, parents, expect, on_start,
                            netlist, op_singular, tolerate, on_cpu)
        except BenchError as e:
            log = getattr(e, "log", "")
            fb = todo.pop(0) if todo and re.search(todo[0].when, log) else None
            if fb is None:
                raise
            print(f"# {name}: {fb.why}; repeated with {fb.what}", flush=True)
            body, name = fb.edit(body), name + fb.suffix
            if fb.before:
                fb.before()


# ngspice's own counts (`rusage all` in a deck): time points and Newton iterations
_COUNTS = (("_points", r"Transient timepoints = (\d+)"),
           ("_iters", r"Transient iterations = (\d+)"),
           ("_rejected", r"Rejected timepoints = (\d+)"),
           ("_load_s", r"Transient load time = (\S+)"))


def _run(body, c, wd, name, cells, behav, parents, expect, on_start, netlist, op_singular,
         tolerate, on_cpu):
    """Write WD/NAME.sp and run it; return {figure: float}, with _cpu_s (this run's CPU) and
    ngspice's counts where the deck printed them (_points, _iters, _rejected, _load_s). on_start,
    if given, is called with the ngspice process once it has started (a bench that runs two
    decks at once can stop the other's when one run has already decided the outcome).

    netlist: the leaf cells' text as given (a mismatch bench's netlist with its draws), used as
    it is, the parents unmerged; else the header's (or spice/'s) leaf cells and the parents,
    each with their exact parallel instances merged (merge_parallel).
    op_singular: the singular-matrix warnings of an operating point that ngspice's stepping
    then resolved are no error (op_recovered; the log says how many were); one in the
    transient is. tolerate: a pattern of log lines that are not errors (a DC sweep's gmin
    stepping recovers from a singular matrix on its own). Every name in `expect` must still
    have a finite value.

    No wall-clock limit: a run is bounded by its own counts (the transient's stop time and
    step, a search's number of tries) and, outside them, by the sign-off's per-bench limit."""
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    write_spiceinit(wd, c)
    if netlist is None:
        leaves = merge_parallel(netlist_text(cells, behav))
        par = merge_parallel(parents_text(parents, behav))
    else:
        leaves, par = netlist, parents_text(list(parents))
    deck = (f"* Kavlin-Core bench deck {name} ({c['name']})\n"
            + header_text(c) + "\n" + leaves + "\n" + par + "\n" + body + "\n.end\n")
    (wd / f"{name}.sp").write_text(deck)
    # this run's own CPU from wait4 (benches run decks from two threads: the difference of
    # RUSAGE_CHILDREN before and after would count the other thread's runs that ended meanwhile)
    fo, fe = wd / f"{name}.stdout", wd / f"{name}.stderr"
    with open(fo, "w") as ho, open(fe, "w") as he:
        p = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=wd, stdout=ho, stderr=he)
        if on_start:
            on_start(p)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    stdout = fo.read_text(errors="replace")
    stderr = fe.read_text(errors="replace")
    cpu = ru.ru_utime + ru.ru_stime
    # the run's own CPU closes its log: CI's list (.ci/cpu.py) names the longest single run
    # from these lines (design review RV-24: none over 40 minutes)
    log = stdout + "\n" + stderr + f"\nkspice: run CPU s = {cpu:.1f}\n"
    fo.unlink()
    fe.unlink()
    (wd / f"{name}.log").write_text(log)
    if on_cpu:
        on_cpu(cpu)
    figs = {}
    for k, pat in _COUNTS:
        m = re.search(pat, stdout)
        if m:
            figs[k] = float(m.group(1))
    for k, v in _FIG.findall(stdout):
        try:
            figs[k] = float(v)
        except ValueError:
            figs[k] = float("nan")
    scan = log
    if op_singular:
        err, n = op_recovered(stderr)
        scan = stdout + "\n" + err
        if n:
            print(f"# {name}: {n} singular-matrix warning(s) of the operating point, resolved "
                  "by ngspice's stepping before the transient: not an error", flush=True)
    if tolerate is not None:
        scan = "\n".join(x for x in scan.splitlines() if not re.search(tolerate, x))
    errs = [m.group(0) for m in _ERR.finditer(scan)]
    if p.returncode != 0 or errs:
        e = BenchError(f"{name}: ngspice exit {p.returncode}, {errs[:3]}; see {wd / (name + '.log')}")
        e.log = scan
        raise e
    missing = [k for k in expect if k not in figs or not math.isfinite(figs[k])]
    if missing:
        e = BenchError(f"{name}: measures missing or not finite: {missing[:5]}; see {wd / (name + '.log')}")
        e.log = scan
        raise e
    figs["_cpu_s"] = cpu
    return figs


def commit_label(paths, skip=()):
    """The commit a run started from, for its log or its plot: the short hash, and the files
    under `paths` (relative to the project's root) that differ from it, if any, leaving out
    those whose path starts with one of `skip`."""
    def git(*args):
        p = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
        return p.stdout if p.returncode == 0 else ""
    rev = git("rev-parse", "--short", "HEAD").strip() or "unknown commit"
    dirty = sorted(ln[3:] for ln in git("status", "--porcelain", "--", *paths).splitlines()
                   if ln[3:] and not ln[3:].startswith(tuple(skip)))
    return rev + (f" (uncommitted in the tree: {', '.join(dirty)})" if dirty else "")


def fill(template, **values):
    """Deck template text (or a path to one) with each <<name>> replaced by its value (a
    string, or a number written with 6 significant digits unless given as a string). Every
    placeholder must be filled, and every value must be used."""
    text = template.read_text() if isinstance(template, pathlib.Path) else template
    for k, v in values.items():
        key = f"<<{k}>>"
        if key not in text:
            raise BenchError(f"template has no placeholder {key}")
        text = text.replace(key, v if isinstance(v, str) else f"{v:.6g}")
    left = re.findall(r"<<\w+>>", text)
    if left:
        raise BenchError(f"template values not filled: {sorted(set(left))}")
    return text


def figure(name, value, fmt="{:.4g}"):
    """Print a figure for signoff: 'name = number'."""
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = {fmt.format(value)}", flush=True)


def _report_cpu():
    """Every bench ends by printing the CPU its ngspice runs took (DR-10: CI lists it)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_min = {(r.ru_utime + r.ru_stime) / 60:.3f}", flush=True)


atexit.register(_report_cpu)
