* preset: buffered tap of a 16-tap ladder on vctrl, with the trim step (architecture sections 2, 4;
* design review DR-1, DR-6, DR-7).
*
* Ladder: a string from vdd to vss, Rtot = 160 kOhm (4.4 uA, 3 uW): Rb = 0.28 Rtot at the bottom,
*   16 segments of 0.0275 Rtot, Rt = 0.28 Rtot at the top.  Tap i (bottom of segment i) is
*   0.28 + 0.0275 i of vdd, i = 0..15.
* Mux: binary tree of lvt NMOS pass devices (16 + 8 + 4 + 2 = 30), pre_sel0 at the taps; lvt: on at
*   0.2 V of gate drive (tap 15 at ss is 0.46 V) and its off leak (gate 0, source >= 0.18 V) is pA.
* Buffer: cp_amp's topology with its own devices: complementary input (NMOS and PMOS pairs into the
*   shared node g), PMOS common-source output Po against the sink No (300 uA each at rest, so the
*   output conductance, 3 mS, keeps vctrl within 1 mV while the filter's C1 charges through R;
*   0.2 mW, only while pre_en = 1).
*   Feedback is sensed at vctrl, after the output series devices.
* Enable: pre_en = 0 grounds the bias diode (all mirrors off), pulls Po's gate to vdd, opens the
*   series devices Pse / Nse (sram flavour), and clamps ob to vss and on to vdd (Ncb, Pcn), so each
*   series device sees vctrl at its source and a gate 0.2 to 0.5 V beyond off: its sub-threshold
*   leak at 125 C (10 nA with ob held near vdd by the off Po) falls well below what stays (RV-13).
*   What stayed was gate current of the switched capacitor's gate A, on half the time (note on the
*   disabled leak); with its clock gated off while disabled (RV-19) the preset bench reads 0.6 to
*   0.8 nA (note on the quiet disabled preset).
* Trim step: pre_step = 1 turns on a copy of ib/4 at fb, so vctrl = tap + (ib/4) (Rsc + Rstep):
*   Rsc = Tref / Cs, Cs switched at fref from ref (transmission gates A on ref, B on not ref,
*   both clocks gated by pre_en: disabled, both gates stay open and nothing switches; design
*   review RV-19);
*   Rsc = 4 ns / 0.521 pF = 7.68 kOhm, Rstep = 56.3 kOhm: Rsc / (Rsc + Rstep) = 0.120 at tt,
*   step = 1.25 uA x 64.0 kOhm = 80 mV at tt.  (A quarter of ib keeps Cs small enough for its
*   switches to settle it in half a reference period; the step stays proportional to ib.)  Cm (0.25 pF) holds the switched node m; it is small so m
*   follows vctrl within a cycle and the step network adds no slow pole to the buffer's loop; Cff
*   carries the feedback above 5.6 MHz.  m's ripple shortens the effective Rsc by a share that
*   scales with Cs/Cm, a ratio of two capacitors of one kind, so the step keeps its T/C law.
* Device count: mux 30 + select inverters 8 + buffer 15 + enable 8 + step 2 + switched capacitor 4 + its gated clocks 12 = 79.
.subckt preset vctrl pre_en pre_sel3 pre_sel2 pre_sel1 pre_sel0 pre_step ref ib vdd vss
* --- ladder
Rlb  vss t0  {44.8k*rspread}                    $ 0.28 Rtot: tap 0 at 0.28 vdd
Rl0   t0 t1 {4.4k*rspread}               $ segment 0: 0.0275 Rtot
Rl1   t1 t2 {4.4k*rspread}               $ segment 1: 0.0275 Rtot
Rl2   t2 t3 {4.4k*rspread}               $ segment 2: 0.0275 Rtot
Rl3   t3 t4 {4.4k*rspread}               $ segment 3: 0.0275 Rtot
Rl4   t4 t5 {4.4k*rspread}               $ segment 4: 0.0275 Rtot
Rl5   t5 t6 {4.4k*rspread}               $ segment 5: 0.0275 Rtot
Rl6   t6 t7 {4.4k*rspread}               $ segment 6: 0.0275 Rtot
Rl7   t7 t8 {4.4k*rspread}               $ segment 7: 0.0275 Rtot
Rl8   t8 t9 {4.4k*rspread}               $ segment 8: 0.0275 Rtot
Rl9   t9 t10 {4.4k*rspread}              $ segment 9: 0.0275 Rtot
Rl10  t10 t11 {4.4k*rspread}             $ segment 10: 0.0275 Rtot
Rl11  t11 t12 {4.4k*rspread}             $ segment 11: 0.0275 Rtot
Rl12  t12 t13 {4.4k*rspread}             $ segment 12: 0.0275 Rtot
Rl13  t13 t14 {4.4k*rspread}             $ segment 13: 0.0275 Rtot
Rl14  t14 t15 {4.4k*rspread}             $ segment 14: 0.0275 Rtot
Rl15  t15 t16 {4.4k*rspread}             $ segment 15: 0.0275 Rtot
Rlt  t16 vdd {44.8k*rspread}                   $ 0.28 Rtot: 0.72 vdd at its foot
* --- select complements
NPi0  s0b pre_sel0 vdd vdd pmos_rvt l=21n nfin=1   $ inverter for pre_sel0
NNi0  s0b pre_sel0 vss vss nmos_rvt l=21n nfin=1   $ inverter for pre_sel0
NPi1  s1b pre_sel1 vdd vdd pmos_rvt l=21n nfin=1   $ inverter for pre_sel1
NNi1  s1b pre_sel1 vss vss nmos_rvt l=21n nfin=1   $ inverter for pre_sel1
NPi2  s2b pre_sel2 vdd vdd pmos_rvt l=21n nfin=1   $ inverter for pre_sel2
NNi2  s2b pre_sel2 vss vss nmos_rvt l=21n nfin=1   $ inverter for pre_sel2
NPi3  s3b pre_sel3 vdd vdd pmos_rvt l=21n nfin=1   $ inverter for pre_sel3
NNi3  s3b pre_sel3 vss vss nmos_rvt l=21n nfin=1   $ inverter for pre_sel3
* --- mux tree: level k picks with pre_sel<k> (odd input on pre_sel = 1)
NMx0_0  m0_0 s0b t0 vss nmos_lvt l=21n nfin=1   $ level 0: t0 when pre_sel0 = 0
NMx0_1  m0_0 pre_sel0 t1 vss nmos_lvt l=21n nfin=1   $ level 0: t1 when pre_sel0 = 1
NMx0_2  m0_1 s0b t2 vss nmos_lvt l=21n nfin=1   $ level 0: t2 when pre_sel0 = 0
NMx0_3  m0_1 pre_sel0 t3 vss nmos_lvt l=21n nfin=1   $ level 0: t3 when pre_sel0 = 1
NMx0_4  m0_2 s0b t4 vss nmos_lvt l=21n nfin=1   $ level 0: t4 when pre_sel0 = 0
NMx0_5  m0_2 pre_sel0 t5 vss nmos_lvt l=21n nfin=1   $ level 0: t5 when pre_sel0 = 1
NMx0_6  m0_3 s0b t6 vss nmos_lvt l=21n nfin=1   $ level 0: t6 when pre_sel0 = 0
NMx0_7  m0_3 pre_sel0 t7 vss nmos_lvt l=21n nfin=1   $ level 0: t7 when pre_sel0 = 1
NMx0_8  m0_4 s0b t8 vss nmos_lvt l=21n nfin=1   $ level 0: t8 when pre_sel0 = 0
NMx0_9  m0_4 pre_sel0 t9 vss nmos_lvt l=21n nfin=1   $ level 0: t9 when pre_sel0 = 1
NMx0_10 m0_5 s0b t10 vss nmos_lvt l=21n nfin=1   $ level 0: t10 when pre_sel0 = 0
NMx0_11 m0_5 pre_sel0 t11 vss nmos_lvt l=21n nfin=1   $ level 0: t11 when pre_sel0 = 1
NMx0_12 m0_6 s0b t12 vss nmos_lvt l=21n nfin=1   $ level 0: t12 when pre_sel0 = 0
NMx0_13 m0_6 pre_sel0 t13 vss nmos_lvt l=21n nfin=1   $ level 0: t13 when pre_sel0 = 1
NMx0_14 m0_7 s0b t14 vss nmos_lvt l=21n nfin=1   $ level 0: t14 when pre_sel0 = 0
NMx0_15 m0_7 pre_sel0 t15 vss nmos_lvt l=21n nfin=1   $ level 0: t15 when pre_sel0 = 1
NMx1_0  m1_0 s1b m0_0 vss nmos_lvt l=21n nfin=1   $ level 1: m0_0 when pre_sel1 = 0
NMx1_1  m1_0 pre_sel1 m0_1 vss nmos_lvt l=21n nfin=1   $ level 1: m0_1 when pre_sel1 = 1
NMx1_2  m1_1 s1b m0_2 vss nmos_lvt l=21n nfin=1   $ level 1: m0_2 when pre_sel1 = 0
NMx1_3  m1_1 pre_sel1 m0_3 vss nmos_lvt l=21n nfin=1   $ level 1: m0_3 when pre_sel1 = 1
NMx1_4  m1_2 s1b m0_4 vss nmos_lvt l=21n nfin=1   $ level 1: m0_4 when pre_sel1 = 0
NMx1_5  m1_2 pre_sel1 m0_5 vss nmos_lvt l=21n nfin=1   $ level 1: m0_5 when pre_sel1 = 1
NMx1_6  m1_3 s1b m0_6 vss nmos_lvt l=21n nfin=1   $ level 1: m0_6 when pre_sel1 = 0
NMx1_7  m1_3 pre_sel1 m0_7 vss nmos_lvt l=21n nfin=1   $ level 1: m0_7 when pre_sel1 = 1
NMx2_0  m2_0 s2b m1_0 vss nmos_lvt l=21n nfin=1   $ level 2: m1_0 when pre_sel2 = 0
NMx2_1  m2_0 pre_sel2 m1_1 vss nmos_lvt l=21n nfin=1   $ level 2: m1_1 when pre_sel2 = 1
NMx2_2  m2_1 s2b m1_2 vss nmos_lvt l=21n nfin=1   $ level 2: m1_2 when pre_sel2 = 0
NMx2_3  m2_1 pre_sel2 m1_3 vss nmos_lvt l=21n nfin=1   $ level 2: m1_3 when pre_sel2 = 1
NMx3_0  tap s3b m2_0 vss nmos_lvt l=21n nfin=1   $ level 3: m2_0 when pre_sel3 = 0
NMx3_1  tap pre_sel3 m2_1 vss nmos_lvt l=21n nfin=1   $ level 3: m2_1 when pre_sel3 = 1
* --- buffer (same topology as cp_amp): inp = tap, feedback = fb
NNib  ib  ib  vss vss nmos_rvt l=42n nfin=4     $ 5 uA bias diode
NNtn  tn  ib  vss vss nmos_rvt l=42n nfin=4     $ NMOS-pair tail 5 uA
NMn1  a1  fb  tn  vss nmos_slvt l=21n nfin=2    $ NMOS pair, feedback input (slvt: conducts down to 0.19 V)
NMn2  g   tap tn  vss nmos_slvt l=21n nfin=2    $ NMOS pair, signal input (g falls as the tap rises)
NPl1  a1  a1  vdd vdd pmos_rvt l=42n nfin=2     $ PMOS mirror diode
NPl2  g   a1  vdd vdd pmos_rvt l=42n nfin=2     $ PMOS mirror output into g
NNbp  bp  ib  vss vss nmos_rvt l=42n nfin=4     $ 5 uA into the PMOS bias diode
NPbp  bp  bp  vdd vdd pmos_rvt l=42n nfin=4     $ PMOS bias diode
NPtp  tp  bp  vdd vdd pmos_rvt l=42n nfin=4     $ PMOS-pair tail 5 uA
NMp1  b1  fb  tp  vdd pmos_slvt l=21n nfin=2    $ PMOS pair, feedback input (slvt: conducts up to 0.55 V at 0.665 V)
NMp2  g   tap tp  vdd pmos_slvt l=21n nfin=2    $ PMOS pair, signal input
NNl1  b1  b1  vss vss nmos_rvt l=42n nfin=2     $ NMOS mirror diode
NNl2  g   b1  vss vss nmos_rvt l=42n nfin=2     $ NMOS mirror output into g
NPo   ob  g   vdd vdd pmos_rvt l=42n nfin=360   $ output common source: 300 uA at 0.83 uA a fin, so it stays saturated at the top tap at ss with 1.47 x the current (DR-1's R skew)
NNo   on  ib  vss vss nmos_rvt l=42n nfin=240   $ output sink 300 uA (60x Nib)
Rz    g   gz  {1k*rspread}                      $ Miller zero nulling
Cc    gz  ob  {0.4p*cspread}                    $ Miller compensation: about 50 MHz unity gain (output pole 150 MHz)
* --- enable
NPei  enb pre_en vdd vdd pmos_rvt l=21n nfin=1  $ inverter for pre_en
NNei  enb pre_en vss vss nmos_rvt l=21n nfin=1  $ inverter for pre_en
NNeb  ib  enb vss vss nmos_rvt l=21n nfin=2     $ pre_en = 0: bias diode to vss, every mirror off
NPeg  g   pre_en vdd vdd pmos_rvt l=21n nfin=2  $ pre_en = 0: Po's gate to vdd
NPse  vctrl enb ob vdd pmos_sram l=21n nfin=96  $ series device, up side: sram (high Vt) for the off leak; 96 fins: its drop at 1.47 x 300 uA (DR-1's R skew at ss) left the top tap 35 to 38 mV lower with 48
NNse  vctrl pre_en on vss nmos_sram l=21n nfin=48 $ series device, down side: sram (high Vt) for the off leak
NNcb  ob  enb vss vss nmos_rvt l=21n nfin=2     $ pre_en = 0: ob to vss, so vctrl is Pse's source and its gate (vdd) is 0.2 to 0.5 V beyond off
NPcn  on  pre_en vdd vdd pmos_rvt l=21n nfin=2  $ pre_en = 0: on to vdd, so vctrl is Nse's source and its gate (vss) is 0.2 to 0.5 V beyond off
* --- trim step
NNst  sk  ib  vss vss nmos_rvt l=42n nfin=1     $ ib/4 = 1.25 uA copy of ib (1 fin against Nib's 4)
NNsw  fb  pre_step sk vss nmos_rvt l=21n nfin=1 $ pre_step = 1: the copy pulls ib/4 through Rsc + Rstep
Rstep m   fb  {56.32k*rspread}                  $ resistive part of the step: 0.88 of it at tt
Cff   vctrl fb {0.5p*cspread}                   $ feedback above 5.6 MHz around the step network (Rstep Cff = 28 ns: the step settles in 30 cycles)
Cm    m   vss {0.25p*cspread}                   $ holds m between transfers; small, so m follows vctrl within a cycle (no slow pole in the feedback)
Cs    c   vss {0.5208p*cspread}                 $ switched capacitor: Rsc = Tref / Cs = 7.68 kOhm at tt
* clocks of the two gates, ref gated by pre_en (design review RV-19): disabled, both gates stay
* open and the reference reaches no node of the step network, so the disabled preset moves no
* charge onto vctrl at the reference's edges; gates of 1 fin (the kit's smallest): a clock only has to settle within half a reference period
NPga1 ap  ref    vdd vdd pmos_rvt l=21n nfin=1  $ NAND(ref, pre_en) = A's PMOS gate: low only while ref = 1 and enabled
NPga2 ap  pre_en vdd vdd pmos_rvt l=21n nfin=1  $ NAND pull-up, pre_en input
NNga1 ap  ref    ga  vss nmos_rvt l=21n nfin=1  $ NAND pull-down, ref input (at the output; with pre_en's device there instead, the preset bench's settling deck stopped with "Timestep too small" at every corner)
NNga2 ga  pre_en vss vss nmos_rvt l=21n nfin=1  $ NAND pull-down, pre_en input (at vss)
NPgi  an  ap vdd vdd pmos_rvt l=21n nfin=1      $ inverter: A's NMOS gate, high only while ref = 1 and enabled
NNgi  an  ap vss vss nmos_rvt l=21n nfin=1      $ inverter: A's NMOS gate
NPgb1 gb  enb    vdd vdd pmos_rvt l=21n nfin=1  $ NOR(ref, not pre_en) pull-up, enable input (at vdd)
NPgb2 bn  ref    gb  vdd pmos_rvt l=21n nfin=1  $ NOR pull-up, ref input (at the output): bn = B's NMOS gate, high only while ref = 0 and enabled
NNgb1 bn  ref    vss vss nmos_rvt l=21n nfin=1  $ NOR pull-down, ref input
NNgb2 bn  enb    vss vss nmos_rvt l=21n nfin=1  $ NOR pull-down, enable input
NPgj  bp2 bn vdd vdd pmos_rvt l=21n nfin=1      $ inverter: B's PMOS gate, low only while ref = 0 and enabled
NNgj  bp2 bn vss vss nmos_rvt l=21n nfin=1      $ inverter: B's PMOS gate
NNsa  vctrl an  c  vss nmos_slvt l=21n nfin=16  $ transmission gate A (ref = 1): c to vctrl; 16 fins: Ron C = 0.25 ns, settled in a half period
NPsa  vctrl ap  c  vdd pmos_slvt l=21n nfin=16  $ transmission gate A
NNsb  m   bn  c  vss nmos_slvt l=21n nfin=16    $ transmission gate B (ref = 0): c to m
NPsb  m   bp2 c  vdd pmos_slvt l=21n nfin=16    $ transmission gate B
* --- wire load on every local net
Cw_t0 t0 vss {0.15f*cspread}
Cw_t1 t1 vss {0.15f*cspread}
Cw_t2 t2 vss {0.15f*cspread}
Cw_t3 t3 vss {0.15f*cspread}
Cw_t4 t4 vss {0.15f*cspread}
Cw_t5 t5 vss {0.15f*cspread}
Cw_t6 t6 vss {0.15f*cspread}
Cw_t7 t7 vss {0.15f*cspread}
Cw_t8 t8 vss {0.15f*cspread}
Cw_t9 t9 vss {0.15f*cspread}
Cw_t10 t10 vss {0.15f*cspread}
Cw_t11 t11 vss {0.15f*cspread}
Cw_t12 t12 vss {0.15f*cspread}
Cw_t13 t13 vss {0.15f*cspread}
Cw_t14 t14 vss {0.15f*cspread}
Cw_t15 t15 vss {0.15f*cspread}
Cw_t16 t16 vss {0.15f*cspread}
Cw_s0b s0b vss {0.15f*cspread}
Cw_s1b s1b vss {0.15f*cspread}
Cw_s2b s2b vss {0.15f*cspread}
Cw_s3b s3b vss {0.15f*cspread}
Cw_m0_0 m0_0 vss {0.15f*cspread}
Cw_m0_1 m0_1 vss {0.15f*cspread}
Cw_m0_2 m0_2 vss {0.15f*cspread}
Cw_m0_3 m0_3 vss {0.15f*cspread}
Cw_m0_4 m0_4 vss {0.15f*cspread}
Cw_m0_5 m0_5 vss {0.15f*cspread}
Cw_m0_6 m0_6 vss {0.15f*cspread}
Cw_m0_7 m0_7 vss {0.15f*cspread}
Cw_m1_0 m1_0 vss {0.15f*cspread}
Cw_m1_1 m1_1 vss {0.15f*cspread}
Cw_m1_2 m1_2 vss {0.15f*cspread}
Cw_m1_3 m1_3 vss {0.15f*cspread}
Cw_m2_0 m2_0 vss {0.15f*cspread}
Cw_m2_1 m2_1 vss {0.15f*cspread}
Cw_tap tap vss {0.15f*cspread}
Cw_tn tn vss {0.15f*cspread}
Cw_a1 a1 vss {0.15f*cspread}
Cw_g g vss {0.15f*cspread}
Cw_bp bp vss {0.15f*cspread}
Cw_tp tp vss {0.15f*cspread}
Cw_b1 b1 vss {0.15f*cspread}
Cw_ob ob vss {0.15f*cspread}
Cw_on on vss {0.15f*cspread}
Cw_gz gz vss {0.15f*cspread}
Cw_enb enb vss {0.15f*cspread}
Cw_sk sk vss {0.15f*cspread}
Cw_fb fb vss {0.15f*cspread}
Cw_m m vss {0.15f*cspread}
Cw_c c vss {0.15f*cspread}
Cw_ap ap vss {0.15f*cspread}
Cw_ga ga vss {0.15f*cspread}
Cw_an an vss {0.15f*cspread}
Cw_gb gb vss {0.15f*cspread}
Cw_bn bn vss {0.15f*cspread}
Cw_bp2 bp2 vss {0.15f*cspread}
.ends preset
