#!/usr/bin/env python3
"""bank_load bench (designing aid): one bank alone on a node driven rail to rail by
a sine, every band code in turn, each at about its band's frequency in the ring.
The effective load of a band is the charge of one rising half-cycle over VDD,
taken in the sixth cycle.  From the loads and the ring's own node capacitance (about
12.4 fF at tt, fitted from the ring's band table) it prints the frequency step
that each band change would give.  The bank's capacitors are graded from these
loads.

Deck template benches/bank_load.sp: this script fills in only the control lines of each band
(its bits, its period, the transient and the measure) and runs it through kspice.

    python3 benches/bank_load.py --corner tt
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / 'lib'))
import kspice  # noqa: E402
from kspice import BenchError, figure  # noqa: E402

C_RING = 12.4e-15            # ring node's own load at tt, from the band table fit
F_TOP = 5.6e9                # band 15 at 0.50 VDD, tt
RATIO = 3.44 ** (1 / 15)     # planned step between bands
SPEED = {'tt': 1.0, 'ss': 0.68, 'ff': 1.3}   # band frequency against tt
TEMPLATE = pathlib.Path(__file__).resolve().parent / 'bank_load.sp'   # the deck this script fills in


def main():
    cname, c = kspice.corner_from_args()
    wd = kspice.workdir('bank_load' if kspice.os.environ.get('SIGNOFF_DIR') else f'bank_load/{cname}')
    L = []
    for b in range(16):
        T = 1.0 / (SPEED[c['process']] * F_TOP * RATIO ** -(15 - b))
        bits = [(b >> i) & 1 for i in (3, 2, 1, 0)]
        L.append(f"alterparam k3={bits[0]}\nalterparam k2={bits[1]}\nalterparam k1={bits[2]}\n"
                 f"alterparam k0={bits[3]}\nalterparam per={T:.5e}\nreset\n"
                 f"tran {T / 200:.4e} {7 * T:.4e} 0 {T / 200:.4e}\n"
                 f"meas tran q{b} integ i(vn) from={5.75 * T:.4e} to={6.25 * T:.4e}\n"
                 f"let c{b} = -q{b}/{c['vdd']}\necho \"@@ c{b} $&c{b}\"\n")
    body = kspice.fill(TEMPLATE, bands="".join(L).rstrip("\n"))
    figs = kspice.run(body, c, wd, name='bank_load', cells=['bank'], parents=[],
                      expect=[f'c{b}' for b in range(16)])
    load = [figs[f'c{b}'] for b in range(16)]
    c0 = C_RING * c['cspread']
    steps = [100.0 * ((c0 + load[b]) / (c0 + load[b + 1]) - 1.0) for b in range(15)]
    for b in range(16):
        figure(f'c_band_{b}_ff', load[b] * 1e15)
    figure('step_est_max_pct', max(steps))
    figure('step_est_min_pct', min(steps))
    figure('cpu_min', figs['_cpu_s'] / 60.0)


if __name__ == '__main__':
    try:
        main()
    except BenchError as e:
        print(f"bank_load bench failed: {e}", file=sys.stderr)
        sys.exit(1)
