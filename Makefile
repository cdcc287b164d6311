# Kavlin-Core: `make lock` is the main job (the whole transistor loop locking at tt, with its
# lock figures and the lock-transient plot); `make test` is the sign-off that CI runs.
PY ?= /usr/bin/python3
CORNER ?= tt

.PHONY: setup lock test vco preset pump clean

# The one set-up of a fresh machine (the same list .ci/run installs): Debian packages, and a check
# of the machine's own tools (ngspice, signoff, Icarus, Verilator, Yosys) and of the ASAP7 kit.
setup:
	bash .ci/setup.sh

lock: setup
	$(PY) benches/loop.py --corner $(CORNER)
	$(PY) plots/lock.py build/dev/loop plots/lock_$(CORNER).png

vco:
	$(PY) benches/vco.py --corner $(CORNER)

preset:
	$(PY) benches/preset.py --corner $(CORNER)

# The 30-seed detector-and-pump bench (rows static_phase_error, reference_spur), run by hand: about
# 60 to 80 CPU minutes per corner, beyond the sign-off's budget (see signoff/pending).
pump:
	$(PY) benches/pump.py --corner $(CORNER)

test: setup
	signoff run signoff/kavlin.toml

clean:
	rm -rf build
