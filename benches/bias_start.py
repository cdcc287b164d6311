#!/usr/bin/env python3
"""Bias start-up bench (architecture section 2, bias).

Two copies of the bias cell in one transient at the chosen corner:
  A: supply ramped from 0 V to {vdd} in 10 us, en tied to the supply (power-on);
  B: supply steady, en rising at 1 us (enable from the off state).
Each output feeds a diode-connected NMOS like the receiving blocks'.  Figures: ib0..ib2 of A at the
end (uA), ib0 of B at the end, start times (from the start of the ramp for A, from en for B: ib0 within
10 % of its final value), the off current of B before en (nA) and the power of A (uW).
Every measure must exist, else the bench fails.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / 'lib'))
import kspice  # noqa: E402

BODY = r"""
* A: power-on ramp, en = supply
Vsa sa 0 pwl(0 0 10u {vdd})
XA sa ia0 ia1 ia2 sa 0 bias
VmA0 ia0 la0 0
VmA1 ia1 la1 0
VmA2 ia2 la2 0
NLa0 la0 la0 0 0 nmos_rvt l=42n nfin=4
NLa1 la1 la1 0 0 nmos_rvt l=42n nfin=4
NLa2 la2 la2 0 0 nmos_rvt l=42n nfin=4
* B: supply up in 100 ns with en = 0, en from 0 to vdd at 1 us
Vsb sb 0 pwl(0 0 100n {vdd})
Veb eb 0 pwl(0 0 1u 0 1.00002u {vdd})
XB eb ib0 ib1 ib2 sb 0 bias
VmB0 ib0 lb0 0
NLb0 lb0 lb0 0 0 nmos_rvt l=42n nfin=4
NLb1 ib1 ib1 0 0 nmos_rvt l=42n nfin=4
NLb2 ib2 ib2 0 0 nmos_rvt l=42n nfin=4
.options method=trap reltol=1e-4
.control
tran 5n 14u uic
meas tran ia0 find i(VmA0) at=13.9u
meas tran ia1 find i(VmA1) at=13.9u
meas tran ia2 find i(VmA2) at=13.9u
meas tran ib0 find i(VmB0) at=13.9u
meas tran ib0off find i(VmB0) at=0.9u
meas tran pa avg i(Vsa) from=12u to=13.9u
let th_a = 0.9*ia0
let th_b = 0.9*ib0
meas tran ta when i(VmA0)=th_a rise=1
meas tran tb when i(VmB0)=th_b rise=1 td=1.0u
echo "@@ ib0_ua $&ia0"
echo "@@ ib1_ua $&ia1"
echo "@@ ib2_ua $&ia2"
echo "@@ ibb_ua $&ib0"
echo "@@ ioff_a $&ib0off"
echo "@@ ta $&ta"
echo "@@ tb $&tb"
echo "@@ pa $&pa"
.endc
"""

EXPECT = ["ib0_ua", "ib1_ua", "ib2_ua", "ibb_ua", "ioff_a", "ta", "tb", "pa"]


def main():
    name, c = kspice.corner_from_args()
    wd = kspice.workdir("bias_start") / name
    wd.mkdir(parents=True, exist_ok=True)
    try:
        f = kspice.run(BODY, c, wd, name="bias_start", cells=["bias"], expect=EXPECT)
        kspice.figure("ib0_ua", f["ib0_ua"] * 1e6)
        kspice.figure("ib1_ua", f["ib1_ua"] * 1e6)
        kspice.figure("ib2_ua", f["ib2_ua"] * 1e6)
        kspice.figure("ib0_en_ua", f["ibb_ua"] * 1e6)
        kspice.figure("ioff_na", abs(f["ioff_a"]) * 1e9)
        kspice.figure("start_ramp_us", f["ta"] * 1e6)
        kspice.figure("start_en_us", (f["tb"] - 1e-6) * 1e6)
        kspice.figure("power_uw", -f["pa"] * c["vdd"] * 1e6)
        ok = all(4.0 < f[k] * 1e6 < 6.0 for k in ("ib0_ua", "ib1_ua", "ib2_ua", "ibb_ua"))
        if not ok:
            print("bias_start: an output is outside 4 to 6 uA (did not start)", file=sys.stderr)
            return 1
    except kspice.BenchError as e:
        print(f"bias_start: {e}", file=sys.stderr)
        return 1
    print(f"cpu_s = {f['_cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
