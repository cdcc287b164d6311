* d2s: differential ring pair to one rail-to-rail clock.
* Two input inverters (inp -> a, inn -> b), and a coupling inverter from a onto b: b is driven
* both by inn (through its input inverter) and by inp (through a and the coupling inverter), in
* about equal measure. The output's edges then fall about halfway between inn's and inp's
* crossings of the inverters' threshold: the ring's pair is half-period antisymmetric, so that
* midpoint sits near 50 % duty whatever the shape of each single-ended edge (the ring's rise/fall
* asymmetry, its change with temperature and band), and an offset that moves inn's crossing one
* way moves inp's the other way in most draws. The coupling runs one way only, with no latch:
* a cross-coupled pair of this strength switched so fast that the kit's BSIM-CMG binary stalled
* in the vco bench's slow bands (note on the duty above 53 % under mismatch). b drives the output
* inverter; a drives an identical dummy so that both halves see about the same load (a also
* carries the coupling inverter's 8 fins of gate).
* The ring feeds it from p3/n3.
* Mismatch (duty bench, rows duty_low and duty_high and the project's 100-draw rows): every device
* is drawn as parallel instances of 1 fin (inputs, coupling) or 2 fins (output, dummy), so its
* threshold offset averages over them (the specification's draw is per instance, whatever its
* fins). Sizes from the duty bench's nominal runs at tt, ss, ff, slow-cold and fast-hot and its
* 30-draw runs at tt (the note above has the attempts).
.subckt d2s inp inn out vdd vss
Npa a inp vdd vdd pmos_rvt l=21n nfin=1 $ input pull-up, 8 one-fin instances: 8 draws average the input's offset (d2s's own spread 0.15 point at tt with these inputs)
Npa_2 a inp vdd vdd pmos_rvt l=21n nfin=1
Npa_3 a inp vdd vdd pmos_rvt l=21n nfin=1
Npa_4 a inp vdd vdd pmos_rvt l=21n nfin=1
Npa_5 a inp vdd vdd pmos_rvt l=21n nfin=1
Npa_6 a inp vdd vdd pmos_rvt l=21n nfin=1
Npa_7 a inp vdd vdd pmos_rvt l=21n nfin=1
Npa_8 a inp vdd vdd pmos_rvt l=21n nfin=1
Nna a inp vss vss nmos_rvt l=21n nfin=1 $ input pull-down, 4 one-fin instances: P 8 / N 4, the 2:1 ratio of the inverters before
Nna_2 a inp vss vss nmos_rvt l=21n nfin=1
Nna_3 a inp vss vss nmos_rvt l=21n nfin=1
Nna_4 a inp vss vss nmos_rvt l=21n nfin=1
Npb b inn vdd vdd pmos_rvt l=21n nfin=1 $ matched to Npa
Npb_2 b inn vdd vdd pmos_rvt l=21n nfin=1
Npb_3 b inn vdd vdd pmos_rvt l=21n nfin=1
Npb_4 b inn vdd vdd pmos_rvt l=21n nfin=1
Npb_5 b inn vdd vdd pmos_rvt l=21n nfin=1
Npb_6 b inn vdd vdd pmos_rvt l=21n nfin=1
Npb_7 b inn vdd vdd pmos_rvt l=21n nfin=1
Npb_8 b inn vdd vdd pmos_rvt l=21n nfin=1
Nnb b inn vss vss nmos_rvt l=21n nfin=1 $ matched to Nna
Nnb_2 b inn vss vss nmos_rvt l=21n nfin=1
Nnb_3 b inn vss vss nmos_rvt l=21n nfin=1
Nnb_4 b inn vss vss nmos_rvt l=21n nfin=1
Ncp b a vdd vdd pmos_rvt l=21n nfin=1 $ coupling pull-up, 3 one-fin instances: with Ncn, weighs inp as much as inn (ring-only spread 0.49 point at tt; 0.67 with 4 / 8, 0.51 with 2 / 4)
Ncp_2 b a vdd vdd pmos_rvt l=21n nfin=1
Ncp_3 b a vdd vdd pmos_rvt l=21n nfin=1
Ncn b a vss vss nmos_rvt l=21n nfin=1 $ coupling pull-down, 5 one-fin instances
Ncn_2 b a vss vss nmos_rvt l=21n nfin=1
Ncn_3 b a vss vss nmos_rvt l=21n nfin=1
Ncn_4 b a vss vss nmos_rvt l=21n nfin=1
Ncn_5 b a vss vss nmos_rvt l=21n nfin=1
Npo out b vdd vdd pmos_rvt l=21n nfin=2 $ output pull-up, 10 two-fin instances: drives 20 fF plus the prescaler
Npo_2 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_3 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_4 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_5 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_6 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_7 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_8 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_9 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_10 out b vdd vdd pmos_rvt l=21n nfin=2
Nno out b vss vss nmos_rvt l=21n nfin=2 $ output pull-down, 9 two-fin instances: P 20 / N 18 centres the nominal (49.83 to 50.58 % over the five corners; N 17 gave 50.34 to 50.76)
Nno_2 out b vss vss nmos_rvt l=21n nfin=2
Nno_3 out b vss vss nmos_rvt l=21n nfin=2
Nno_4 out b vss vss nmos_rvt l=21n nfin=2
Nno_5 out b vss vss nmos_rvt l=21n nfin=2
Nno_6 out b vss vss nmos_rvt l=21n nfin=2
Nno_7 out b vss vss nmos_rvt l=21n nfin=2
Nno_8 out b vss vss nmos_rvt l=21n nfin=2
Nno_9 out b vss vss nmos_rvt l=21n nfin=2
Npd dm a vdd vdd pmos_rvt l=21n nfin=2 $ dummy of Npo, same instances
Npd_2 dm a vdd vdd pmos_rvt l=21n nfin=2
Npd_3 dm a vdd vdd pmos_rvt l=21n nfin=2
Npd_4 dm a vdd vdd pmos_rvt l=21n nfin=2
Npd_5 dm a vdd vdd pmos_rvt l=21n nfin=2
Npd_6 dm a vdd vdd pmos_rvt l=21n nfin=2
Npd_7 dm a vdd vdd pmos_rvt l=21n nfin=2
Npd_8 dm a vdd vdd pmos_rvt l=21n nfin=2
Npd_9 dm a vdd vdd pmos_rvt l=21n nfin=2
Npd_10 dm a vdd vdd pmos_rvt l=21n nfin=2
Nnd dm a vss vss nmos_rvt l=21n nfin=2 $ dummy of Nno, same instances
Nnd_2 dm a vss vss nmos_rvt l=21n nfin=2
Nnd_3 dm a vss vss nmos_rvt l=21n nfin=2
Nnd_4 dm a vss vss nmos_rvt l=21n nfin=2
Nnd_5 dm a vss vss nmos_rvt l=21n nfin=2
Nnd_6 dm a vss vss nmos_rvt l=21n nfin=2
Nnd_7 dm a vss vss nmos_rvt l=21n nfin=2
Nnd_8 dm a vss vss nmos_rvt l=21n nfin=2
Nnd_9 dm a vss vss nmos_rvt l=21n nfin=2
Cw_a  a  vss {0.15f*cspread}
Cw_b  b  vss {0.15f*cspread}
Cw_dm dm vss {0.15f*cspread}
Cdm dm vss {21f*cspread}   $ dummy load equal to out's: 20 fF tree, about 1 fF of prescaler input and wire
.ends d2s
