* lpf: second-order passive loop filter (architecture section 3).
* R in series with C1 from vctrl to vss, C2 from vctrl to vss.
*
* Sizing from the measured gain at tt (the pump at its power-up code 160 and the oscillator
* at its 4.0 GHz lock point, N = 16):
*   Icp = 40.4 uA (pump bench, tt, code 160, vctrl 0.35 V)
*   Kvco = 8.34 GHz/V (band 11 at tt, frequency at 4.0 GHz -+ 15 mV around the lock point,
*          the loop bench's oscillator search)
*   K = Icp Kvco / N = 40.4 uA x 8.34 GHz/V / 16 = 2.106e4 A/(V s)
*   fc = 5 MHz, wc = 2 pi fc = 3.1416e7 rad/s; zero at fc/4, pole at 4 fc  =>  C1 = 15 C2
*   Ctot = 4 K / wc^2 = 4 x 2.106e4 / 9.870e14 = 85.3 pF
*   C1 = 15/16 Ctot = 80.0 pF;  C2 = Ctot/16 = 5.33 pF
*   R = 4 / (wc C1) = 4 / (3.1416e7 x 80.0e-12) = 1.59 kOhm   (R C1 = 4/wc = 127 ns)
* The trim (a later build) holds K within 5 % of this target at every corner and N.
* No transistors.
.subckt lpf vctrl vdd vss
R1   vctrl n1 {1.59k*rspread}    $ zero at fc/4 with C1
C1   n1 vss {80.0p*cspread}      $ integrating capacitor, 15/16 of Ctot
C2   vctrl vss {5.33p*cspread}   $ ripple capacitor, pole at 4 fc
Cw_n1 n1 vss {0.15f*cspread}
.ends lpf
