#!/usr/bin/env python3
"""Detector-disabled hold bench (design review DR-4).

pfd and red with en = 0 (red_en = 1) while ideal ref and div toggle at 250 MHz with div 1.6 ns
(0.4 of a period) late; cp_main (code 160), cp_amp, cp_aux, lpf and bias connected as in the core;
preset on (pre_en = 1, pre_sel = 8).  A second preset with its own lpf and no pumps gives the
preset's own value on the same time axis.  vctrl and the filter start at 0.50 vdd.
Figure: vctrl_dev_mv, the largest |reference-cycle mean of vctrl - that of the twin| over the
last 40 of 75 reference cycles (1 mV is the limit), and vctrl_v, the held value.
The detector cells come from spice/ when they exist there, else from spice/behav/ (stand-ins).
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / 'lib'))
import kspice  # noqa: E402

TREF = 4e-9
TEND = 300e-9
TSTEP = TREF / 50


def body(vdd):
    v0 = 0.5 * vdd
    code = 160
    trims = " ".join("vdd" if (code >> b) & 1 else "0" for b in range(7, -1, -1))
    return "\n".join([
        "Vvdd vdd 0 pwl(0 0 5n {vdd})",
        "Vref ref 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)",
        "Vdiv div 0 pulse(0 {vdd} 3.6n 20p 20p 1.98n 4n)",
        "Xb vdd ib0 ib1 ib2 vdd 0 bias",
        "Xred ref div up dn 0 vdd refm divm up2 dn2 vdd 0 red",
        "Xpfd refm divm 0 up upb dn dnb vdd 0 pfd",
        f"Xcp up upb dn dnb {trims} ib0 vctrl dump vbpc vbnc vdd 0 cp_main",
        "Xamp vctrl dump ib1 vdd 0 cp_amp",
        "Xaux up2 dn2 vbpc vbnc vctrl vdd 0 cp_aux",
        "Xlpf vctrl vdd 0 lpf",
        "Xpre vctrl vdd vdd 0 0 0 0 ref ib2 vdd 0 preset",
        "* twin: the preset alone on its own filter",
        "Xb2 vdd ja0 ja1 ja2 vdd 0 bias",
        "NLa ja0 ja0 0 0 nmos_rvt l=42n nfin=4",
        "NLb ja1 ja1 0 0 nmos_rvt l=42n nfin=4",
        "Xlpf2 vref vdd 0 lpf",
        "Xpre2 vref vdd vdd 0 0 0 0 ref ja2 vdd 0 preset",
        *[f"Cw_{n} {n} 0 {{0.15f*cspread}}" for n in
          "refm divm up upb dn dnb up2 dn2 dump vbpc vbnc vctrl vref ib0 ib1 ib2".split()],
        f".ic v(vctrl)={v0} v(xlpf.n1)={v0} v(xpre.m)={v0} v(xpre.c)={v0} v(xpre.fb)={v0} v(dump)={v0}",
        f".ic v(vref)={v0} v(xlpf2.n1)={v0} v(xpre2.m)={v0} v(xpre2.c)={v0} v(xpre2.fb)={v0}",
        ".options method=trap reltol=1e-4 abstol=1e-13",
        ".control",
        f"tran {TSTEP:.4e} {TEND:.6e} uic",
        "meas tran vend find v(vctrl) at=299n",
        "meas tran up2n avg v(up2) from=10n to=299n",
        "meas tran upn avg v(up) from=10n to=299n",
        'echo "@@ vend $&vend"',
        'echo "@@ up2n $&up2n"',
        'echo "@@ upn $&upn"',
        "let dv = v(vctrl) - v(vref)",
        "linearize dv vctrl",
        "wrdata hold.txt dv vctrl",
        ".endc"])


def main():
    name, c = kspice.corner_from_args()
    wd = kspice.workdir("en_hold") / name
    wd.mkdir(parents=True, exist_ok=True)
    root = pathlib.Path(__file__).resolve().parents[1]
    behav = [cell for cell in ("pfd", "red") if not (root / "spice" / f"{cell}.sp").exists()]
    if behav:
        print(f"# stand-ins from spice/behav/: {', '.join(behav)}")
    try:
        (wd / "hold.txt").unlink(missing_ok=True)
        f = kspice.run(body(c["vdd"]), c, wd, name="en_hold",
                       cells=["red", "pfd", "cp_main", "cp_amp", "cp_aux", "lpf", "preset", "bias"],
                       behav=behav, expect=["vend", "up2n", "upn"])
        rows = [l.split() for l in (wd / "hold.txt").read_text().split("\n") if l.strip()]
        if len(rows) < 1000:
            raise kspice.BenchError("en_hold: waveform missing")
        t = [float(r[0]) for r in rows]
        dv = [float(r[1]) for r in rows]
        dt = t[1] - t[0]
        n = int(round(TREF / dt))
        ncyc = int(t[-1] / TREF)
        means = [sum(dv[k * n:(k + 1) * n]) / n for k in range(ncyc) if len(dv[k * n:(k + 1) * n]) == n]
        last = means[-40:]
        kspice.figure("vctrl_dev_mv", max(abs(x) for x in last) * 1e3)
        kspice.figure("vctrl_v", f["vend"])
        kspice.figure("up_mean_v", f["upn"])
        kspice.figure("up2_mean_v", f["up2n"])
    except kspice.BenchError as e:
        print(f"en_hold: {e}", file=sys.stderr)
        return 1
    print(f"cpu_s = {f['_cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
