# red_range under the up2-held-high fault: the operating point at ff fails

**What failed.** In the clean-clone sign-off run of commit da96918 (the first with cp_main's
servo balanced at 1/16 of its tail, note on seed 9's down current), the planted fault
red_up2_held_high (red's up2 held high, design review RV-14) was not caught: the range-extension
bench on the patched copy gave failures 3 (20 and 21 slips) at tt and ss, but at ff its red_en = 0
run stopped before its first time point ("Transient op failed, timestep too small ... initial
timepoint: trouble with node xbias.vbn"), and a crash is no catch. The same fault was caught at
every corner in the run of fe86aaf, before the servo change; the clean netlist runs at ff in the
same run (slips 0, failures 0).

**Cause.** Not found in this build. With up2 held high, cp_aux sources its full current into
the ideal vctrl source from the operating point on; the node ngspice names (the bias cell, the
first instance of the deck) points at no cause (note on the ff stall).

**Fix.** Not made: the fault stays on the pending list as a listed miss. A likely way is the
power-up start that the pump bench uses when the operating point fails (supplies ramped, the
detectors' nodes set by .ic), as a retry in the range-extension bench.

**Since the merged parallel instances (commit 64d5b0d on).** The bench runner now writes each
set of exact parallel instances of a cell as one device with m = count (cp_main's five-instance
mirrors among them): the same circuit, a different sequence of Newton steps. With it the
fault's red_en = 0 run at ff finds its operating point: `signoff sim signoff/kavlin.toml
red_range --corner ff` on a copy of 9a43de4 with the fault's patch applied gave failures 3,
slips 20, range_err_max_pct 1155, red_off_cp2 1 (the bench's own run; the fault is caught at ff
as at tt and ss). The cause of the earlier failure is still not known, so this is a change of
path, not a repair: if the fault's ff run fails again after a change of the cells, this note is
where to start.
