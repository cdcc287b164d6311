# Benches as templates: detector, pump, acquire, bank_load, bias_start

Issue "oscillator margins", item 4: a command bench keeps its deck as a template beside its
script, which fills in only the numbers it found (placeholders `<<name>>`, filled by
`kspice.fill`) and runs it. A block of variable length (a PWL, a seed's cell copies, a loop of
measures) is one placeholder; everything fixed is in the template.

## What moved

| bench | templates | placeholders of generated blocks |
|---|---|---|
| detector | `detector_main.sp`, `detector_seeds.sp` | the PWL points; the seeds' cell copies and their instances; the waves to write |
| pump | `pump_osc.sp`, `pump_dc.sp`, `pump_open.sp`, `pump_loop.sp` | the settling test's control lines; the sweeps' echo lines; the delvtrand checks |
| acquire | `acquire.sp` (its phase and acquire runs) | the logic levels (the loop bench's `logic_sources`); the .ic lists |
| bank_load | `bank_load.sp` | each band's control lines |
| bias_start | `bias_start.sp` | none |

The detector's main deck had its trim sources, instances and options from the shared helpers
of the detector benches (`trim_sources(160)`, `instances(...)`, `TRAN_OPTIONS`); the template
now holds those lines as text, so a change to the helpers no longer reaches this deck. The
pump's trim code 160 is likewise text in its templates (`TRIM` in the script is printed only).
The pump's retries, which rewrite a filled deck (the power-up start, the gmin of an attempt),
work as before; the gmin is now a placeholder that `run_retry` fills instead of `{GMIN}`.

## Runs compared (tt)

Before: the scripts as at 3c2a592. After: detector 58d8369, pump c641ffe, acquire 34f2f32,
bank_load 2576727, bias_start f4c9631. Each `python3 benches/NAME.py --corner tt` from the
worktree root; every generated `.sp` diffed.

- detector (whole run): both decks equal but for comment lines and one blank line; every
  printed line equal but `cpu_s` (229.7 / 241.3) and `bench_cpu_min`, the CPU the runs took.
- pump (run with `KAVLIN_PUMP_JOBS=1`, so the runs come in one order, and stopped once seed 2's
  loop deck was written): the search's 9 osc decks and the dc, open and loop decks of the
  nominal run (loop0 and loop1) and of seeds 1 and 2 equal but for comment and blank lines;
  the printed lines up to seed 1 equal. The retry and power-up decks, which that run did not
  write, were compared offline: 762 bodies (osc, dc, open, loop for tt, ss and ff, every
  attempt of `ATTEMPTS` with and without the fine step, three starts, s_max 16, 32 and 96, with
  and without `KAVLIN_PUMP_OPTIONS`) from the old and new functions, equal but for comment and
  blank lines.
- acquire (run with `PYTHONHASHSEED=0`, stopped once the acquire deck was written): the phase
  and acquire decks equal but for comment lines and one blank line; the printed lines up to the
  stop (band, the model's lock) equal. The hash seed is needed because the loop bench's
  `lpf_ic_nodes` returns its nodes in a set's order, so the `.ic` order of the core decks can
  change from run to run (values all equal; not changed here).
- bank_load, bias_start (whole runs): decks equal but for comment and blank lines; figures
  equal but the CPU figures.

## A bug found: the pump's dc deck left pre_sel3 floating

The dc deck wrote the disabled preset as `Xpre vcp 0 {vdd} ...` inside a Python f-string, so its
third input, pre_sel3, was a node named by VDD's value ("0.7" at tt), without a source (rshunt
held it at 0 V): pre_sel = 0 in the dc run, against 8 in the loop run. Fixed in c0830ca
(pre_sel3 on vdd). The figure it could move, the static leak of cp_aux and the preset at v0:
the dc deck of the nominal run and seeds 1 to 30, as `pump.dc_body` and `pump.with_offsets`
write it, run through `pump.run_deck` at that corner's v0 from `pump.search`, before and after
the fix: leak_worst_na 0.533 / 0.533 nA at tt, 9.307 / 9.307 at ss, 0.408 / 0.408 at ff; no
seed's leak moves by more than 0.23 pA. The loop run's hold source (v0 plus leak times the hold
resistance, written to 0.1 uV) moves by at most 2.3 nV.
