# Detector: refm/divm delay match under mismatch

**What failed.** With every transistor given its own 10 mV threshold offset (30 seeds), the
difference between the ref-to-refm and div-to-divm delays reaches 1.31 ps (seed 17) at tt,
against 0.5 ps; 11 of the 30 seeds exceed 0.5 ps (`python3 benches/detector.py --corner tt`,
commit 495749d). The nominal netlist gives 0.00004 ps (design review RV-9: that figure could
not fail).

**Cause.** Each gated path is one delay inverter (l = 42 nm, one fin a side) and one NOR, each a
single instance, so the two paths' delays differ by the offsets of about six devices; the slow
delay inverter turns a threshold offset into delay at the rate of its input edge.

**Fix (not made here: the cell is red's).** Larger gated-path devices (about four times the
gate area halves the spread), or a shorter, stronger delay stage. This part's detector bench
now prints the worst of the 30 seeds, so the row can fail, and does.
