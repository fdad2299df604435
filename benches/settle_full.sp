settle_full: first pair at full rate (10 MS/s), residues against their settled values
* One of the two decks of the settle bench (benches/settle_run.py runs this one and
* benches/settle_half.sp side by side, each with the kit's header and the cells' netlist put in
* after this title line). Review items R9 and R14.
* Stimulus (R9): each conversion samples a new differential input through 1 kOhm a side from the
* bench, CM 0.6 V. The input holds its first value through the warm-up (w = 8 conversions from
* power-on), then six conversions count:
*   k = 0 +0.32 V (full scale), 1 -0.32 V, 2 +0.020 V (D1 = 0, residue +0.04 V), 3 +0.060 V
*   (+0.12 V), 4 -0.020 V (-0.04 V), 5 -0.060 V (-0.12 V).
* The residues sit 40 mV either side of stage 2's thresholds (+-VR/4 = +-80 mV), so amp2 starts on
* either side of a decision edge and both runs take the same decisions
* (docs/failures/settle_edge_inputs.md).
* Two runs of the same circuit from power-on (every node at 0 V, supplies up; uic: the operating
* point of the switched pair does not converge). Both take the warm-up at the real tick (6.25 ns),
* so they enter the counted conversions in the same state (R14); from there on, at tsw, the phase
* lines follow a second phase source whose tick is s times longer: s = 1 in the real-time run,
* s = 4 in the settled one. tsw is a whole number of the slow source's periods (w a multiple of
* s), so both sources are at tick 0 of a conversion there and the lines do not step. With equal
* states the readings with stretch 4 and 20 agree within 0.016 mV at slow_cold (the half-rate
* deck needs stretch 8: docs/failures/settle_states.md).
* Figures (printed by benches/settle_run.py): err_full_mv, the stage-1 residue (OTA_o output,
* differential) when the even caps' top plates open (end of amp1); err_full_stage2_mv, the
* stage-2 residue (pair output) when the next pair's top plates open. Each is the worst absolute
* difference, in mV, between the two runs. The output CM of each reading is printed for both
* runs; cm_diff_mv is their worst difference (with the half-rate deck's).
* Printed per conversion, not as figures: each OTA's output (differential) at the start of its
* amplify phase (R18), and the reference step at the end of amp1 (refnet).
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
.param tk=6.25n w=8 s=1
.param tsw={16*w*tk} tks={s*tk}
* inputs of the six conversions that count, differential (table above)
.param f0=0.32 f1=-0.32 f2=0.020 f3=0.060 f4=-0.020 f5=-0.060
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

vpd pd 0 {vddd}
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
+ r_st_e r_x_o r_x_e r_f_e r_br r_pdb r_ns r_nsa phases_full tk={tk}
xphg g_s_o g_sa_o g_a_o g_rst_o g_cm_o g_st_o g_s_e g_sa_e g_a_e g_af_e g_rst_e g_cm_e g_rf_e
+ g_st_e g_x_o g_x_e g_f_e g_br g_pdb g_ns g_nsa phases_full tk={tks}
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

.save v(xp.eop) v(xp.eon) v(outp) v(outn) v(vrefp) v(vrefn)

.control
* Readings, in ticks from tsw (the counted conversion k starts at tick 16k): amp1 (a_o)
* [16k+9, 16k+16), the even caps' top plates open at 16k+15; amp2 on OTA_e [16k+17, 16k+24), the
* next pair's top plates open at 16k+23. A reading is taken 0.05 ns times s before its edge.
* Each measure starts from a sentinel (1e9): a measure that fails keeps it, and nbad counts it.
* Vectors made with let belong to the plot in force, so each run sets its own after its tran.
* tk, w and s as in .param above; each run ends a tick after its last reading
* ---------------- run 1: the real ticks
let tstop = 16*8*6.25e-9 + 104*6.25e-9
tran 0.2n $&tstop 0 2n uic
let nk = 6
let nbad = 0
let tk = 6.25e-9
let tsw = 16*8*6.25e-9
let dt = 0.05e-9
let tstop = tsw + 104*tk
let tlast = time[length(time) - 1]
if tlast lt tstop - 1e-12
  echo "settle_full: the real-time run stopped at $&tlast s"
  let nbad = nbad + 1
end
let rf = v(xp.eop) - v(xp.eon)
let cf = (v(xp.eop) + v(xp.eon))/2
let pf = v(outp) - v(outn)
let cpf = (v(outp) + v(outn))/2
let vrp = v(vrefp)
let vrn = v(vrefn)
* per reading: value and CM (fa fca: stage 1; fb fcb: stage 2)
let fa = vector(6)
let fca = vector(6)
let fb = vector(6)
let fcb = vector(6)
let k = 0
while k lt nk
  let t = tsw + (16*k + 15)*tk - dt
  let m = 1e9
  meas tran m find rf at=$&t
  let nbad = nbad + (m gt 1e8)
  let fa[k] = m
  let m = 1e9
  meas tran m find cf at=$&t
  let nbad = nbad + (m gt 1e8)
  let fca[k] = m
  let t = tsw + (16*k + 23)*tk - dt
  let m = 1e9
  meas tran m find pf at=$&t
  let nbad = nbad + (m gt 1e8)
  let fb[k] = m
  let m = 1e9
  meas tran m find cpf at=$&t
  let nbad = nbad + (m gt 1e8)
  let fcb[k] = m
  let k = k + 1
end
* R18: each OTA's differential output at the start of its amplify phase (just before the edge,
* the end of its reset); the reference step over amp1 (vrefp and vrefn just before the even top
* plates open, against their value just before amp1)
let k = 0
while k lt nk
  let m1 = 1e9
  let t = tsw + (16*k + 9)*tk - dt
  meas tran m1 find rf at=$&t
  let m3 = 1e9
  meas tran m3 find vrp at=$&t
  let m5 = 1e9
  meas tran m5 find vrn at=$&t
  let m2 = 1e9
  let t = tsw + (16*k + 17)*tk - dt
  meas tran m2 find pf at=$&t
  let m4 = 1e9
  let t = tsw + (16*k + 15)*tk - dt
  meas tran m4 find vrp at=$&t
  let m6 = 1e9
  meas tran m6 find vrn at=$&t
  let nbad = nbad + (m1 gt 1e8) + (m2 gt 1e8) + (m3 gt 1e8) + (m4 gt 1e8) + (m5 gt 1e8) + (m6 gt 1e8)
  let sp = (m4 - m3)*1000
  let sn = (m6 - m5)*1000
  echo "full conversion $&k: OTA_o output at amp1's start $&m1 V, OTA_e output at amp2's start $&m2 V; vrefp step at amp1's end $&sp mV, vrefn $&sn mV"
  let k = k + 1
end
* ---------------- run 2: the counted conversions with ticks 4 times longer: the settled values
alterparam s=4
reset
let tstop = 16*8*6.25e-9 + 104*4*6.25e-9
tran 0.2n $&tstop 0 2n uic
let nk = 6
let nbad = tran1.nbad
let tk = 4*6.25e-9
let tsw = 16*8*6.25e-9
let dt = 4*0.05e-9
let tstop = tsw + 104*tk
let tlast = time[length(time) - 1]
if tlast lt tstop - 1e-12
  echo "settle_full: the stretched run stopped at $&tlast s"
  let nbad = nbad + 1
end
let rf = v(xp.eop) - v(xp.eon)
let cf = (v(xp.eop) + v(xp.eon))/2
let pf = v(outp) - v(outn)
let cpf = (v(outp) + v(outn))/2
let ef = 0
let ef2 = 0
let ecm = 0
let k = 0
while k lt nk
  let t = tsw + (16*k + 15)*tk - dt
  let m = 1e9
  meas tran m find rf at=$&t
  let m1 = 1e9
  meas tran m1 find cf at=$&t
  let nbad = nbad + (m gt 1e8) + (m1 gt 1e8)
  let r = tran1.fa[k]
  let r1 = tran1.fca[k]
  let e = abs(m - r)*1000
  let ec = abs(m1 - r1)*1000
  echo "full stage 1 conversion $&k: settled $&m V (CM $&m1 V), run $&r V (CM $&r1 V), error $&e mV"
  if e gt ef
    let ef = e
  end
  if ec gt ecm
    let ecm = ec
  end
  let t = tsw + (16*k + 23)*tk - dt
  let m = 1e9
  meas tran m find pf at=$&t
  let m1 = 1e9
  meas tran m1 find cpf at=$&t
  let nbad = nbad + (m gt 1e8) + (m1 gt 1e8)
  let r = tran1.fb[k]
  let r1 = tran1.fcb[k]
  let e = abs(m - r)*1000
  let ec = abs(m1 - r1)*1000
  echo "full stage 2 conversion $&k: settled $&m V (CM $&m1 V), run $&r V (CM $&r1 V), error $&e mV"
  if e gt ef2
    let ef2 = e
  end
  if ec gt ecm
    let ecm = ec
  end
  let k = k + 1
end
* a reading of the real-time run that failed left its sentinel in the table: counted here
let k = 0
while k lt nk
  let nbad = nbad + (tran1.fa[k] gt 1e8) + (tran1.fb[k] gt 1e8) + (tran1.fca[k] gt 1e8) + (tran1.fcb[k] gt 1e8)
  let k = k + 1
end
if nbad gt 0
  echo "settle_full: $&nbad readings failed; no figure printed"
else
  echo "err_full_mv = $&ef"
  echo "err_full_stage2_mv = $&ef2"
  echo "cm_diff_mv = $&ecm"
end
.endc
.end
