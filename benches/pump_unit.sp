Kavlin-Core pump_unit: cp_main with cp_amp on its dump node, and cp_aux, in held states
* Pump currents, up/down match, second pump, amplifier (design review, DR-8 budgets).
* One transient of held states, 40 ns each, figures from the means over the last 10 ns of each:
* it starts from 0 V with the supply ramp, so no DC operating point has to be found for the
* servo and amplifier loops. vctrl is an ideal source stepping 0.20, 0.35, 0.45, 0.50 V; at each
* level five states follow: up held, dn held, idle, up2 held, dn2 held. The whole staircase runs
* at codes 60, 160 and 255, then one last idle state at code 160 and 0.35 V gives the operating
* point for gm/I. cp_main's vctrl current is read by Vm, cp_aux's (on the same ideal vctrl) by
* Vma; cp_amp's offset is dump - vctrl. ib of each is an ideal 5 uA (the bias cell has its own
* bench).
*
* State k (0..59) = 20 x code index + 5 x vctrl index + state index, held from 20 ns + k x 40 ns.
*
* Figures (printed as "name = number"):
*   icp_ua          code 160, 0.35 V: mean of up and down current (uA)
*   match_max_pct   worst |Iup - Idn| / mean over 0.20 to 0.45 V and the three codes (%; row pump_match)
*   match_050_pct   the same at 0.50 V (%)
*   aux_ratio       cp_aux over cp_main at code 160, 0.35 V: the worse (farther from 1) of up and down
*   leak_na         cp_aux idle (up2 = dn2 = 0): worst |current| while cp_main is up, dn or idle, over
*                   all codes and vctrl levels (nA; row second_pump_leak)
*   amp_offset_mv   worst |dump - vctrl| with the pump idle, 0.20 to 0.50 V, all codes (mV)
*   amp_offset_pulse_mv   the same while up or dn is held and dump absorbs the whole Icp (mV)
*   dac_lin_pct     Icp/code at codes 60 and 255 against code 160, at 0.35 V, the worse (%)
*   match_est_pct   up/down match at 2.2 sigma from gm/I of cp_main's Pu and Nn, 10 mV sigma
*                   threshold offset per instance (specification, "Conditions"), 5 instances (%)
*   amp_offset_est_mv           cp_amp's offset at 2.2 sigma from gm/I, both pairs conducting (mid range, mV)
*   amp_offset_est_one_pair_mv  the same with one pair alone (the range ends, mV)
* The sign-off supplies models, temperature, parameters (vdd, cspread) and the cells; its
* header includes the design's wire-load file, which this bench does not use itself.

Vvdd vdd 0 pwl(0 0 10n {vdd})
Iib  vdd ibm 5u
Iib1 vdd iba 5u
* vctrl: 0 V during the supply ramp, then 0.20, 0.35, 0.45, 0.50 V for 200 ns each (five states),
* three times (codes 60, 160, 255), then 0.35 V for the last state
Vc vs 0 pwl(0 0 20n 0
+ 20.01n 0.20 220n 0.20 220.01n 0.35 420n 0.35 420.01n 0.45 620n 0.45 620.01n 0.50 820n 0.50
+ 820.01n 0.20 1020n 0.20 1020.01n 0.35 1220n 0.35 1220.01n 0.45 1420n 0.45 1420.01n 0.50 1620n 0.50
+ 1620.01n 0.20 1820n 0.20 1820.01n 0.35 2020n 0.35 2020.01n 0.45 2220n 0.45 2220.01n 0.50 2420n 0.50
+ 2420.01n 0.35)
Vm  vs vc  0          $ cp_main's current into vctrl (an up current reads negative)
Vma vs vca 0          $ cp_aux's current into vctrl, on the same ideal source
* trim code: 60 (0011 1100) from 20 ns, 160 (1010 0000) from 820 ns, 255 from 1620 ns, 160 from 2420 ns
Vt7 t7 0 pwl(0 0 820n 0 820.01n {vdd})
Vt6 t6 0 pwl(0 0 1620n 0 1620.01n {vdd} 2420n {vdd} 2420.01n 0)
Vt5 t5 0 pwl(0 0 20n 0 20.01n {vdd})
Vt4 t4 0 pwl(0 0 20n 0 20.01n {vdd} 820n {vdd} 820.01n 0 1620n 0 1620.01n {vdd} 2420n {vdd} 2420.01n 0)
Vt3 t3 0 pwl(0 0 20n 0 20.01n {vdd} 820n {vdd} 820.01n 0 1620n 0 1620.01n {vdd} 2420n {vdd} 2420.01n 0)
Vt2 t2 0 pwl(0 0 20n 0 20.01n {vdd} 820n {vdd} 820.01n 0 1620n 0 1620.01n {vdd} 2420n {vdd} 2420.01n 0)
Vt1 t1 0 pwl(0 0 1620n 0 1620.01n {vdd} 2420n {vdd} 2420.01n 0)
Vt0 t0 0 pwl(0 0 1620n 0 1620.01n {vdd} 2420n {vdd} 2420.01n 0)
* the held states, 40 ns each in a 200 ns round (up, dn, idle, up2, dn2), 12 rounds; 10 ps edges
Vup  up  0 pulse(0 {vdd} 20n 10p 10p 39.99n 200n 12)
Vupb upb 0 pulse({vdd} 0 20n 10p 10p 39.99n 200n 12)
Vdn  dn  0 pulse(0 {vdd} 60n 10p 10p 39.99n 200n 12)
Vdnb dnb 0 pulse({vdd} 0 60n 10p 10p 39.99n 200n 12)
Vup2 up2 0 pulse(0 {vdd} 140n 10p 10p 39.99n 200n 12)
Vdn2 dn2 0 pulse(0 {vdd} 180n 10p 10p 39.99n 200n 12)
* state clock: toggles at every 40 ns state boundary, on a dummy load, so that every boundary is a
* time-step breakpoint whether or not a source changes there (as in the bench's first, Python form,
* whose sources all had points there); without it the run stalls at ff at 540 ns (note "pump_unit
* as a deck: the ff time step")
Vclk clk 0 pulse(0 {vdd} 20n 10p 10p 39.99n 80n)
Rclk clk 0 1k

Xm up upb dn dnb t7 t6 t5 t4 t3 t2 t1 t0 ibm vc dump vbpc vbnc vdd 0 cp_main
Xa vc dump iba vdd 0 cp_amp
Xx up2 dn2 vbpc vbnc vca vdd 0 cp_aux
* wire loads, 0.15 fF a net (specification, "Conditions")
Cw_dump dump 0 {0.15f*cspread}
Cw_vbpc vbpc 0 {0.15f*cspread}
Cw_vbnc vbnc 0 {0.15f*cspread}

.options method=gear reltol=1e-4 abstol=1e-13

.control
* 0.05 ns steps at each change (the sources' breakpoints), 0.15 ns at most where the states are
* held and nothing switches
tran 0.05n 2460n 0 0.15n uic
* the run must reach its stop time (on ASAP7 an abort can end it early and still exit 0)
let tlast = time[length(time) - 1]
if tlast < 2459.9n
  echo "Error: pump_unit: the transient stopped at $&tlast s, before 2460 ns"
  quit 1
end

* means over the last 10 ns of states 0..59: cp_main's current (im), cp_aux's (ia), dump - vctrl
* (os); every measure gets a sentinel first, as a failed measure keeps its old value
let dvo = v(dump) - v(vc)
let im = vector(60)
let ia = vector(60)
let os = vector(60)
let nbad = 0
let k = 0
while k < 60
  let t1 = 20n + (k + 1) * 40n
  let t0 = t1 - 10n
  let mim = 1e30
  let mia = 1e30
  let mos = 1e30
  meas tran mim avg i(Vm) from=$&t0 to=$&t1 > /dev/null
  meas tran mia avg i(Vma) from=$&t0 to=$&t1 > /dev/null
  meas tran mos avg dvo from=$&t0 to=$&t1 > /dev/null
  if mim >= 1e29 | mia >= 1e29 | mos >= 1e29
    echo "Error: pump_unit: a measure of state $&k failed"
    let nbad = nbad + 1
  end
  let im[k] = mim
  let ia[k] = mia
  let os[k] = mos
  let k = k + 1
end
if nbad > 0
  quit 1
end

* match, leak and offsets over codes (ci) and vctrl levels (vi)
compose codes values 60 160 255
compose vcs values 0.20 0.35 0.45 0.50
let match_max = 0
let match_050 = 0
let leak = 0
let offs = 0
let offs_pulse = 0
let ci = 0
while ci < 3
  let vi = 0
  while vi < 4
    let k0 = 20 * ci + 5 * vi
    let iup = -im[k0]
    let idn = im[k0 + 1]
    let match = 200 * abs(iup - idn) / (iup + idn)
    if vi < 3
      if match > match_max
        let match_max = match
      end
    else
      if match > match_050
        let match_050 = match
      end
    end
    let si = 0
    while si < 3
      if abs(ia[k0 + si]) > leak
        let leak = abs(ia[k0 + si])
      end
      let si = si + 1
    end
    if abs(os[k0 + 2]) > offs
      let offs = abs(os[k0 + 2])
    end
    if abs(os[k0]) > offs_pulse
      let offs_pulse = abs(os[k0])
    end
    if abs(os[k0 + 1]) > offs_pulse
      let offs_pulse = abs(os[k0 + 1])
    end
    let c = codes[ci]
    let vlev = vcs[vi]
    let u_ua = iup * 1e6
    let d_ua = idn * 1e6
    let idle_na = im[k0 + 2] * 1e9
    let os_mv = os[k0 + 2] * 1e3
    echo "# code $&c vctrl $&vlev V: up $&u_ua uA, down $&d_ua uA, match $&match %, idle $&idle_na nA, dump-vctrl $&os_mv mV"
    let vi = vi + 1
  end
  let ci = ci + 1
end

* code 160 (index 1), 0.35 V (index 1): states 25 (up), 26 (dn), 28 (up2), 29 (dn2)
let icp = 0.5 * (-im[25] + im[26])
let r_up = ia[28] / im[25]
let r_dn = ia[29] / im[26]
echo "# cp_aux / cp_main at code 160, 0.35 V: up $&r_up, down $&r_dn"
let aux_ratio = r_dn
if abs(r_up - 1) > abs(r_dn - 1)
  let aux_ratio = r_up
end
* Icp per code at 0.35 V: code 60 (states 5, 6), 255 (states 45, 46) against 160
let i60 = 0.5 * (-im[5] + im[6]) / 60
let i255 = 0.5 * (-im[45] + im[46]) / 255
let i160 = icp / 160
let lin60 = abs(i60 / i160 - 1)
let lin255 = abs(i255 / i160 - 1)
let dac_lin = 100 * lin60
if lin255 > lin60
  let dac_lin = 100 * lin255
end

* gm/I at the end (code 160, 0.35 V, idle): cp_main's up source Pu and down sink Nn (instance 1
* of 5); cp_amp's NMOS pair Mn, PMOS pair Mp and their mirror loads Pl and Nl
let g_pu = abs(@n.xm.npu1[gm] / @n.xm.npu1[ids])
let g_nn = abs(@n.xm.nn1[gm] / @n.xm.nn1[ids])
let g_mn = abs(@n.xa.nmn1[gm] / @n.xa.nmn1[ids])
let g_mp = abs(@n.xa.nmp1[gm] / @n.xa.nmp1[ids])
let g_pl = abs(@n.xa.npl1[gm] / @n.xa.npl1[ids])
let g_nl = abs(@n.xa.nl1[gm] / @n.xa.nl1[ids])
echo "# gm/I (1/V): cp_main Pu $&g_pu, Nn $&g_nn; cp_amp Mn $&g_mn, Mp $&g_mp, Pl $&g_pl, Nl $&g_nl"
let gall = vector(6)
let gall[0] = g_pu
let gall[1] = g_nn
let gall[2] = g_mn
let gall[3] = g_mp
let gall[4] = g_pl
let gall[5] = g_nl
* a device read must give a finite gm/I (a gm/I of 1 to 60 1/V)
if vecmin(gall) < 1 | vecmax(gall) > 60
  echo "Error: pump_unit: a gm/I is out of 1 to 60 1/V"
  quit 1
end
* mismatch at 2.2 sigma: 10 mV sigma threshold offset per instance
* pump: Pu and Nn, five instances each: sigma(dI/I) = 10 mV x sqrt(2 (gPu^2 + gNn^2) / 5)
let sig_match = 0.01 * sqrt(2 * (g_pu * g_pu + g_nn * g_nn) / 5)
* amplifier: each pair with its mirror, one instance each: 10 mV x sqrt(2 + 2 (g_load / g_pair)^2)
let s_n = 0.01 * sqrt(2 + 2 * (g_pl / g_mn) * (g_pl / g_mn))
let s_p = 0.01 * sqrt(2 + 2 * (g_nl / g_mp) * (g_nl / g_mp))
let s_both = sqrt(s_n * s_n + s_p * s_p) / 2
let s_one = s_n
if s_p > s_n
  let s_one = s_p
end

let icp_ua = icp * 1e6
let leak_na = leak * 1e9
let amp_offset_mv = offs * 1e3
let amp_offset_pulse_mv = offs_pulse * 1e3
let match_est_pct = 2.2 * 100 * sig_match
let amp_offset_est_mv = 2.2 * 1e3 * s_both
let amp_offset_est_one_pair_mv = 2.2 * 1e3 * s_one
echo "icp_ua = $&icp_ua"
echo "match_max_pct = $&match_max"
echo "match_050_pct = $&match_050"
echo "aux_ratio = $&aux_ratio"
echo "leak_na = $&leak_na"
echo "amp_offset_mv = $&amp_offset_mv"
echo "amp_offset_pulse_mv = $&amp_offset_pulse_mv"
echo "dac_lin_pct = $&dac_lin"
echo "match_est_pct = $&match_est_pct"
echo "amp_offset_est_mv = $&amp_offset_est_mv"
echo "amp_offset_est_one_pair_mv = $&amp_offset_est_one_pair_mv"
* ngspice's own analysis time, "Total analysis time (seconds) = X": the CPU that .ci/cpu.py counts
rusage time
.endc

.end
