* ring_stage: one pseudo-differential delay cell of the four-stage ring.
* Two inverters (inp -> outn, inn -> outp) with a weak cross-coupled latch
* between outp and outn; their pull-downs share one tail, starved by vctrl
* (higher vctrl = more tail current = higher frequency) beside a fixed floor
* device that keeps the ring running at the bottom of the Vctrl window.
* The tail is split so that each band spans about 0.45 of its f(0.50 VDD) over
* 0.20 to 0.50 V (Kvco about 6 GHz/V at 4.0 GHz): the floor carries about a third
* of the current at 0.50 V, and the tuning part mixes slvt (gain at the bottom of
* the window) with lvt (steeper at the top), for +24 % / -21 % about f(0.50 VDD).
.subckt ring_stage inp inn outp outn vctrl vdd vss
Npa outn inp vdd vdd pmos_rvt l=42n nfin=48 $ main pull-up, 2x L for flicker
Nna outn inp t   vss nmos_rvt l=42n nfin=48 $ main pull-down into the starved tail
Npb outp inn vdd vdd pmos_rvt l=42n nfin=48 $ matched to Npa
Nnb outp inn t   vss nmos_rvt l=42n nfin=48 $ matched to Nna
Nlpa outn outp vdd vdd pmos_rvt l=42n nfin=12 $ latch pull-up, weak: couples p and n
Nlna outn outp t   vss nmos_rvt l=42n nfin=12 $ latch pull-down, weak
Nlpb outp outn vdd vdd pmos_rvt l=42n nfin=12 $ matched to Nlpa
Nlnb outp outn t   vss nmos_rvt l=42n nfin=12 $ matched to Nlna
Ntv t vctrl vss vss nmos_slvt l=42n nfin=10 $ tuning tail, slvt part: keeps gain at the bottom of the window
Ntl t vctrl vss vss nmos_lvt  l=42n nfin=12 $ tuning tail, lvt part: steeper at the top, reach +21 % over f(Vmid)
Ntf t vdd   vss vss nmos_rvt l=42n nfin=10 $ floor tail: sets f(0.20 V) near 0.8 f(Vmid), span about 0.45
Cw_t t vss {0.15f*wire_x*cspread} $ wire load of the tail: 0.15 fF times wire_x
.ends ring_stage
