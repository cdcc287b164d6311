* Behavioural stand-in for cp_amp: an ideal unity-gain buffer. Not a product cell.
.subckt cp_amp inp out ib vdd vss
Eo out vss inp vss 1
Rib ib vss 60k
.ends cp_amp
