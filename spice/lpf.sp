* lpf: second-order passive loop filter (architecture section 3).
* R in series with C1 from vctrl to vss, C2 from vctrl to vss.
*
* Sizing, first cut (the lead resizes it from the measured Kvco):
*   fc = 5 MHz, wc = 2 pi fc = 3.1416e7 rad/s; zero at fc/4, pole at 4 fc  =>  C1 = 15 C2.
*   K = Icp Kvco / N = 40 uA x 317 MHz/V = 1.268e4 A/(V s)
*   Ctot = 4 K / wc^2 = 4 x 1.268e4 / 9.870e14 = 51.4 pF
*   C1 = 15/16 Ctot = 48.2 pF;  C2 = Ctot/16 = 3.21 pF
*   R = 4 / (wc C1) = 4 / (3.1416e7 x 48.2e-12) = 2.64 kOhm   (R C1 = 4/wc = 127 ns)
* No transistors.
.subckt lpf vctrl vdd vss
R1   vctrl n1 {2.64k*rspread}    $ zero at fc/4 with C1
C1   n1 vss {48.2p*cspread}      $ integrating capacitor, 15/16 of Ctot
C2   vctrl vss {3.21p*cspread}   $ ripple capacitor, pole at 4 fc
Cw_n1 n1 vss {0.15f*cspread}
.ends lpf
