#!/usr/bin/env bash
# Kavlin-Core set-up: installs the Debian packages that the benches use and checks the tools of
# this machine that the project needs but cannot install from a registry. Called by `make setup`
# (which `make lock` and `make test` depend on) and by .ci/run, so both install the same list.
set -uo pipefail
export DEBIAN_FRONTEND=noninteractive
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# Debian packages: python3 with NumPy and Matplotlib (benches, plots), make, rsync (the lock copy),
# patch (the sign-off applies the planted faults with it).
need=""
for p in python3 python3-numpy python3-matplotlib make rsync patch; do
  dpkg -s "$p" >/dev/null 2>&1 || need="$need $p"
done
if [ -n "$need" ]; then
  if [ "$(id -u)" -ne 0 ]; then SUDO=sudo; else SUDO=""; fi
  $SUDO apt-get update -qq && $SUDO apt-get install -y -qq $need || { echo "setup: could not install:$need"; exit 1; }
fi
# The logic's bench runs Icarus Verilog: this machine has it on PATH; elsewhere Debian's package
# (iverilog 12, with which the bench also passes) is installed.
if ! command -v iverilog >/dev/null; then
  if [ "$(id -u)" -ne 0 ]; then SUDO=sudo; else SUDO=""; fi
  $SUDO apt-get install -y -qq iverilog || { echo "setup: could not install iverilog"; exit 1; }
fi
# Tools of this machine (not in a registry): ngspice 45 with OSDI, the sign-off command, the
# logic's simulators and synthesis (Icarus Verilog, Verilator, Yosys), OpenVAF (it compiles the
# kit's BSIM-CMG source with Newton limiting for the runs at ff that need it: the note on the ff
# stall, sixth attempt), and the ASAP7 kit with that source.
for t in ngspice signoff iverilog verilator yosys openroad openvaf; do
  command -v "$t" >/dev/null || { echo "setup: $t is missing on this machine"; exit 1; }
done
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: the OpenROAD flow is missing (${FLOW_HOME:-/opt/orfs/flow}/Makefile)"; exit 1; }
[ -f "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" ] || { echo "setup: ASAP7 models missing under $PDK_ROOT"; exit 1; }
[ -f "$PDK_ROOT/asap7/bsimcmg/bsimcmg.va" ] || { echo "setup: the ASAP7 BSIM-CMG source is missing under $PDK_ROOT/asap7/bsimcmg"; exit 1; }
echo "setup: ready"
