# Kavlin-Core

Kavlin-Core is an integer-N clock multiplier for the core clock of a many-core accelerator:
a 250 MHz reference multiplied by N = 10 to 16 to 2.5 to 4.0 GHz, with a 5 MHz loop bandwidth,
on 0.7 V, pre-layout on the ASAP7 predictive FinFET kit. Its phase-frequency detector carries
a range-extension detector and a second charge pump that double the detector's linear range
(to ±4π), so that frequency steps settle without cycle slips. This is the first build: every
analog block as first-cut transistors, closed into the whole loop at N = 16. The start-up and
lock logic, the block models and the jitter budget are the next builds (see "Status").

## Block diagram

```
        +-------+ refm  +-------+ up/dn  +-----------+       +-----+ vctrl +-----------------+ p3,n3 +-----+ clkout
ref --->|  red  |------>|  pfd  |------->| cp_main   |--+--->| lpf |------>| ring: 4 x       |------>| d2s |--+---> 20 fF
div -+->| k,mask| divm  | TSPC, |  en    | + cp_amp  |  |    +-----+       | ring_stage, a   |       +-----+  |
     |  |       |------>| NAND  |        +-----------+  |       ^          | bank on each of |                |
     |  |       |<------| reset |           | vbpc,vbnc |       | preset   | its 8 nodes     |                |
     |  +-------+ up/dn +-------+        +-----------+  |    +--------+  +-----------------+                |
     |     | up2/dn2 ----------------->  |  cp_aux   |--+    | preset |    ^ band<3:0>                       |
     |     ^ red_en, en                  +-----------+       +--------+  +------+                          |
     |                                                                    | bias |--> ib0 cp_main, ib1      |
     |                                                                    +------+    cp_amp, ib2 preset    |
     +---- divider (counter, n<4:0>) <--- pout --- prescaler (TSPC 2/3, modin = div) <-----------------------+
```

Cells, ports and conventions: "Kavlin-Core blocks: ports and conventions" (`docs/blocks.md`);
datasheets of the blocks: `docs/oscillator.md`, `docs/detector.md`,
`docs/pump-preset-bias.md`, `docs/divider.md`.

## Results

<!-- results:begin -->
<!-- results:end -->

The figures behind each row come from the benches named in `signoff/kavlin.toml`; the project's
own rows (below the specification's) are the design review's tests and the second review's
cases. Block figures that no row judges (Kvco, power of each block, reset pulse, and more) are
in the block datasheets, each naming its run.

CPU_TABLE

## Status

This build holds every analog block as first-cut transistors and the whole transistor loop.
What is not met yet, and what is not built yet (the logic, the real-number models, the jitter
budget, the 30-seed pump and duty benches, the wire-load study, the flow), stands with its
reason in `signoff/pending`. The design failures met on the way, each with its cause and fix,
are in `docs/notes/`; the review table is `docs/review.md`, and the second review's cases are in
`doc/design_review.rst`.

## Set up and run

The project needs, on the machine: ngspice 45 (with OSDI), the ASAP7 kit under `$PDK_ROOT`
(BSIM-CMG OSDI model and model cards), Python 3 with NumPy and Matplotlib, GNU make, and the
sign-off command `signoff`, a tool the project needs and does not carry. `.ci/run` installs the
Debian packages (it checks the rest and stops if they are missing).

```
make lock     # the main job: the whole transistor loop locking at tt; prints its lock
              # figures and writes the lock-transient plot plots/lock_tt.png
make test     # the sign-off: signoff run signoff/kavlin.toml (what .ci/run calls)
```

Only the sign-off command's last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands, with its reason, on the pending list `signoff/pending`, which
`.ci/run` prints.

While designing, each bench also runs on its own at one corner, e.g.
`python3 benches/vco.py --corner ss`, or through the sign-off command with
`signoff sim signoff/kavlin.toml vco --corner ss`.

## Repository

```
spice/         one block a file (.subckt CELL), ring.sp and kavlin_core.sp the parents,
               behav/ the behavioural stand-ins the loop was first closed on
benches/       command benches of the sign-off (python scripts writing plain ngspice decks),
               lib/kspice.py the shared runner
signoff/       kavlin.toml (benches and the project's goals), the locked kavlin.limits.toml,
               pending (what is not met yet, with its reason)
docs/          block datasheets, the review table (review.md), the logic's rules (logic.md),
               notes/ (design failures: what failed, cause, fix)
doc/           design_review.rst: the cases of the second plan review
plots/         small PNGs beside the scripts that draw them
.ci/run        CI: installs, runs `make test`, prints the pending list and CPU per bench
```
