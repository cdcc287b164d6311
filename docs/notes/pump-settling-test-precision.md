# pump: the run's settling test and the script's disagreed at the limit

**What failed.** The pump bench applied its settling test twice: in the loop run (ngspice's
control language, so that a seed that settles early ends its run there) and again in the script
on the written waves. The two disagreed at the limit: seed 9 at ff passed in the run at 48
cycles while the waves gave a window drift of 0.1002 ps against 0.1, so the script failed the
seed. In a tt run of this build the nominal run's test passed in the run at S = 40 with drifts
0.0375 / 0.0188 ps, and the waves gave 0.060 / 0.061 ps (a fail).

**Cause.** The run measured each divider edge as an absolute time (`meas tran dk when v(div)=...`)
and subtracted the reference's crossing typed into the control line. ngspice keeps a measure's
value, and the numbers of a control line, to 7 significant digits: at 0.1 to 0.6 us that is
0.1 ps, the size of the test's limits (0.05 and 0.1 ps). A three-line deck shows it: an edge at
1.2345728912e-7 s is kept as 1.234573e-07, and `trig at=1.2345678912345e-7` is read as
1.234568e-07. Both drifts of the run above are multiples of 0.1 ps / 8 and 0.1 ps / 16.

**Fix.** Each edge difference is measured as one measure from the reference's own crossing to
the divider's (`meas tran dk trig v(ref) val=VDD/2 rise=1 td=... targ v(div) val=VDD/2 rise=1
td=...`): ngspice subtracts the two crossings in double precision and keeps the small difference
to 7 digits. The run's test is now the bench's one test: the run also applies it at S = 96 (the
end of the room), prints its verdict and its two drifts, and the script places the window at the
S the run stopped at and takes that verdict. The drifts the script computes from the waves are
printed beside the run's in the log only. In the tt run with the fix (`python3 benches/pump.py
--corner tt`, this build, three ngspice processes) the two agree to the printed 0.001 ps for all
31 runs (for example the nominal run: 0.035 / 0.044 ps both ways). That run: spe_worst_ps 4.665
(seed 11), ref_spur_dbc -94.2, unsettled_seeds 3 (seeds 11, 25 and 28), failures 0, exit 0,
63.9 CPU minutes in 26 minutes of wall time.

The loop run now has room for 96 settling cycles in one run (it used to run 32 and then repeat
from the last window's mean with 96): a seed that settles early still ends early, and one that
settles late is not simulated twice.
