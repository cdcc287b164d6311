#!/usr/bin/env python3
"""Design review RV-22: two ngspice runs started together from two threads in ONE folder, many
times over, through the benches' runner (benches/lib/kspice.py, `run`). Each run is one ASAP7
inverter's operating point, so a run that starts while the folder's .spiceinit is being
rewritten loads no BSIM-CMG and fails ("Unknown model type bsimcmg_va"). The runner writes the
file once, by an atomic rename, and never rewrites it; the benches also give each concurrent run
its own folder. This command checks the runner's half: it prints the runs that failed and exits
non-zero if any did.

    python3 tests/spiceinit_race.py [--pairs 300] [--corner tt]

A test of the project's own runner, not of the sign-off's checks: `make test` runs it before
the sign-off (about 6 CPU seconds for 300 pairs). With the runner as it was before the repair
(every run rewrote .spiceinit in place) 27 and then 13 of the 600 runs failed (the 13 of the
second run each logged "Unknown model type bsimcmg_va"); with the repair none did (all at tt, on
this machine, 2026-12-23).
"""
import concurrent.futures as cf
import pathlib
import random
import shutil
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "lib"))
import kspice  # noqa: E402

BODY = """* one inverter at its switching point
Vdd vdd 0 {vdd}
Vin in 0 {vdd/2}
Np out in vdd vdd pmos_rvt l=21n nfin=2
Nn out in 0 0 nmos_rvt l=21n nfin=2
.control
op
echo "@@ vout $&v(out)"
.endc
"""


def main():
    argv = sys.argv[1:]
    pairs = int(argv[argv.index("--pairs") + 1]) if "--pairs" in argv else 300
    _, c = kspice.corner_from_args(argv)
    wd = kspice.ROOT / "build" / "dev" / "spiceinit_race"
    shutil.rmtree(wd, ignore_errors=True)
    wd.mkdir(parents=True)
    failed = []
    # the second run of each pair starts a little after the first (a fixed sequence of delays,
    # 0 to 12 ms), so that its write of .spiceinit falls across the first one's ngspice start-up
    delays = random.Random(1).choices([i * 1e-3 for i in range(13)], k=pairs)

    def later(d, *a, **k):
        time.sleep(d)
        return kspice.run(*a, **k)
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        for i in range(pairs):
            futs = {t: ex.submit(later, d, BODY, c, wd, f"inv_{i}_{t}", cells=[], parents=[],
                                 expect=["vout"]) for t, d in (("a", 0.0), ("b", delays[i]))}
            for t, f in futs.items():
                try:
                    f.result()
                except kspice.BenchError as e:
                    failed.append(f"inv_{i}_{t}: {e}")
    for f in failed:
        print(f)
    print(f"spiceinit_race: {2 * pairs} runs in pairs in one folder, {len(failed)} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
