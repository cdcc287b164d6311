# The flow's final-step hook lost its report file's name

**What failed.** The first run of the logic's flow (flow/run.sh at two cores, the commit before
the flow's first commit) routed cleanly and then stopped in its final step:
`Error: final_report.tcl, 67 can't read "::kv_rpt": no such variable`. The corner report
(6_kavlin_corners.rpt) held only its first line, so the bench had no slack per corner to read
and failed, as it must.

**Cause.** The flow sources a step's POST_..._TCL hook from inside a Tcl procedure
(source_step_tcl, then source_env_var_if_exists). A plain `set kv_rpt ...` in the hook is
therefore a local of that procedure, and the helper procedure of the hook that appends to the
file looked for a global of that name.

**Fix.** The hook (flow/corner_report.tcl) names the file `::kv_rpt` everywhere. Rerunning only
the final step on the same routed database (`make ... do-6_report`, 29 s) wrote the whole report:
slack at each corner, the worst paths, the endpoint count and the power lines.
