* red: range-extension detector (architecture section 5; design review DR-5).
*
* The detector and the red together count edges as one saturating state s = k + (UP - DN) in
* -2..+2; the pumps deliver Icp x s, so the average current is Icp x dphi / 2pi for |dphi| < 4pi.
* A reference edge goes either to the detector (refm) or to k, never to both, and never to
* neither; likewise a divided edge.  One decision flip-flop per clock domain chooses:
*   mr (on ref) = UP + kn and not kp and not DN : mask this reference edge, it moves k up
*                 (0 -> +1 when UP is still high; -1 -> 0 when DN is low: the hand-back)
*   md (on div) = DN + kp and not kn and not UP : mask this divided edge, it moves k down
*                 (0 -> -1 when DN is still high; +1 -> 0 when UP is low: the hand-back)
* Each cross-term is gated by the other flip-flop (design review, RV-10): at a hand-back from
* +1 the divided edge sets kn while kp is still set, until the two cancel through rk; without
* the /kp term the reference sampler would read "kn and not DN" in that moment and mask the next
* reference edge as a hand-back from -1 (a 2 pi slip).  k = -1 mirrors it with /kn in md.
* Masking at the entry to +1 too makes the entry exact: a reference edge that the sampler calls
* "UP still high" never reaches the detector, so an edge arriving while the detector's reset is
* still running can never be lost by both.  The mask and the k step come from the same node
* (mr or md), so they cannot disagree (no su/sd into the detector, DR-5).
* Matched paths: refm = NOR(not ref, mr), divm = NOR(not div, md); the inverter is slower than
* the flip-flop's clock-to-output, so mr and md are settled before the gated edge, and they
* hold for the whole cycle (TSPC output stage): no runt edge.
* k itself is a second small phase detector: kp, kn are D = 1 flip-flops clocked by the rising
* edges of mr and md, reset when both are set (a step of +1 and a step of -1 cancel) or when
* en = 0 or red_en = 0.  Each has a weak keeper, because k may hold for many microseconds.
* up2 = kp, dn2 = kn drive cp_aux.
* Samplers: UP and DN reach the flip-flops through one inverter each (ub, wb), and the detector's
* clock comes one inverter + NOR later than the sampler's, so the UP/DN pulse that this edge
* itself opens arrives well after the hold time: in lock the samplers read 0 and cp_aux idles.
* With red_en = 0, k = 0 and mr = UP, md = DN: the only edges masked are those that the detector
* ignores anyway (its flip-flop already set), so the detector behaves as a plain one.
* Device count: 4 + 2 x 15 + 2 x 6 + 2 x 10 + 8 = 74.
.subckt red ref div up dn en red_en refm divm up2 dn2 vdd vss
* --- sampler inputs (also the D-input delay)
Nip1 ub  up  vdd vdd pmos_rvt l=21n nfin=1  $ ub = not UP; minimum size, input load on the detector
Nin1 ub  up  vss vss nmos_rvt l=21n nfin=1  $
Nip2 wb  dn  vdd vdd pmos_rvt l=21n nfin=1  $ wb = not DN
Nin2 wb  dn  vss vss nmos_rvt l=21n nfin=1  $
* --- mr: TSPC flip-flop on ref, output mr = (UP + kn and not DN) sampled at the rising ref edge
Nap1 ar0 ub  vdd vdd pmos_rvt l=21n nfin=2  $ stage 1 pull-up: ub = 0 (UP high): a = 1
Nap2 ar1 knb vdd vdd pmos_rvt l=21n nfin=2  $ kn = 1 ...
Nap4 ar2 up2 ar1 vdd pmos_rvt l=21n nfin=2  $ ... and kp = 0 (RV-10; up2 = kp) ...
Nap3 ar0 dn  ar2 vdd pmos_rvt l=21n nfin=2  $ ... and DN = 0: a = 1
Nap0 ar  ref ar0 vdd pmos_rvt l=21n nfin=2  $ clocked pull-up next to a (no charge sharing into a while ref is high)
Nan1 ar  ub  an1 vss nmos_rvt l=21n nfin=1  $ pull-down: UP low and (kn low or DN high)
Nan2 an1 knb vss vss nmos_rvt l=21n nfin=1  $
Nan3 an1 dn  vss vss nmos_rvt l=21n nfin=1  $
Nan4 an1 up2 vss vss nmos_rvt l=21n nfin=1  $ (or kp high: RV-10)
Nbp1 br  ref vdd vdd pmos_rvt l=21n nfin=1  $ stage 2 precharge while ref low
Nbn1 br  ar  bn1 vss nmos_rvt l=21n nfin=2  $ stage 2 evaluate: br falls when a = 1
Nbn2 bn1 ref vss vss nmos_rvt l=21n nfin=2  $ clocked foot
Ncp1 mr  br  vdd vdd pmos_rvt l=21n nfin=2  $ stage 3: mr rises when br falls (drives the NOR and kp clock)
Ncn1 mr  ref cn1 vss nmos_rvt l=21n nfin=2  $ stage 3 clocked pull-down
Ncn2 cn1 br  vss vss nmos_rvt l=21n nfin=2  $
* --- md: the same on div, md = (DN + kp and not UP)
Ndp1 ad0 wb  vdd vdd pmos_rvt l=21n nfin=2  $ as Nap1
Ndp2 ad1 kpb vdd vdd pmos_rvt l=21n nfin=2  $ as Nap2
Ndp4 ad2 dn2 ad1 vdd pmos_rvt l=21n nfin=2  $ as Nap4: kn = 0 (dn2 = kn)
Ndp3 ad0 up  ad2 vdd pmos_rvt l=21n nfin=2  $ as Nap3
Ndp0 ad  div ad0 vdd pmos_rvt l=21n nfin=2  $ as Nap0
Ndn1 ad  wb  dn1 vss nmos_rvt l=21n nfin=1  $ as Nan1
Ndn2 dn1 kpb vss vss nmos_rvt l=21n nfin=1  $ as Nan2
Ndn3 dn1 up  vss vss nmos_rvt l=21n nfin=1  $ as Nan3
Ndn4 dn1 dn2 vss vss nmos_rvt l=21n nfin=1  $ as Nan4
Nep1 bd  div vdd vdd pmos_rvt l=21n nfin=1  $ as Nbp1
Nen1 bd  ad  en1 vss nmos_rvt l=21n nfin=2  $ as Nbn1
Nen2 en1 div vss vss nmos_rvt l=21n nfin=2  $ as Nbn2
Nfp1 md  bd  vdd vdd pmos_rvt l=21n nfin=2  $ as Ncp1
Nfn1 md  div fn1 vss nmos_rvt l=21n nfin=2  $ as Ncn1
Nfn2 fn1 bd  vss vss nmos_rvt l=21n nfin=2  $ as Ncn2
* --- matched gated paths to the detector
Ngp1 rdb ref vdd vdd pmos_rvt l=42n nfin=1  $ delay inverter: long and narrow, slower than ref -> mr
Ngn1 rdb ref vss vss nmos_rvt l=42n nfin=1  $
Ngp2 rq1 mr  vdd vdd pmos_rvt l=21n nfin=3  $ NOR: mr low lets the edge through (mr settled first)
Ngp3 refm rdb rq1 vdd pmos_rvt l=21n nfin=3 $ NOR: rdb falling makes the rising edge of refm
Ngn2 refm rdb vss vss nmos_rvt l=21n nfin=1 $
Ngn3 refm mr  vss vss nmos_rvt l=21n nfin=1 $ mr = 1 holds refm low (masked edge)
Nhp1 ddb div vdd vdd pmos_rvt l=42n nfin=1  $ as Ngp1
Nhn1 ddb div vss vss nmos_rvt l=42n nfin=1  $
Nhp2 dq1 md  vdd vdd pmos_rvt l=21n nfin=3  $ as Ngp2
Nhp3 divm ddb dq1 vdd pmos_rvt l=21n nfin=3 $ as Ngp3
Nhn2 divm ddb vss vss nmos_rvt l=21n nfin=1 $
Nhn3 divm md  vss vss nmos_rvt l=21n nfin=1 $
* --- kp: D = 1 flip-flop clocked by mr (k steps up), reset by rk
Nkp1 kx1 rk  vdd vdd pmos_rvt l=21n nfin=1  $ reset blocks the arming pull-up
Nkp2 kx  mr  kx1 vdd pmos_rvt l=21n nfin=1  $ arms kx while mr is low
Nkn1 kx  rk  vss vss nmos_rvt l=21n nfin=2  $ reset discharges kx
Nkp3 kpb kx  vdd vdd pmos_rvt l=21n nfin=2  $ reset lifts kpb
Nkn2 kpb kx  ky1 vss nmos_rvt l=21n nfin=2  $ rising mr with kx armed sets kp
Nkn3 ky1 mr  vss vss nmos_rvt l=21n nfin=2  $ clocked foot
Nkp4 up2 kpb vdd vdd pmos_rvt l=21n nfin=2  $ output inverter: up2 = kp, drives cp_aux
Nkn4 up2 kpb vss vss nmos_rvt l=21n nfin=1  $
Nkp5 kpb up2 vdd vdd pmos_rvt l=42n nfin=1  $ weak keeper: holds kpb high while k <> +1
Nkn5 kpb up2 vss vss nmos_rvt l=42n nfin=1  $ weak keeper: holds kpb low while k = +1
* --- kn: the same, clocked by md
Nlp1 lx1 rk  vdd vdd pmos_rvt l=21n nfin=1  $ as Nkp1
Nlp2 lx  md  lx1 vdd pmos_rvt l=21n nfin=1  $ as Nkp2
Nln1 lx  rk  vss vss nmos_rvt l=21n nfin=2  $ as Nkn1
Nlp3 knb lx  vdd vdd pmos_rvt l=21n nfin=2  $ as Nkp3
Nln2 knb lx  ly1 vss nmos_rvt l=21n nfin=2  $ as Nkn2
Nln3 ly1 md  vss vss nmos_rvt l=21n nfin=2  $ as Nkn3
Nlp4 dn2 knb vdd vdd pmos_rvt l=21n nfin=2  $ dn2 = kn
Nln4 dn2 knb vss vss nmos_rvt l=21n nfin=1  $
Nlp5 knb dn2 vdd vdd pmos_rvt l=42n nfin=1  $ keeper
Nln5 knb dn2 vss vss nmos_rvt l=42n nfin=1  $ keeper
* --- k reset: rk = not((kpb + knb) and en and red_en)
Nmp1 mq1 kpb vdd vdd pmos_rvt l=21n nfin=2  $ kp and kn both set: reset (steps +1 and -1 cancel)
Nmp2 rk  knb mq1 vdd pmos_rvt l=21n nfin=2  $
Nmp3 rk  en  vdd vdd pmos_rvt l=21n nfin=1  $ en = 0: k = 0
Nmp4 rk  red_en vdd vdd pmos_rvt l=21n nfin=1 $ red_en = 0: k = 0
Nmn1 rk  kpb mn1 vss nmos_rvt l=21n nfin=1  $
Nmn2 rk  knb mn1 vss nmos_rvt l=21n nfin=1  $
Nmn3 mn1 en  mn2 vss nmos_rvt l=21n nfin=1  $
Nmn4 mn2 red_en vss vss nmos_rvt l=21n nfin=1 $
* --- wire load on every local net
Cw_ub  ub  vss {0.15f*cspread}
Cw_wb  wb  vss {0.15f*cspread}
Cw_ar0 ar0 vss {0.15f*cspread}
Cw_ar  ar  vss {0.15f*cspread}
Cw_ar1 ar1 vss {0.15f*cspread}
Cw_ar2 ar2 vss {0.15f*cspread}
Cw_an1 an1 vss {0.15f*cspread}
Cw_br  br  vss {0.15f*cspread}
Cw_bn1 bn1 vss {0.15f*cspread}
Cw_mr  mr  vss {0.15f*cspread}
Cw_cn1 cn1 vss {0.15f*cspread}
Cw_ad0 ad0 vss {0.15f*cspread}
Cw_ad  ad  vss {0.15f*cspread}
Cw_ad1 ad1 vss {0.15f*cspread}
Cw_ad2 ad2 vss {0.15f*cspread}
Cw_dn1 dn1 vss {0.15f*cspread}
Cw_bd  bd  vss {0.15f*cspread}
Cw_en1 en1 vss {0.15f*cspread}
Cw_md  md  vss {0.15f*cspread}
Cw_fn1 fn1 vss {0.15f*cspread}
Cw_rdb rdb vss {0.15f*cspread}
Cw_rq1 rq1 vss {0.15f*cspread}
Cw_ddb ddb vss {0.15f*cspread}
Cw_dq1 dq1 vss {0.15f*cspread}
Cw_kx1 kx1 vss {0.15f*cspread}
Cw_kx  kx  vss {0.15f*cspread}
Cw_kpb kpb vss {0.15f*cspread}
Cw_ky1 ky1 vss {0.15f*cspread}
Cw_lx1 lx1 vss {0.15f*cspread}
Cw_lx  lx  vss {0.15f*cspread}
Cw_knb knb vss {0.15f*cspread}
Cw_ly1 ly1 vss {0.15f*cspread}
Cw_mq1 mq1 vss {0.15f*cspread}
Cw_rk  rk  vss {0.15f*cspread}
Cw_mn1 mn1 vss {0.15f*cspread}
Cw_mn2 mn2 vss {0.15f*cspread}
.ends red
