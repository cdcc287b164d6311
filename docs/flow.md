# Kavlin-Core logic: the OpenROAD flow

The logic (`rtl/`, top `kavlin_ctrl`; see the logic's description in this folder) is taken from
SystemVerilog to a routed layout by the OpenROAD flow installed on this machine (`$FLOW_HOME`,
default `/opt/orfs/flow`), on ASAP7 cells at 250 MHz. The project holds only its configuration:

| file | what it is |
|---|---|
| `flow/config.mk` | the flow's settings (below), read as `DESIGN_CONFIG` |
| `flow/kavlin_ctrl.sdc` | the constraints, in ps and fF (below) |
| `flow/corner_report.tcl` | a hook of the flow's final step: slack at each corner apart, the worst paths, power at 250 MHz |
| `flow/run.sh` | `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with the final report (`logs/asap7/kavlin_ctrl/base/6_report.log`) as its target, in a run folder outside the sources (default `build/flow`), never in `$FLOW_HOME`; NUM_CORES 1 unless `KAVLIN_FLOW_CORES` is set |
| `benches/flow.py` | the command bench `flow` of the sign-off (rows logic_setup, logic_hold, logic_drc): runs the flow in `$SIGNOFF_DIR/orfs` (or `build/flow/orfs`) and prints its figures |

`make flow` runs the bench by hand; `signoff sim signoff/kavlin.toml flow --corner tt` runs it as
the sign-off does. The bench has `no_corners`: the flow times its own two corners in one run, and
the rows sit at tt.

## Settings (`flow/config.mk`)

| setting | value | reason |
|---|---|---|
| DESIGN_NAME | kavlin_ctrl | the logic's top (architecture, section 7) |
| VERILOG_FILES | `rtl/*.sv` | every module, one a file; the benches under `rtl/tb` are not read |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog (`logic`, `always_ff`, `int` parameters) through Yosys's built-in slang reader |
| CORNER | WC | synthesis maps at the slow corner, the one that limits setup (the platform's default is the fast one) |
| CORNERS | slow fast | placement, clock tree and routing repair and time both corners in one session |
| SLOW_LIB_FILES, FAST_LIB_FILES | the platform's WC and BC NLDM lists | slow: SS, 0.63 V, 100 C; fast: FF, 0.77 V, 25 C |
| HOLD_SLACK_MARGIN | 25 ps | hold repaired to +25 ps: the flow's estimate before routing and its report after extraction differ by up to about that on a small block |
| SETUP_SLACK_MARGIN | 25 ps | the same difference for setup |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 40 %, 1, 2 um | a square core with room for the fast corner's hold buffers and an easy route |
| PLACE_DENSITY | 0.60 | the platform's own value |
| OR_SEED | 1 | the detailed router's only seed, fixed: a rerun gives the same layout |
| POST_FINAL_REPORT_TCL | `flow/corner_report.tcl` | the corner report, written by the flow's own final step on the extracted layout |

## Constraints (`flow/kavlin_ctrl.sdc`)

- **ref_clk**: 4000 ps, 20 ps edges (the specification's reference, "Conditions"); uncertainty
  50 ps for setup (the reference has no jitter: this is the margin for the tree's supply noise
  and the extraction's error) and 20 ps for hold.
- **div** and **cp2_act** clock flip-flops of their own (the Gray counter of `freq_count`, the
  toggle of `act_catch`), so each is a clock: div at 2000 ps (the top band at the top of the
  control window, about 4.8 GHz, over N = 10 stays below 500 MHz), cp2_act at 4000 ps (at most
  one pulse a reference cycle).
- **Crossings.** Only two kinds of path leave div_clk or cp2_clk for ref_clk, and each ends on a
  synchroniser's first stage: the Gray count into its falling-edge sample (`gray_f`), and
  cp2_act's level and its toggle into their two-flop synchronisers. Each has `set_max_delay 1000
  -ignore_clock_latency`: half of the 2 ns between the divided edge (on the rising reference edge
  in lock) and the falling-edge sample, and half of the fastest divided period, so that one
  sample never mixes two Gray changes (DR-9); for cp2_act the same bound keeps the activity's
  latency within the two cycles that the sequencer's grace allows for (the logic's description,
  case 2). Hold between the unrelated clocks is a false path: a synchroniser takes either value.
- **Register bus** (sel, wr, addr, wdata in; rdata out): the master runs on the same reference;
  1600 ps (40 % of the period) for its clock-to-output and wire, and 1600 ps for rdata's wire and
  the master's setup. The minimum delays are 0 ps, so nothing is assumed of the master's hold
  margin and the flow repairs hold at the fast corner. Inputs driven by BUFx2, rdata loaded 5 fF.
- **rst_n** asserts asynchronously; its release comes from the chip's reset synchroniser on the
  reference (the logic has none of its own), so it is timed like a bus input (1600 ps, 0 ps) and
  recovery and removal of every reference-domain flip-flop are checked. Against div_clk and
  cp2_clk the release is a false path: the Gray counter and the toggle start from reset values
  that are compared only with their own synchronised copies.
- **n<4:0> and en** leave falling-edge flip-flops (DR-9). The divider takes n at its terminal
  count and the detector uses en at its edges, which in lock sit on the rising reference edge:
  both must be settled 1000 ps before that edge (output delay 1000 ps) and held 1000 ps after it
  (minimum output delay -1000 ps).
- **Static controls** (band, trim, red_en, pre_en, pre_step, bias_en, pre_sel): no edge samples
  them, and the sequencer waits 64 cycles after each change before counting (DR-7); they must be
  settled 2000 ps before the next rising edge, i.e. before the falling edge on which en may
  change (output delay 2000 ps, minimum 0 ps).
- **Status** (lock, lol, no_band, trim_err, state): read on the reference like the bus, 1600 ps
  and 0 ps.
- **Loads** from the gates each output drives (about 0.1 fF a fin of ASAP7 gate) and its wire:
  band<3:0> drives the PMOS switches of all eight banks directly (up to 86 fins a bank for band2,
  about 70 fF): 80 fF; trim<7:0> the main pump's bit switches (128 fins for trim7, about 13 fF):
  15 fF; n, en, the preset's and bias's controls and the status: 5 fF.

## Figures

From `signoff sim signoff/kavlin.toml flow --corner tt` at commit 77fc094 of a submission that did not land, not in this history (one core, NUM_CORES
= 1; 30.6 minutes of wall time, bench_cpu_min 30.6):

| figure | value | row |
|---|---|---|
| setup slack, slow / fast corner | 0.305 / 0.328 ns | |
| hold slack, slow / fast corner | 0.074 / 0.021 ns | |
| setup_slack_ns (worst) | 0.305 ns | logic_setup, >= 0 |
| hold_slack_ns (worst) | 0.021 ns | logic_hold, >= 0 |
| drc_violations | 0 | logic_drc, <= 0 |
| timed endpoints | 1208 | |
| cells (without taps and fill) | 4350 | |
| area_um2 | 535.9 um2 | |
| logic_power_mw, fast / slow corner | 0.303 / 0.195 mW | reported apart from the analog power |

Power is OpenSTA's report_power on the extracted layout at 250 MHz in lock: ref_clk and div at
250 MHz, cp2_act and rst_n still, every other input at activity 0.1 a reference cycle.
In the same run's corner report, the worst setup path at the slow corner is rst_n's release
into the recovery check of the falling-edge flip-flop n[4] (2 ns after the rising edge), and the
worst hold path at the fast corner is inside the sequencer (u_seq.step), left at the +25 ps margin
less the extraction's change. The detailed router reached 0 violations at its sixth iteration
(895, 74, 29, 1, 1, 0), and most of the CPU time is its first two iterations.

## What is left out

- **LVS**: the flow's `make lvs` fails as installed on this machine, so the layout is not
  compared with its netlist here.
- **DRC beyond the router**: `drc_violations` is the detailed router's own count on the final
  route; this machine has no DRC sign-off deck for ASAP7 beyond the flow's, and the flow's KLayout
  DRC (`make drc`) is not run by the bench.
- **GDS**: the bench's make target is the final report, so the flow's KLayout merge into
  `6_final.gds` is not run (no figure reads it). Nothing of the layout is committed.
- **IR drop**: the final report's static IR-drop analysis is left out (`PWR_NETS_VOLTAGES` and
  `GND_NETS_VOLTAGES` empty in `flow/config.mk`): no figure reads it.
- **Typical corner**: the flow's corners are the platform's slow (SS) and fast (FF) libraries;
  the power figure is at the fast one (0.77 V, the higher supply), an upper bound on the typical.
- The logic has no reset synchroniser of its own: the SDC assumes the chip releases rst_n from
  one on the reference. The flow's mapping puts every flip-flop with an asynchronous reset on the
  platform's set-and-reset flip-flop with its set pin tied, hence about one tie cell a flip-flop.
