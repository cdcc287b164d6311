# Sign-off: a bench's deck used cells its configuration did not list

**What failed.** In the first sign-off run of this build on a clean clone, the detector bench
stopped at every corner with "unknown subckt: xcp ... cp_main" and red_step with "unknown
subckt: xring.xs0 ... ring_stage", so no figure of theirs was judged.

**Cause.** Under the sign-off command a bench's decks take the cells from `$SIGNOFF_NETLIST`,
which holds only the cells named in that bench's `cell` list in `signoff/kavlin.toml`; run by
hand, `benches/lib/kspice.py` reads every `spice/*.sp` instead. This build loaded the detector
with the real pumps (design review RV-11) and gave red_step its own oscillator search at its
corner (RV-6), and both benches passed by hand, but their `cell` lists were not widened.

**Fix.** The detector bench lists cp_main, cp_amp and cp_aux; red_step lists ring_stage, bank and
d2s. A bench whose decks gain a cell is run once through `signoff sim signoff/kavlin.toml BENCH`
before the whole sign-off, which is the run that uses the listed netlist.
