# Kavlin-Core: `make lock` is the main job (the whole transistor loop locking at tt, with its
# lock figures and the lock-transient plot); `make test` is the sign-off that CI runs.
PY ?= /usr/bin/python3
CORNER ?= tt

.PHONY: lock test vco preset clean acquire handback step-plot

lock:
	$(PY) benches/loop.py --corner $(CORNER)
	$(PY) plots/lock.py build/dev/loop plots/lock_$(CORNER).png
	$(PY) plots/step.py build/dev/loop $(CORNER) plots/step_$(CORNER).png

# the step plot again from the last `make lock` run folder
step-plot:
	$(PY) plots/step.py build/dev/loop $(CORNER) plots/step_$(CORNER).png

# design review RV-2: one transistor run at tt from the sequencer's hand-off (outside the
# sign-off: about 35 CPU minutes per simulated microsecond); ACQ_US sets the run's length
ACQ_US ?= 2.5
acquire:
	$(PY) benches/acquire.py --corner tt --us $(ACQ_US)

# design review RV-10: the hand-back sweep of the range-extension detector
handback:
	$(PY) benches/red_handback.py --corner $(CORNER)

vco:
	$(PY) benches/vco.py --corner $(CORNER)

preset:
	$(PY) benches/preset.py --corner $(CORNER)

test:
	signoff run signoff/kavlin.toml

clean:
	rm -rf build
