# Kavlin-Core logic (kavlin_ctrl): constraints for the OpenROAD flow on ASAP7. Units are the
# Liberty's: ps and fF. Every number carries its reason.
current_design kavlin_ctrl

# ---- clocks -------------------------------------------------------------------------------
# The 250 MHz reference: an ideal square wave with 20 ps edges (specification, "Conditions").
create_clock -name ref_clk -period 4000 -waveform {0 2000} [get_ports ref_clk]
set_input_transition 20 [get_ports ref_clk]
# 50 ps for setup: the reference itself has no jitter, so this is the margin kept for the
# clock tree's supply noise and the error of the flow's extraction; 20 ps for hold.
set_clock_uncertainty -setup 50 [get_clocks ref_clk]
set_clock_uncertainty -hold 20 [get_clocks ref_clk]

# div clocks the Gray counter of the divided-edge count (architecture, section 6). Its fastest
# rate is during the band search: the top band at the top of the control window, about 4.8 GHz
# (21 % above 4.0 GHz), over N = 10 is below 500 MHz, hence 2000 ps.
create_clock -name div_clk -period 2000 -waveform {0 1000} [get_ports div]
set_input_transition 20 [get_ports div]
set_clock_uncertainty -setup 50 [get_clocks div_clk]
set_clock_uncertainty -hold 20 [get_clocks div_clk]

# cp2_act (up2 | dn2 of the range-extension detector) clocks the toggle flip-flop of the
# activity catcher. It pulses at most once a reference cycle (the detector fires on reference
# and divided edges), hence one reference period; 20 ps edges from the detector's gates.
create_clock -name cp2_clk -period 4000 -waveform {0 2000} [get_ports cp2_act]
set_input_transition 20 [get_ports cp2_act]
set_clock_uncertainty -setup 50 [get_clocks cp2_clk]
set_clock_uncertainty -hold 20 [get_clocks cp2_clk]

# ---- asynchronous crossings: div and cp2_act -----------------------------------------------
# div_clk and cp2_clk have no phase relation to ref_clk. Only two kinds of path cross, and each
# ends on the first stage of a synchroniser:
#  - the Gray count (gray_d, clocked by div) into its falling-edge sample gray_f: one bit changes
#    per divided edge, so a sample read while a bit moves reads the old or the new count. The
#    bound that matters is the bits' delay, which must stay well inside the 2 ns between the
#    divided edge (on the rising reference edge in lock) and the falling-edge sample, and inside
#    the fastest divided period, so that one sample never mixes two changes: 1000 ps, half of
#    each, with the clocks' latencies left out (they are not a relation between the domains).
#  - cp2_act's level into the first flip-flop of its two-flop synchroniser, and the toggle (tog,
#    clocked by cp2_act) into the first flip-flop of its own synchroniser: single bits, held for
#    a reference cycle or more; 1000 ps keeps the activity's latency to the sequencer at the two
#    cycles that the sequencer's grace allows for (the logic's description, case 2).
# Hold has no meaning between unrelated clocks: a synchroniser takes either value.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks cp2_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks cp2_clk] -to [get_clocks ref_clk]

# ---- register bus: sel, wr, addr<3:0>, wdata<7:0> in, rdata<7:0> out -------------------------
# The bus master runs on the same 250 MHz reference and launches on its rising edge. 1600 ps
# (40 % of the period) is given to its flip-flop's clock-to-output and the wire to this block;
# the minimum is 0 ps, so nothing is assumed of the master's own hold margin and the flow must
# repair hold here at the fast corner. rdata likewise: 1600 ps left for the wire back and the
# master's setup, and no hold help (0 ps) from the master.
set bus_in [get_ports {sel wr addr[*] wdata[*]}]
set_input_delay -max 1600 -clock ref_clk $bus_in
set_input_delay -min 0 -clock ref_clk $bus_in
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_in
set_output_delay -max 1600 -clock ref_clk [get_ports {rdata[*]}]
set_output_delay -min 0 -clock ref_clk [get_ports {rdata[*]}]
# the master's input: a few gates and the bus wire
set_load 5 [get_ports {rdata[*]}]

# ---- reset --------------------------------------------------------------------------------
# rst_n asserts asynchronously. Its release comes from the chip's reset synchroniser on the
# reference (this block has none of its own), so the release is timed against ref_clk like a
# bus input: recovery and removal of every reference-domain flip-flop are checked.
set_input_delay -max 1600 -clock ref_clk [get_ports rst_n]
set_input_delay -min 0 -clock ref_clk [get_ports rst_n]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]
# Against div and cp2_act the release has no relation at all: the Gray counter starts from 0 at
# whatever divided edge comes first, and the toggle's first value is compared only with its
# own synchronised copy, both released from the same reset.
set_false_path -from [get_ports rst_n] -to [get_clocks {div_clk cp2_clk}]

# ---- analog controls ----------------------------------------------------------------------
# n<4:0> and en leave falling-edge flip-flops (the logic's description; DR-9). The divider takes
# n at its own terminal count and the detector uses en at its edges; in lock both sit on the
# rising reference edge, give or take the static phase error (10 ps) and the divider's own
# delay. Both must therefore be settled 1000 ps before the rising edge (half of the 2 ns from
# the falling edge, the other half for the flip-flop and the wire) and must not move until
# 1000 ps after it (the minimum delay of -1000 ps asks for that hold).
set fall_out [get_ports {n[*] en}]
set_output_delay -max 1000 -clock ref_clk $fall_out
set_output_delay -min -1000 -clock ref_clk $fall_out

# band, trim, red_en, pre_en, pre_step, bias_en and pre_sel are static levels: the analog side
# samples none of them on an edge, and the sequencer waits 64 cycles after each change before it
# counts (DR-7). What it needs is a level settled early in the cycle in which it changes:
# 2000 ps before the next rising edge, i.e. before the falling edge on which en may change, so
# that no control is still moving when the detector is enabled. No hold need (0 ps).
set stat_out [get_ports {band[*] trim[*] red_en pre_en pre_step bias_en pre_sel[*]}]
set_output_delay -max 2000 -clock ref_clk $stat_out
set_output_delay -min 0 -clock ref_clk $stat_out
# lock, lol, no_band, trim_err and state are status for the chip, read on the reference like the
# bus: the same 1600 ps and 0 ps as rdata.
set status_out [get_ports {lock lol no_band trim_err state[*]}]
set_output_delay -max 1600 -clock ref_clk $status_out
set_output_delay -min 0 -clock ref_clk $status_out

# Loads: the gates each output drives in the analog blocks (about 0.1 fF a fin of ASAP7 gate)
# and its wire. band<3:0> drives the PMOS switches of all eight banks directly (up to 86 fins a
# bank for band2: about 70 fF) - 80 fF. trim<7:0> drives the main pump's bit switches (up to 128
# fins for trim7: about 13 fF) - 15 fF. The divider's n inputs, the detector's en, and the
# preset's and bias's enables and selects are a few fins each - 5 fF, as are the status outputs.
set_load 80 [get_ports {band[*]}]
set_load 15 [get_ports {trim[*]}]
set_load 5 [get_ports {n[*] en red_en pre_en pre_step bias_en pre_sel[*]}]
set_load 5 $status_out
