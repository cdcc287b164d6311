# Kavlin-Core: `make lock` is the main job (the whole transistor loop locking at tt, with its
# lock figures and the lock-transient plot); `make test` is the sign-off that CI runs.
PY ?= /usr/bin/python3
CORNER ?= tt

.PHONY: setup lock test vco preset pump clean acquire handback step-plot

# The one set-up of a fresh machine (the same list .ci/run installs): Debian packages, and a check
# of the machine's own tools (ngspice, signoff, Icarus, Verilator, Yosys) and of the ASAP7 kit.
setup:
	bash .ci/setup.sh

lock: setup
	$(PY) benches/loop.py --corner $(CORNER)
	$(PY) plots/lock.py build/dev/loop plots/lock_$(CORNER).png
	$(PY) plots/step.py build/dev/loop $(CORNER) plots/step_$(CORNER).png

# the step plot again from the last `make lock` run folder
step-plot:
	$(PY) plots/step.py build/dev/loop $(CORNER) plots/step_$(CORNER).png

# design review RV-2: one transistor run at tt from the sequencer's hand-off (outside the
# sign-off: 122 CPU minutes for 2.5 us at f75251d, 140 for 1.5 us beside a sign-off run at
# e4d5d20, a commit of a submission that did not land); ACQ_US sets the run's length, RED=off runs it with range extension off (red_en = 0)
ACQ_US ?= 2.5
RED ?= on
acquire:
	$(PY) benches/acquire.py --corner tt --us $(ACQ_US) $(if $(filter off,$(RED)),--red-off)

# design review RV-10: the hand-back sweep of the range-extension detector
handback:
	$(PY) benches/red_handback.py --corner $(CORNER)

vco:
	$(PY) benches/vco.py --corner $(CORNER)

preset:
	$(PY) benches/preset.py --corner $(CORNER)

# The 30-seed detector-and-pump bench (rows static_phase_error, reference_spur; a bench of the
# sign-off, `signoff sim signoff/kavlin.toml pump --corner tt`), one corner by hand.
pump:
	$(PY) benches/pump.py --corner $(CORNER)

# design review RV-22: the jitter bench's two impulse-sensitivity runs from two threads, twenty
# times at CORNER (about 50 minutes of wall time at tt; by hand, not in `make test`)
.PHONY: jitter-pairs
jitter-pairs:
	$(PY) tests/jitter_isf_pairs.py --runs 20 --corner $(CORNER)

# design review RV-22: the runner's .spiceinit under two threads in one folder (a few seconds),
# then the sign-off
test: setup
	$(PY) tests/spiceinit_race.py --corner tt
	signoff run signoff/kavlin.toml

clean:
	rm -rf build

# design review RV-5: the kit's BSIM-CMG source with Newton-iteration limiting
# (spice/models/bsimcmg-limit.patch) compiled by OpenVAF to build/osdi/bsimcmg-limit.osdi; the
# runner does the same before its first deck (benches/lib/kspice.py, limited_osdi)
.PHONY: osdi
osdi:
	$(PY) -c 'import sys; sys.path.insert(0, "benches/lib"); import kspice; print(kspice.limited_osdi())'

# The integration package's start-up timing diagram (docs/startup.png, docs/startup.md): the
# model around the real logic from power-on to LOCKED at N = 16, its blocks measured in the same
# run at the corner (about 9 CPU minutes at tt, two ngspice processes at once)
.PHONY: startup
startup: setup
	$(PY) docs/startup.py --corner $(CORNER)

# lock time of the model with range extension on and off at one corner (start-up, the N step
# 15 -> 16, the 3 pi reference step), its blocks measured in the same run; outside the sign-off
.PHONY: lock-time
lock-time: setup
	$(PY) benches/lock_time.py --corner $(CORNER)

# The logic through the installed OpenROAD flow on ASAP7 at 250 MHz (flow/, bench `flow`; rows
# logic_setup, logic_hold, logic_drc): the run in build/flow/orfs, its figures printed.
# KAVLIN_FLOW_CORES=N gives the flow N cores (default 1, as in the sign-off).
.PHONY: flow
flow: setup
	$(PY) benches/flow.py
