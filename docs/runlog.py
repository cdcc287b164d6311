"""Reading a bench's figures from one sign-off run's folder (build/signoff/kavlin, written by
`signoff run signoff/kavlin.toml`): the one reader that docs/results.py and docs/datasheet.py
share. A figure is the last line `NAME = number` of the bench's log at that corner: a command
bench's command.log, a deck bench's run.log (ngspice's own), or for a bench with no_corners its
one command.log, read as the tt column."""
import math

_LOGS = {}


def log_of(run, bench, c):
    """The log that holds bench's figures at corner c, or None."""
    for p in (run / "spec" / bench / c / "command.log", run / "spec" / bench / c / "run.log"):
        if p.exists():
            return p
    if c == "tt":                                  # a bench with no_corners: one log
        p = run / "spec" / bench / "command.log"
        if p.exists():
            return p
    return None


def figure(run, ref, c):
    """ref is "BENCH.NAME". Returns (value, None), or (None, the reason there is none)."""
    bench, _, name = ref.partition(".")
    p = log_of(run, bench, c)
    if p is None:
        return None, f"no log of {bench} at {c} in this run"
    if p not in _LOGS:
        _LOGS[p] = p.read_text(errors="replace").splitlines()
    found = None
    for line in _LOGS[p]:
        k, sep, v = line.partition(" = ")
        if sep and k.strip() == name:
            found = v.strip()
    if found is None:
        return None, f"{bench}/{c} printed no {name}"
    try:
        v = float(found.split()[0])
    except (ValueError, IndexError):
        v = None
    if v is None or not math.isfinite(v):
        return None, f"{bench}/{c}: {name} = {found!r}, not a finite number"
    return v, None


def logs_read():
    """How many logs figure() has read so far."""
    return len(_LOGS)
