# Kavlin-Core model: dropping it into an SoC bench

Real-number SystemVerilog models of the Kavlin-Core analog loop (`kv_core` and its blocks, one
file a block in this folder), to be closed around the real logic (`kavlin_ctrl`, the RTL under
`rtl/`, compiled as it is synthesised) in a system bench. The equations, the measurements behind
every number and the model's figures are in the model's datasheet (title "Kavlin-Core model:
real-number blocks around the real logic"); this file says how to use it.

## Files to compile

- the models: `model/kv_core.sv` (the parent), `kv_red.sv`, `kv_pfd.sv`, `kv_cp_main.sv`,
  `kv_cp_aux.sv`, `kv_lpf.sv`, `kv_preset.sv`, `kv_osc.sv`, `kv_div.sv`, and the include file
  `kv_params.svh` (give the folder with `-I model`);
- the logic: every file of `rtl/*.sv` (top `kavlin_ctrl`; not `rtl/tb/`, the logic's own benches);
- your bench.

Every model file sets `` `timescale 1ps/1fs `` and keeps time in seconds as `real` inside; the
logic's files set `` `timescale 1ns/1ps ``. The project runs it under Icarus Verilog 13 with
`iverilog -g2012 -I model model/*.sv rtl/*.sv YOUR_BENCH.sv`, then `vvp -n` (the model bench,
`benches/model.py`, through `benches/lib/modelrun.py`); no other simulator has been run on it.

## Tops and wiring

`kv_core #(.TICK(100e-12))` has the transistor core's logic-side ports, and some observation
outputs:

| port | dir | to |
|---|---|---|
| `ref_clk` | in | the 250 MHz reference (the same as `kavlin_ctrl.ref_clk`) |
| `n[4:0]`, `band[3:0]`, `trim[7:0]`, `red_en`, `en`, `pre_en`, `pre_step`, `bias_en`, `pre_sel[3:0]` | in | the outputs of the same names of `kavlin_ctrl` |
| `clkout` | out | the output clock (an ideal edge at each integer crossing of the oscillator's phase) |
| `div` | out | `kavlin_ctrl.div` |
| `up2`, `dn2` | out | `kavlin_ctrl.cp2_act = up2 \| dn2` |
| `up`, `dn` | out | the detector's outputs (observation) |
| `vctrl`, `i_net`, `theta` | out, `real` | control voltage (V), net pump current (A), oscillator phase (cycles) |

`TICK` is the longest step of the filter and oscillator while the pumps run (100 ps); the
model bench uses the default. `model/tb/kv_model_tb.sv` is a whole example: `kavlin_ctrl` and
`kv_core` wired as above, the register bus driven on falling reference edges, and scenarios
from power-on (start-up, the N step, the 3 pi reference step, an unreachable reference; the
list is in its header).

Reset: `kavlin_ctrl`'s flip-flops take their asynchronous reset on a falling edge of `rst_n`.
Drive `rst_n` from 1 (or x) to 0 and back to 1 (the example bench: 1, then 0 at 10 ps, 1 at
110 ps); a bench that starts `rst_n` at 0 leaves the flip-flops whose clock does not run during
reset (the second-pump activity catcher) unknown.

## Plusargs

| plusarg | read by | meaning |
|---|---|---|
| `+pdir=DIR/` | every model (`kv_params.svh`) | the parameter folder of the corner, with its trailing `/`; without it `./`. A missing file stops the run with `FATAL: no parameter file ...` |
| `+v0=V` | `kv_lpf` | starts vctrl and the filter's inner node at V volts (default 0 V, the power-on state) |

The other plusargs of the example bench (`+scenario`, `+n`, `+hold`, `+log`, ...) are that
bench's, not the model's.

## The parameter folder of a corner

Every number the models use is measured on the transistor cells at the corner, in the run that
uses it (design review RV-6); nothing is committed as a number and nothing is cached. A corner's
folder holds six files, read at time 0:

| file | model | lines |
|---|---|---|
| `osc.txt` | `kv_osc` | `band vctrl_V f_Hz`, ascending vctrl within each band: the three search taps for every band, 0.20 to 0.50 V in 50 mV steps for the bands the loop can lock in |
| `pump.txt` | `kv_cp_main` | `code vctrl_V Iup_A Idn_A` at codes 64, 112, 160, 208, 255 and 0.22, 0.34, 0.46 V |
| `aux.txt` | `kv_cp_aux` | `vctrl_V ratio_up ratio_dn`: the second pump's current over the main pump's at code 160 |
| `pfd.txt` | `kv_pfd` | the reset pulse, s |
| `lpf.txt` | `kv_lpf` | `R_ohm C1_F C2_F` with the corner's spreads |
| `preset.txt` | `kv_preset` | `tap1_V tap8_V tap14_V step_V tau_s` |

The command that writes a corner's folder, and where (each also runs the model bench's own
checks in the same folder):

| command | folder |
|---|---|
| `python3 benches/model.py --corner CORNER` (CORNER = tt, ss or ff) | `build/dev/model/CORNER/params/` |
| `signoff sim signoff/kavlin.toml model --corner CORNER` | `build/signoff/kavlin.sim.model/spec/model/CORNER/params/` |
| the sign-off run `signoff run signoff/kavlin.toml` | `build/signoff/kavlin/spec/model/CORNER/params/` |
| `make startup` (tt) | `build/dev/startup/tt/params/` |

So the tt folder comes from a run at tt (TT models, 0.700 V, 25 °C, R and C nominal), the ss
folder from a run at ss (SS, 0.665 V, 125 °C, R and C +20 %), the ff folder from a run at ff
(FF, 0.735 V, -40 °C, R and C -20 %), each at the doubled wire load of the design; `--wire 1x`
on the first command measures the 1x wire load instead. The model bench's folder also holds the
two skewed folders of design review DR-1 (`skew_rhi_cl/params/`, `skew_rlo_ch/params/`: R +20 %
with C -20 %, and the reverse, at the same corner); they are for that test, not corners. The
measurement took 8 to 9 CPU minutes at tt on two ngspice processes in the start-up runs of `make
startup` (the start-up timing document beside the datasheet), most of it the
oscillator's table. Copy the folder out of `build/` (which `make clean` removes) into your own
bench's tree if you keep it, and keep the command and commit that made it beside it.

## What the model leaves out

The list of the model's datasheet, and what follows from how the blocks are measured:

- the divider's and the detector's propagation delays (in lock the loop places div on the
  reference whatever they are), and the range-extension detector's gate delays: so its
  hand-back race against the detector's reset (the pending row handback_slips) does not occur
  in the model;
- the pumps' edge shapes: rectangular pulses of the measured currents;
- the bias cell's start: `bias_en` gates the pump currents at once;
- noise of every kind (the jitter budget is a separate estimate) and the output's duty cycle
  (`clkout` is an ideal edge);
- the preset's leak on vctrl with `pre_en` = 0, and the second pump's idle leak;
- mismatch: every block is measured on its nominal devices, with no threshold offsets;
- temperature or supply changes within a run: a folder is one corner.
