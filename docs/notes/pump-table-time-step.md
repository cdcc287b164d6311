# The model's pump table: a stall at the bias cell's vbn

**What failed.** In the clean-clone run of `.ci/run` at b7b5449 (2026-12-22), the loop bench at
tt locked (offset 1.64 ps, second pump idle) and ran its 100 ps step on transistors, then
stopped in the model's block measurements for the same step: the deck `step_pump` (cp_main,
cp_amp and cp_aux fed by the bias cell, held states of 30 ns at vctrl 0.3317, 0.3617 and
0.3917 V) ended with "Timestep too small" at 20.6 ns, "trouble with node xb.vbn". The bench
exited non-zero, so every loop row at tt had no value and the run's verdict was SIGNOFF FAIL.
The same deck had run at ss in that run, and at tt in the spec run of 79941df (vctrl 0.3614 V
there, 0.3617 here): a numerical stall on a start-up edge of the bias cell, which the preset
and second-pump redesigns of this build also met.
**Fix.** The pump table runs once more at a 0.1 ns cap (against 0.15 ns) when its run stalls,
and the log says so. That deck (the run's own header and cells) stalls at 0.15 ns and runs at
0.1 ns and at 0.09 ns with the same currents to six digits (up 41.6929 uA at 0.3317 V, ib0
5.13147 uA); through `modelrun.pump_table` with that run's header and cells the retry is taken
and gives those currents. No clean-clone run has confirmed it in the whole loop bench yet.

**Second fix (the retry voided the run).** The by-hand sign-off run of the loop bench at tt
(`signoff sim signoff/kavlin.toml loop --corner tt`, commit 9a43de4) took the retry and printed
every figure (locked 1, step_error_pct 11.35), but the sign-off voided the whole run because the
bench's log reported the stall ("the command of bench loop printed: ... Timestep too small"):
it judges a stall as a failure even where a retry succeeds, as the clean-clone run of 96e99a2
had done. The pump table now takes the 0.1 ns cap from the start, with no retry: the same
scratch call of `modelrun.measure_step_params` at tt (band 11, vlock 0.3617 V) gives the same
model step (peak 99.9427 ps) as with the retry.
