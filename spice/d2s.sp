* d2s: differential ring pair to one rail-to-rail clock.
* Two input inverters (inp -> a, inn -> b) joined by a weak cross-coupled
* latch, meant to make a and b switch together at the crossing of inp and inn
* (which the ring's half-period antisymmetric pair puts at 50 % duty). At 1 fin
* against the inputs' 4 / 2 it is too weak for that: b, and so the output,
* switches where inn alone crosses the inverter's threshold, which the ring's
* rise/fall asymmetry and offsets move (note on the duty above 53 % under
* mismatch).  b drives the output inverter; a drives an identical dummy so
* that both halves see the same load.
* The ring feeds it from p3/n3.
* Mismatch (duty bench, rows duty_low and duty_high): every device but the 1-fin latch is
* drawn as parallel instances of 1 or 2 fins, so its threshold offset averages over them;
* the output inverter's P:N of 20:17 keeps the nominal duty within 49.96 to 51.60 % at tt, ss
* and ff and both bands the band search can choose, with the core's load on the output (16:18
* gave 48.1 to 51.1 % on the doubled wire load with a 1 fF stand-in). Under mismatch it exceeds
* 53 % (pending list; note on the duty above 53 % under mismatch).
.subckt d2s inp inn out vdd vss
Npa a inp vdd vdd pmos_rvt l=21n nfin=1 $ input inverter as 4 one-fin instances (4 draws): P 4 with N 2 sets the centre
Npa_2 a inp vdd vdd pmos_rvt l=21n nfin=1
Npa_3 a inp vdd vdd pmos_rvt l=21n nfin=1
Npa_4 a inp vdd vdd pmos_rvt l=21n nfin=1
Nna a inp vss vss nmos_rvt l=21n nfin=1 $ input inverter, 2 one-fin instances
Nna_2 a inp vss vss nmos_rvt l=21n nfin=1
Npb b inn vdd vdd pmos_rvt l=21n nfin=1 $ matched to Npa, 4 one-fin instances
Npb_2 b inn vdd vdd pmos_rvt l=21n nfin=1
Npb_3 b inn vdd vdd pmos_rvt l=21n nfin=1
Npb_4 b inn vdd vdd pmos_rvt l=21n nfin=1
Nnb b inn vss vss nmos_rvt l=21n nfin=1 $ matched to Nna, 2 one-fin instances
Nnb_2 b inn vss vss nmos_rvt l=21n nfin=1
Nlpa a b vdd vdd pmos_rvt l=21n nfin=1   $ latch: aligns a and b at the crossing
Nlna a b vss vss nmos_rvt l=21n nfin=1   $ latch
Nlpb b a vdd vdd pmos_rvt l=21n nfin=1   $ matched to Nlpa
Nlnb b a vss vss nmos_rvt l=21n nfin=1   $ matched to Nlna
Npo out b vdd vdd pmos_rvt l=21n nfin=2 $ output pull-up, 10 two-fin instances: P 20 / N 17 compresses the corners (ss 49.9, ff 51.3 %)
Npo_2 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_3 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_4 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_5 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_6 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_7 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_8 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_9 out b vdd vdd pmos_rvt l=21n nfin=2
Npo_10 out b vdd vdd pmos_rvt l=21n nfin=2
Nno out b vss vss nmos_rvt l=21n nfin=2 $ output pull-down, 8 two-fin instances and one of one fin
Nno_2 out b vss vss nmos_rvt l=21n nfin=2
Nno_3 out b vss vss nmos_rvt l=21n nfin=2
Nno_4 out b vss vss nmos_rvt l=21n nfin=2
Nno_5 out b vss vss nmos_rvt l=21n nfin=2
Nno_6 out b vss vss nmos_rvt l=21n nfin=2
Nno_7 out b vss vss nmos_rvt l=21n nfin=2
Nno_8 out b vss vss nmos_rvt l=21n nfin=2
Nno_9 out b vss vss nmos_rvt l=21n nfin=1
Npd dm  a vdd vdd pmos_rvt l=21n nfin=2 $ dummy of Npo, same instances
Npd_2 dm  a vdd vdd pmos_rvt l=21n nfin=2
Npd_3 dm  a vdd vdd pmos_rvt l=21n nfin=2
Npd_4 dm  a vdd vdd pmos_rvt l=21n nfin=2
Npd_5 dm  a vdd vdd pmos_rvt l=21n nfin=2
Npd_6 dm  a vdd vdd pmos_rvt l=21n nfin=2
Npd_7 dm  a vdd vdd pmos_rvt l=21n nfin=2
Npd_8 dm  a vdd vdd pmos_rvt l=21n nfin=2
Npd_9 dm  a vdd vdd pmos_rvt l=21n nfin=2
Npd_10 dm  a vdd vdd pmos_rvt l=21n nfin=2
Nnd dm  a vss vss nmos_rvt l=21n nfin=2 $ dummy of Nno, same instances
Nnd_2 dm  a vss vss nmos_rvt l=21n nfin=2
Nnd_3 dm  a vss vss nmos_rvt l=21n nfin=2
Nnd_4 dm  a vss vss nmos_rvt l=21n nfin=2
Nnd_5 dm  a vss vss nmos_rvt l=21n nfin=2
Nnd_6 dm  a vss vss nmos_rvt l=21n nfin=2
Nnd_7 dm  a vss vss nmos_rvt l=21n nfin=2
Nnd_8 dm  a vss vss nmos_rvt l=21n nfin=2
Nnd_9 dm  a vss vss nmos_rvt l=21n nfin=1
Cw_a  a  vss {0.15f*cspread}
Cw_b  b  vss {0.15f*cspread}
Cw_dm dm vss {0.15f*cspread}
Cdm dm vss {21f*cspread}   $ dummy load equal to out's 20 fF + 1 fF: a and b see the same load
.ends d2s
