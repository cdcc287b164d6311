#!/usr/bin/env python3
"""Pump unit bench: cp_main with cp_amp on its dump node, and cp_aux, at one corner.

One transient of held states (40 ns each, means over the last 10 ns): it starts from 0 V with
the supply ramp, so no DC operating point has to be found for the servo and amplifier loops.

vctrl is an ideal source (0.20, 0.35, 0.45, 0.50 V); the pump's up and down currents into it are
measured with up or dn held, for codes 60, 160 and 255; cp_aux on its own ideal vctrl source with
up2 or dn2 held, and idle (up2 = dn2 = 0) for its leak; cp_amp's offset is dump - vctrl.
ib is an ideal 5 uA source (the bias cell has its own bench).

Figures: icp_ua (code 160, 0.35 V, mean of up and down), match_max_pct (worst |Iup - Idn| / mean
over 0.20 to 0.45 V and the three codes), match_050_pct (the same at 0.50 V), aux_ratio (cp_aux
over cp_main, code 160, 0.35 V, the worse of up and down), leak_na (cp_aux idle, worst vctrl),
amp_offset_mv (worst |dump - vctrl| over 0.20 to 0.50 V, pump idle, all codes), dac_lin_pct
(Icp/code at 60 and 255 against 160), and the mismatch estimates at 2.2 sigma from gm/I and the
instance counts (10 mV sigma threshold offset per instance): match_est_pct and amp_offset_est_mv.
"""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / 'lib'))
import kspice  # noqa: E402

CODES = [60, 160, 255]
VCS = [0.20, 0.35, 0.45, 0.50]
SIGMA_VT = 0.010     # V, per instance (specification, "Conditions")
N_INST = 5           # instances per matching role in cp_main

NETS = r"""
Iib  vdd ibm 5u
Iib1 vdd iba 5u
Vm   vs vc 0
Vma  vsa vca 0
Xm up upb dn dnb t7 t6 t5 t4 t3 t2 t1 t0 ibm vc dump vbpc vbnc vdd 0 cp_main
Xa vc dump iba vdd 0 cp_amp
Xx up2 dn2 vbpc vbnc vca vdd 0 cp_aux
Cw_dump dump 0 {0.15f*cspread}
Cw_vbpc vbpc 0 {0.15f*cspread}
Cw_vbnc vbnc 0 {0.15f*cspread}
"""

STATES = {  # name: (up, dn, up2, dn2)
    "up": (1, 0, 0, 0), "dn": (0, 1, 0, 0), "idle": (0, 0, 0, 0),
    "a_up": (0, 0, 1, 0), "a_dn": (0, 0, 0, 1),
}

GM_DEV = ["xm.npu1", "xm.nn1", "xa.nmn1", "xa.nmp1", "xa.npl1", "xa.nl1"]
T0 = 20e-9       # supply ramp done, first segment starts
TSEG = 40e-9     # each held state; figures are means over its last 10 ns
TEDGE = 10e-12


def segments():
    """(code, vctrl index, state) for every held segment; the last one is code 160, 0.35 V, idle,
    where the operating point for gm/I is read."""
    s = [(code, vi, st) for code in CODES for vi in range(len(VCS)) for st in STATES]
    return s + [(160, 1, "idle")]


def pwl(values):
    pts = ["0 0"]
    for k, v in enumerate(values):
        t = T0 + k * TSEG
        pts.append(f"{t:.6e} {pts[-1].split()[-1]} {t + TEDGE:.6e} {v:.6g}")
    return "pwl(" + " ".join(pts) + ")"


def body(vdd):
    seg = segments()
    L = [NETS, f"Vvdd vdd 0 pwl(0 0 10n {vdd})"]
    L.append(f"Vc vs 0 {pwl([VCS[vi] for _, vi, _ in seg])}")
    L.append(f"Vca vsa 0 {pwl([VCS[vi] for _, vi, _ in seg])}")
    for b in range(8):
        L.append(f"Vt{b} t{b} 0 {pwl([vdd * ((code >> b) & 1) for code, _, _ in seg])}")
    for k, name in enumerate(["up", "dn", "up2", "dn2"]):
        L.append(f"V{name} {name} 0 {pwl([vdd * STATES[st][k] for _, _, st in seg])}")
    L.append(f"Vupb upb 0 {pwl([vdd * (1 - STATES[st][0]) for _, _, st in seg])}")
    L.append(f"Vdnb dnb 0 {pwl([vdd * (1 - STATES[st][1]) for _, _, st in seg])}")
    L += [".options method=gear reltol=1e-4 abstol=1e-13", ".control"]
    tend = T0 + len(seg) * TSEG
    # 0.05 ns steps at each change (the PWL breakpoints), 0.15 ns at most where the states are
    # held and nothing switches (the model bench's pump table moves by 2e-5 against 0.05 ns)
    L.append(f"tran 0.05n {tend:.6e} 0 0.15n uic")
    L.append("let dv = v(dump) - v(vc)")
    for k, (code, vi, st) in enumerate(seg[:-1]):
        t1 = T0 + (k + 1) * TSEG
        t0 = t1 - 10e-9
        tag = f"{st}_{code}_{vi}"
        L.append(f"meas tran im_{tag} avg i(Vm) from={t0:.6e} to={t1:.6e}")
        L.append(f"meas tran ia_{tag} avg i(Vma) from={t0:.6e} to={t1:.6e}")
        L.append(f"meas tran os_{tag} avg dv from={t0:.6e} to={t1:.6e}")
        for n in ("im", "ia", "os"):
            L.append(f'echo "@@ {n}_{tag} $&{n}_{tag}"')
    for k, dev in enumerate(GM_DEV):
        L.append(f"let gm{k} = @n.{dev}[gm]")
        L.append(f"let id{k} = @n.{dev}[ids]")
        L.append(f'echo "@@ gm{k} $&gm{k}"')
        L.append(f'echo "@@ id{k} $&id{k}"')
    L.append(".endc")
    return "\n".join(L)


def expect():
    e = []
    for st in STATES:
        for code in CODES:
            for vi in range(len(VCS)):
                e += [f"im_{st}_{code}_{vi}", f"ia_{st}_{code}_{vi}", f"os_{st}_{code}_{vi}"]
    e += [f"gm{k}" for k in range(len(GM_DEV))] + [f"id{k}" for k in range(len(GM_DEV))]
    return e


def main():
    name, c = kspice.corner_from_args()
    wd = kspice.workdir("pump_unit") / name
    wd.mkdir(parents=True, exist_ok=True)
    try:
        f = kspice.run(body(c["vdd"]), c, wd, name="pump_unit",
                       cells=["cp_main", "cp_amp", "cp_aux"], expect=expect())
        iup = lambda code, vi: -f[f"im_up_{code}_{vi}"]
        idn = lambda code, vi: f[f"im_dn_{code}_{vi}"]
        match = {}
        for code in CODES:
            for vi, vc in enumerate(VCS):
                u, d = iup(code, vi), idn(code, vi)
                match[(code, vi)] = 200 * abs(u - d) / (u + d)
                print(f"# code {code} vctrl {vc:.2f} V: up {u*1e6:.3f} uA, down {d*1e6:.3f} uA, "
                      f"match {match[(code, vi)]:.2f} %, idle {f[f'im_idle_{code}_{vi}']*1e9:.2f} nA, "
                      f"dump-vctrl {f[f'os_idle_{code}_{vi}']*1e3:.2f} mV")
        icp = 0.5 * (iup(160, 1) + idn(160, 1))
        kspice.figure("icp_ua", icp * 1e6)
        kspice.figure("match_max_pct", max(match[(k, vi)] for k in CODES for vi in range(3)))
        kspice.figure("match_050_pct", max(match[(k, 3)] for k in CODES))
        r_up = -f["ia_a_up_160_1"] / iup(160, 1)
        r_dn = f["ia_a_dn_160_1"] / idn(160, 1)
        print(f"# cp_aux / cp_main at code 160, 0.35 V: up {r_up:.4f}, down {r_dn:.4f}")
        kspice.figure("aux_ratio", r_up if abs(r_up - 1) > abs(r_dn - 1) else r_dn)
        kspice.figure("leak_na", max(abs(f[f"ia_{s}_{k}_{vi}"]) for s in ("up", "dn", "idle")
                                     for k in CODES for vi in range(4)) * 1e9)
        kspice.figure("amp_offset_mv", max(abs(f[f"os_{s}_{k}_{vi}"]) for s in ("idle",)
                                           for k in CODES for vi in range(4)) * 1e3)
        kspice.figure("amp_offset_pulse_mv", max(abs(f[f"os_{s}_{k}_{vi}"]) for s in ("up", "dn")
                                                 for k in CODES for vi in range(4)) * 1e3)
        i60 = 0.5 * (iup(60, 1) + idn(60, 1)) / 60
        i255 = 0.5 * (iup(255, 1) + idn(255, 1)) / 255
        i160 = icp / 160
        kspice.figure("dac_lin_pct", 100 * max(abs(i60 / i160 - 1), abs(i255 / i160 - 1)))
        g = [abs(f[f"gm{k}"] / f[f"id{k}"]) for k in range(len(GM_DEV))]
        print("# gm/I (1/V): cp_main Pu %.1f, Nn %.1f; cp_amp Mn %.1f, Mp %.1f, Pl %.1f, Nl %.1f" % tuple(g))
        sig = SIGMA_VT * math.sqrt(2 * (g[0] ** 2 + g[1] ** 2) / N_INST)
        kspice.figure("match_est_pct", 2.2 * 100 * sig)
        # amplifier: one pair alone (range ends) and both pairs (mid range)
        s_n = SIGMA_VT * math.sqrt(2 + 2 * (g[4] / g[2]) ** 2)
        s_p = SIGMA_VT * math.sqrt(2 + 2 * (g[5] / g[3]) ** 2)
        s_both = math.sqrt(s_n ** 2 + s_p ** 2) / 2
        kspice.figure("amp_offset_est_mv", 2.2 * 1e3 * s_both)
        kspice.figure("amp_offset_est_one_pair_mv", 2.2 * 1e3 * max(s_n, s_p))
    except kspice.BenchError as e:
        print(f"pump_unit: {e}", file=sys.stderr)
        return 1
    print(f"cpu_s = {f['_cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
