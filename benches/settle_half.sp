settle_half: first pair at half rate (5 MS/s), residues against their settled values
* One of the two decks of the settle bench (benches/settle_run.py runs this one and
* benches/settle_full.sp side by side, each with the kit's header and the cells' netlist put in
* after this title line). Review items R9 and R14.
* At half rate the pair runs as a cyclic converter on OTA_o (OTA_e off, br closed): amp1 gives
* stage 1's residue, phase 3 (amp2 on OTA_o again) the pair output.
* Stimulus (R9): each conversion samples a new differential input through 1 kOhm a side from the
* bench, CM 0.6 V. The input holds its first value through the warm-up (w = 8 conversions from
* power-on), then six conversions count:
*   k = 0 +0.32 V (full scale), 1 -0.32 V, 2 +0.180 V (D1 = +1, residue +0.04 V), 3 +0.220 V
*   (+0.12 V), 4 -0.180 V (D1 = -1, -0.04 V), 5 -0.220 V (-0.12 V).
* The residues sit 40 mV either side of stage 2's thresholds (+-VR/4 = +-80 mV), so amp2 starts on
* either side of a decision edge and both runs take the same decisions
* (docs/failures/settle_edge_inputs.md).
* Two runs of the same circuit from power-on (every node at 0 V, supplies up; uic: the operating
* point of the switched pair does not converge). Both take the warm-up at the real tick (12.5 ns),
* so they enter the counted conversions in the same state (R14); from there on, at tsw, the phase
* lines follow a second phase source whose tick is s times longer: s = 1 in the real-time run,
* s = 8 in the settled one. tsw is a whole number of the slow source's periods (w a multiple of
* s), so both sources are at tick 0 of a conversion there and the lines do not step. Stretch 8,
* not 4 as at full rate: at slow_cold the pair output's CM is still settling 150 ns into phase 3
* and drags the differential output by 0.11 mV (stretch 4 against 10 and 20); stretch 10 and 20
* agree within 0.007 mV there, and 4 and 20 within 0.021 mV at tt
* (docs/failures/settle_states.md).
* Figure (printed by benches/settle_run.py): err_half_mv, the stage-1 residue (OTA_o output,
* differential) when the even caps' top plates open (end of amp1) and the pair output when the
* next pair's top plates open (end of phase 3): the worst absolute difference, in mV, between the
* two runs. The output CM of each reading is printed for both runs; cm_diff_mv is their worst
* difference (with the full-rate deck's).
* Printed per conversion, not as figures: OTA_o's output (differential) at the start of amp1 and
* of phase 3 and 1 ns into phase 3 (R18).
* If any reading fails (a run that stops short, a measure out of its interval), the deck prints
* no figure and says how many readings failed.
* One integration setting for both runs: gear, reltol 1e-3, trtol 1 (the one simulator aid, R16:
* docs/failures/vrefp_timestep.md), sources ramped over 200 ns, largest step 2 ns.
* The phases come from pulse sources (benches/phases.inc) through the pair's own drivers; the pair
* is loaded by the next pair's sampling network (benches/nextload.inc).
.include benches/phases.inc
.include benches/nextload.inc
.include ip/stage_pair.sp
* tk the real tick, w warm-up conversions, s the stretch of the counted conversions' ticks
.param tk=12.5n w=8 s=1
.param tsw={16*w*tk} tks={s*tk}
* inputs of the six conversions that count, differential (table above)
.param f0=0.32 f1=-0.32 f2=0.180 f3=0.220 f4=-0.180 f5=-0.220
* trtol 1 (ngspice's default is 7): the one simulator aid (R16). PSP through OSDI has no voltage
* limiting, and a large step through a StrongARM's regeneration threw the first Newton iterate
* volts off; docs/failures/vrefp_timestep.md gives the runs with trtol 7, 1 and 0.1
.option method=gear reltol=1e-3 trtol=1 ramptime=200n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp vrp 0 0.76
rrp vrp vrefp 10
vrn vrn 0 0.44
rrn vrn vrefn 10
vcm0 vcm0 0 0.6
rcm vcm0 vcm 10
xref vrefp vrefn vcm t0 t1 t2 t3 t4 0 refnet

* OTA_e's bias off at half rate
vpd pd 0 0
xb vdda 0 pd ib1 ib2 ib3 ib4 ib5 ib6 bias_gen
* counted conversion k samples f_k; the input steps at its tick 0
vinp ip 0 pwl(0 {0.6+f0/2} {tsw+16*tks} {0.6+f0/2} {tsw+16*tks+0.1n} {0.6+f1/2}
+ {tsw+32*tks} {0.6+f1/2} {tsw+32*tks+0.1n} {0.6+f2/2} {tsw+48*tks} {0.6+f2/2}
+ {tsw+48*tks+0.1n} {0.6+f3/2} {tsw+64*tks} {0.6+f3/2} {tsw+64*tks+0.1n} {0.6+f4/2}
+ {tsw+80*tks} {0.6+f4/2} {tsw+80*tks+0.1n} {0.6+f5/2})
vinn in 0 pwl(0 {0.6-f0/2} {tsw+16*tks} {0.6-f0/2} {tsw+16*tks+0.1n} {0.6-f1/2}
+ {tsw+32*tks} {0.6-f1/2} {tsw+32*tks+0.1n} {0.6-f2/2} {tsw+48*tks} {0.6-f2/2}
+ {tsw+48*tks+0.1n} {0.6-f3/2} {tsw+64*tks} {0.6-f3/2} {tsw+64*tks+0.1n} {0.6-f4/2}
+ {tsw+80*tks} {0.6-f4/2} {tsw+80*tks+0.1n} {0.6-f5/2})
rip ip inp 1k
rin in inn 1k

* phase lines: the real-tick source (r_) up to tsw, the s-times-slower one (g_) from tsw on
xphr r_s_o r_sa_o r_a_o r_rst_o r_cm_o r_st_o r_s_e r_sa_e r_a_e r_af_e r_rst_e r_cm_e r_rf_e
+ r_st_e r_x_o r_x_e r_f_e r_br r_pdb r_ns r_nsa phases_half tk={tk}
xphg g_s_o g_sa_o g_a_o g_rst_o g_cm_o g_st_o g_s_e g_sa_e g_a_e g_af_e g_rst_e g_cm_e g_rf_e
+ g_st_e g_x_o g_x_e g_f_e g_br g_pdb g_ns g_nsa phases_half tk={tks}
bs_o s_o 0 v = time < {tsw} ? v(r_s_o) : v(g_s_o)
bsa_o sa_o 0 v = time < {tsw} ? v(r_sa_o) : v(g_sa_o)
ba_o a_o 0 v = time < {tsw} ? v(r_a_o) : v(g_a_o)
brst_o rst_o 0 v = time < {tsw} ? v(r_rst_o) : v(g_rst_o)
bcm_o cm_o 0 v = time < {tsw} ? v(r_cm_o) : v(g_cm_o)
bst_o st_o 0 v = time < {tsw} ? v(r_st_o) : v(g_st_o)
bs_e s_e 0 v = time < {tsw} ? v(r_s_e) : v(g_s_e)
bsa_e sa_e 0 v = time < {tsw} ? v(r_sa_e) : v(g_sa_e)
ba_e a_e 0 v = time < {tsw} ? v(r_a_e) : v(g_a_e)
baf_e af_e 0 v = time < {tsw} ? v(r_af_e) : v(g_af_e)
brst_e rst_e 0 v = time < {tsw} ? v(r_rst_e) : v(g_rst_e)
bcm_e cm_e 0 v = time < {tsw} ? v(r_cm_e) : v(g_cm_e)
brf_e rf_e 0 v = time < {tsw} ? v(r_rf_e) : v(g_rf_e)
bst_e st_e 0 v = time < {tsw} ? v(r_st_e) : v(g_st_e)
bx_o x_o 0 v = time < {tsw} ? v(r_x_o) : v(g_x_o)
bx_e x_e 0 v = time < {tsw} ? v(r_x_e) : v(g_x_e)
bf_e f_e 0 v = time < {tsw} ? v(r_f_e) : v(g_f_e)
bbr br 0 v = time < {tsw} ? v(r_br) : v(g_br)
bpdb pdb 0 v = time < {tsw} ? v(r_pdb) : v(g_pdb)
bns ns 0 v = time < {tsw} ? v(r_ns) : v(g_ns)
bnsa nsa 0 v = time < {tsw} ? v(r_nsa) : v(g_nsa)

xdp pdb lpdb lpdbb vddd 0 drv n=2
xp inp inn outp outn s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e
+ x_o x_e f_e br lpdb dho dlo dhe dle t1 t3 vrefp vrefn vcm ib1 ib2 vdda vddd 0 stage_pair
xl outp outn ns nsa vcm vddd vdda 0 nextload

.save v(xp.eop) v(xp.eon) v(outp) v(outn)

.control
* Readings, in ticks from tsw (the counted conversion k starts at tick 16k): amp1 [16k+7, 16k+11),
* the even caps' top plates open at 16k+10; phase 3 [16k+12, 16k+16), the next pair's top plates
* open at 16k+15. A reading is taken 0.05 ns times s before its edge.
* Each measure starts from a sentinel (1e9): a measure that fails keeps it, and nbad counts it.
* Vectors made with let belong to the plot in force, so each run sets its own after its tran.
* tk, w and s as in .param above; each run ends a tick after its last reading
* ---------------- run 1: the real ticks
let tstop = 16*8*12.5e-9 + 96*12.5e-9
tran 0.2n $&tstop 0 2n uic
let nk = 6
let nbad = 0
let tk = 12.5e-9
let tsw = 16*8*12.5e-9
let dt = 0.05e-9
let tstop = tsw + 96*tk
let tlast = time[length(time) - 1]
if tlast lt tstop - 1e-12
  echo "settle_half: the real-time run stopped at $&tlast s"
  let nbad = nbad + 1
end
let rh = v(xp.eop) - v(xp.eon)
let ch = (v(xp.eop) + v(xp.eon))/2
let ph = v(outp) - v(outn)
let cph = (v(outp) + v(outn))/2
* per reading: value and CM (ha hca: amp1; hb hcb: phase 3)
let ha = vector(6)
let hca = vector(6)
let hb = vector(6)
let hcb = vector(6)
let k = 0
while k lt nk
  let t = tsw + (16*k + 10)*tk - dt
  let m = 1e9
  meas tran m find rh at=$&t
  let nbad = nbad + (m gt 1e8)
  let ha[k] = m
  let m = 1e9
  meas tran m find ch at=$&t
  let nbad = nbad + (m gt 1e8)
  let hca[k] = m
  let t = tsw + (16*k + 15)*tk - dt
  let m = 1e9
  meas tran m find ph at=$&t
  let nbad = nbad + (m gt 1e8)
  let hb[k] = m
  let m = 1e9
  meas tran m find cph at=$&t
  let nbad = nbad + (m gt 1e8)
  let hcb[k] = m
  let k = k + 1
end
* R18: OTA_o's differential output at the start of amp1 and of phase 3 (just before the edge, the
* end of its reset) and 1 ns into phase 3
let k = 0
while k lt nk
  let m1 = 1e9
  let t = tsw + (16*k + 7)*tk - dt
  meas tran m1 find rh at=$&t
  let m2 = 1e9
  let t = tsw + (16*k + 12)*tk - dt
  meas tran m2 find rh at=$&t
  let m3 = 1e9
  let t = tsw + (16*k + 12)*tk + 1e-9
  meas tran m3 find rh at=$&t
  let nbad = nbad + (m1 gt 1e8) + (m2 gt 1e8) + (m3 gt 1e8)
  echo "half conversion $&k: OTA_o output at amp1's start $&m1 V, at phase 3's start $&m2 V, 1 ns into phase 3 $&m3 V"
  let k = k + 1
end
* ---------------- run 2: the counted conversions with ticks 8 times longer: the settled values
alterparam s=8
reset
let tstop = 16*8*12.5e-9 + 96*8*12.5e-9
tran 0.2n $&tstop 0 2n uic
let nk = 6
let nbad = tran1.nbad
let tk = 8*12.5e-9
let tsw = 16*8*12.5e-9
let dt = 8*0.05e-9
let tstop = tsw + 96*tk
let tlast = time[length(time) - 1]
if tlast lt tstop - 1e-12
  echo "settle_half: the stretched run stopped at $&tlast s"
  let nbad = nbad + 1
end
let rh = v(xp.eop) - v(xp.eon)
let ch = (v(xp.eop) + v(xp.eon))/2
let ph = v(outp) - v(outn)
let cph = (v(outp) + v(outn))/2
let eh = 0
let ecm = 0
let k = 0
while k lt nk
  let t = tsw + (16*k + 10)*tk - dt
  let m = 1e9
  meas tran m find rh at=$&t
  let m1 = 1e9
  meas tran m1 find ch at=$&t
  let nbad = nbad + (m gt 1e8) + (m1 gt 1e8)
  let r = tran1.ha[k]
  let r1 = tran1.hca[k]
  let e = abs(m - r)*1000
  let ec = abs(m1 - r1)*1000
  echo "half amp1 conversion $&k: settled $&m V (CM $&m1 V), run $&r V (CM $&r1 V), error $&e mV"
  if e gt eh
    let eh = e
  end
  if ec gt ecm
    let ecm = ec
  end
  let t = tsw + (16*k + 15)*tk - dt
  let m = 1e9
  meas tran m find ph at=$&t
  let m1 = 1e9
  meas tran m1 find cph at=$&t
  let nbad = nbad + (m gt 1e8) + (m1 gt 1e8)
  let r = tran1.hb[k]
  let r1 = tran1.hcb[k]
  let e = abs(m - r)*1000
  let ec = abs(m1 - r1)*1000
  echo "half amp2 conversion $&k: settled $&m V (CM $&m1 V), run $&r V (CM $&r1 V), error $&e mV"
  if e gt eh
    let eh = e
  end
  if ec gt ecm
    let ecm = ec
  end
  let k = k + 1
end
* a reading of the real-time run that failed left its sentinel in the table: counted here
let k = 0
while k lt nk
  let nbad = nbad + (tran1.ha[k] gt 1e8) + (tran1.hb[k] gt 1e8) + (tran1.hca[k] gt 1e8) + (tran1.hcb[k] gt 1e8)
  let k = k + 1
end
if nbad gt 0
  echo "settle_half: $&nbad readings failed; no figure printed"
else
  echo "err_half_mv = $&eh"
  echo "cm_diff_mv = $&ecm"
end
.endc
.end
