# Preset: the top tap falls under DR-1's resistor skew at ss

**What failed.** With the bias cell of the second RV-27 attempt (note on the bias under mismatch),
`python3 benches/model.py --corner ss` ended with failures 1, "skew rlo_ch: no trim result": in
DR-1's skewed run (resistor spread 0.8, capacitor spread 1.2, at ss) the sequencer's no-band
test at band 15 read the frequency at the preset's tap 14 below N·fref and stopped in NO_BAND.
That run's loop locks N = 16 in band 15 at vctrl 0.3933 V; tap 14, measured in the skewed preset
deck, was 0.3903 V. With the bias cell then merged it was 0.3952 V, so the merged design passed
that check by 1.9 mV. The ideal tap 14 at ss is 0.442 V.

**Cause.** The buffer's output stage: Po (240 rvt fins) sources the sink No, 60 times the bias
current, through the series device Pse (48 sram fins, on with its gate at 0). In the skewed run
the bias current is 1.47 times the corner's (the skewed spread 0.8 against ss's own 1.2), so
the stage carries about 440 uA: Pse's drop grows and Po leaves saturation near the top of the
range, and the buffer's gain there collapses. The preset deck at ss (the model bench's
`preset_meas`, scratch script, 2026-12-25), tap 1 / tap 14 in V:

| cell | ss | ss, R 0.8 C 1.2 | ss, R 1.2 C 0.8 | tau ns at ss |
|---|---|---|---|---|
| merged preset, merged bias | 0.1951 / 0.4298 | 0.1802 / 0.3952 | 0.1944 / 0.4316 | 68.7 |
| merged preset, second-attempt bias | 0.1938 / 0.4280 | 0.1789 / 0.3903 | 0.1932 / 0.4300 | 69.8 |
| Pse 96 fins | 0.1956 / 0.4392 | 0.1818 / 0.4351 | 0.1950 / 0.4397 | 47.0 |
| Po 360 fins | 0.2049 / 0.4415 | 0.1890 / 0.4175 | 0.2041 / 0.4423 | 58.0 |
| Pse 96 and Po 360 (merged) | 0.2065 / 0.4465 | 0.1917 / 0.4484 | 0.2058 / 0.4467 | 48.9 |

(the last four rows with the second attempt's bias in its first sizing, N1 8 fins a unit and N2 512;
the merged bias has half those fins and the same currents within 0.6 %.)

**Fix.** Pse 96 fins and Po 360 fins: the series device's drop at 1.47 times the current no longer
takes Po's headroom, and Po runs at 0.83 uA a fin at rest. The preset bench with both
(`python3 benches/preset.py --corner C`, 2026-12-25, with the merged bias cell):

| figure | tt | ss | ff | before (CI of 81aaeb0) |
|---|---|---|---|---|
| tap_lo_v | 0.2150 | 0.2065 | 0.2268 | 0.2122 / 0.1951 / 0.2257 |
| tap_hi_v | 0.4674 | 0.4465 | 0.4897 | 0.4645 / 0.4298 / 0.4886 |
| step_mv | 77.30 | 91.68 | 66.04 | 78.07 / 87.29 / 68.48 |
| settle_cycles | 41 | 67 | 31 | 43 / 79 / 32 |
| settle_step_cycles | 32 | 57 | 19 | 31 / 56 / 19 |
| leak_na | 0.6212 | 0.931 | 0.6538 | 0.6195 / 0.8197 / 0.6525 |

Tap 1 at ss now meets the specification's 0.20 V (row preset_tap_low), and the settling at ss
falls from 79 to 67 cycles, still over 64 (row preset_settling, pending). The disabled leak at ss
rises from 0.82 to 0.93 nA (the wider sram Pse), under the 1 nA of design review RV-13.
Pse at 96 fins alone stopped the preset bench's settling deck at ff with "Timestep too small";
with Po at 360 fins as well the deck runs at every corner.
