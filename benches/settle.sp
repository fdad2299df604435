settle: first-pair residue against its settled value, full-scale steps, both modes
* Stimulus table (review R9, R14): each conversion samples a new differential input, through
* 1 kOhm a side from the bench, CM 0.6 V. Both runs hold the input at its first value for the
* warm-up conversions (wf = 6 at full rate, wh = 3 at half rate, from power-on), then take six
* conversions that count:
*   k   full rate (10 MS/s)                      half rate (5 MS/s)
*   0   +0.32 V  (full scale)                    +0.32 V  (full scale)
*   1   -0.32 V                                  -0.32 V
*   2   +0.020 V: D1 = 0, residue +0.04 V        +0.180 V: D1 = +1, residue +0.04 V
*   3   +0.060 V: D1 = 0, residue +0.12 V        +0.220 V: D1 = +1, residue +0.12 V
*   4   -0.020 V: residue -0.04 V                -0.180 V: D1 = -1, residue -0.04 V
*   5   -0.060 V: residue -0.12 V                -0.220 V: D1 = -1, residue -0.12 V
*   The residues sit 40 mV either side of each of stage 2's thresholds (+-VR/4 = +-80 mV), so
*   amp2 starts on either side of a decision edge and both runs take the same decisions. 10 and
*   20 mV were not enough: stage 2's comparators decide while their own kickback pulls OTA_o's
*   output CM down by 20 to 27 mV (the even top plates have just opened, so little load is
*   left on that node), which moves their thresholds by up to about 20 mV, differently in the
*   two runs (docs/failures/settle_edge_inputs.md). Inside the redundancy, so not a converter
*   error, but the two runs then take different D2.
* Figures: err_full_mv, the stage-1 residue (OTA_o output, differential) when the even caps'
* top plates open (end of amp1); err_full_stage2_mv, the stage-2 residue (pair output) when the
* next pair's top plates open; err_half_mv, at half rate the stage-1 residue at the end of amp1
* and the pair output at the end of amp2 (phase 3, when the next pair's top plates open). Each is
* the worst absolute difference, in mV, against the same conversion run again with every tick 20
* times longer (the settled value). Both runs start from every node at 0 V with the supplies up
* (uic: the operating point of the switched pair does not converge) and take the same number of
* warm-up conversions, so the two compare equal states of the CMFB and the bias (review R14);
* the output CM at each reading is printed for both runs, and cm_diff_mv is their worst
* difference. Printed per conversion, not as figures: each OTA's output (differential) at the
* start of its amplify phases (R18), and the reference step at the end of amp1 (refnet).
* If any reading fails (a run that stops short, a measure out of its interval), the deck prints
* no figure and says how many readings failed.
* One integration setting for both runs: gear, reltol 1e-3, trtol 1, sources ramped over 200 ns, largest
* step 2 ns (also in the stretched run: with 20 ns steps the open-loop tick of OTA_o stopped
* the run, docs/failures/vrefp_timestep.md).
* The phases come from pulse sources (benches/phases.inc) through the pair's own drivers; the
* pair is loaded by the next pair's sampling network (benches/nextload.inc).
.include benches/phases.inc
.include benches/nextload.inc
.include ip/stage_pair.sp
.param tkf=6.25n tkh=12.5n wf=6 wh=3
* inputs of the six conversions that count, differential (table above)
.param f0=0.32 f1=-0.32 f2=0.020 f3=0.060 f4=-0.020 f5=-0.060
.param h0=0.32 h1=-0.32 h2=0.180 h3=0.220 h4=-0.180 h5=-0.220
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

* ---- full rate pair: conversion wf + k samples f_k; the input steps at each conversion's tick 0
vpdf pdf 0 {vddd}
xbf vdda 0 pdf ibf1 ibf2 ibf3 ibf4 ibf5 ibf6 bias_gen
vinfp ifp 0 pwl(0 {0.6+f0/2} {(16+16*wf)*tkf} {0.6+f0/2} {(16+16*wf)*tkf+0.1n} {0.6+f1/2}
+ {(32+16*wf)*tkf} {0.6+f1/2} {(32+16*wf)*tkf+0.1n} {0.6+f2/2} {(48+16*wf)*tkf} {0.6+f2/2}
+ {(48+16*wf)*tkf+0.1n} {0.6+f3/2} {(64+16*wf)*tkf} {0.6+f3/2} {(64+16*wf)*tkf+0.1n} {0.6+f4/2}
+ {(80+16*wf)*tkf} {0.6+f4/2} {(80+16*wf)*tkf+0.1n} {0.6+f5/2})
vinfn ifn 0 pwl(0 {0.6-f0/2} {(16+16*wf)*tkf} {0.6-f0/2} {(16+16*wf)*tkf+0.1n} {0.6-f1/2}
+ {(32+16*wf)*tkf} {0.6-f1/2} {(32+16*wf)*tkf+0.1n} {0.6-f2/2} {(48+16*wf)*tkf} {0.6-f2/2}
+ {(48+16*wf)*tkf+0.1n} {0.6-f3/2} {(64+16*wf)*tkf} {0.6-f3/2} {(64+16*wf)*tkf+0.1n} {0.6-f4/2}
+ {(80+16*wf)*tkf} {0.6-f4/2} {(80+16*wf)*tkf+0.1n} {0.6-f5/2})
rifp ifp inpf 1k
rifn ifn innf 1k
xphf f_s_o f_sa_o f_a_o f_rst_o f_cm_o f_st_o f_s_e f_sa_e f_a_e f_af_e f_rst_e f_cm_e f_rf_e f_st_e
+ f_x_o f_x_e f_f_e f_br f_pdb f_ns f_nsa phases_full tk={tkf}
xdpf f_pdb f_lpdb f_lpdbb vddd 0 drv n=2
xpf inpf innf outpf outnf f_s_o f_sa_o f_a_o f_rst_o f_cm_o f_st_o f_s_e f_sa_e f_a_e f_af_e f_rst_e
+ f_cm_e f_rf_e f_st_e f_x_o f_x_e f_f_e f_br f_lpdb fdho fdlo fdhe fdle t1 t3 vrefp vrefn vcm
+ ibf1 ibf2 vdda vddd 0 stage_pair
xlf outpf outnf f_ns f_nsa vcm vddd vdda 0 nextload

* ---- half rate pair: conversion wh + k samples h_k
vpdh pdh 0 0
xbh vdda 0 pdh ibh1 ibh2 ibh3 ibh4 ibh5 ibh6 bias_gen
vinhp ihp 0 pwl(0 {0.6+h0/2} {(16+16*wh)*tkh} {0.6+h0/2} {(16+16*wh)*tkh+0.1n} {0.6+h1/2}
+ {(32+16*wh)*tkh} {0.6+h1/2} {(32+16*wh)*tkh+0.1n} {0.6+h2/2} {(48+16*wh)*tkh} {0.6+h2/2}
+ {(48+16*wh)*tkh+0.1n} {0.6+h3/2} {(64+16*wh)*tkh} {0.6+h3/2} {(64+16*wh)*tkh+0.1n} {0.6+h4/2}
+ {(80+16*wh)*tkh} {0.6+h4/2} {(80+16*wh)*tkh+0.1n} {0.6+h5/2})
vinhn ihn 0 pwl(0 {0.6-h0/2} {(16+16*wh)*tkh} {0.6-h0/2} {(16+16*wh)*tkh+0.1n} {0.6-h1/2}
+ {(32+16*wh)*tkh} {0.6-h1/2} {(32+16*wh)*tkh+0.1n} {0.6-h2/2} {(48+16*wh)*tkh} {0.6-h2/2}
+ {(48+16*wh)*tkh+0.1n} {0.6-h3/2} {(64+16*wh)*tkh} {0.6-h3/2} {(64+16*wh)*tkh+0.1n} {0.6-h4/2}
+ {(80+16*wh)*tkh} {0.6-h4/2} {(80+16*wh)*tkh+0.1n} {0.6-h5/2})
rihp ihp inph 1k
rihn ihn innh 1k
xphh h_s_o h_sa_o h_a_o h_rst_o h_cm_o h_st_o h_s_e h_sa_e h_a_e h_af_e h_rst_e h_cm_e h_rf_e h_st_e
+ h_x_o h_x_e h_f_e h_br h_pdb h_ns h_nsa phases_half tk={tkh}
xdph h_pdb h_lpdb h_lpdbb vddd 0 drv n=2
xph inph innh outph outnh h_s_o h_sa_o h_a_o h_rst_o h_cm_o h_st_o h_s_e h_sa_e h_a_e h_af_e h_rst_e
+ h_cm_e h_rf_e h_st_e h_x_o h_x_e h_f_e h_br h_lpdb hdho hdlo hdhe hdle t1 t3 vrefp vrefn vcm
+ ibh1 ibh2 vdda vddd 0 stage_pair
xlh outph outnh h_ns h_nsa vcm vddd vdda 0 nextload

.save v(xpf.eop) v(xpf.eon) v(outpf) v(outnf) v(xph.eop) v(xph.eon) v(outph) v(outnh)
+ v(vrefp) v(vrefn)

.control
* Readings. Ticks from power-on: full-rate conversion c = wf + k has amp1 (a_o) [16c+9, 16c+16),
* the even caps' top plates open at 16c+15, amp2 on OTA_e [16c+17, 16c+24), the next pair's top
* plates open at 16c+23. Half rate c = wh + k: amp1 [16c+7, 16c+11), even top plates open at
* 16c+10, phase 3 [16c+12, 16c+16), next pair's top plates open at 16c+15. A reading is taken
* just before its edge (0.05 ns in the real-time run, 1 ns in the stretched one).
* Each measure starts from a sentinel (1e9): a measure that fails keeps it, and nbad counts it.
* Vectors made with let belong to the plot in force, so each run sets its own after its tran.
* ---------------- run 1: the real ticks
tran 0.2n 1.8u 0 2n uic
let nk = 6
let wf = 6
let wh = 3
let nbad = 0
let tkf = 6.25e-9
let tkh = 12.5e-9
let dt = 0.05e-9
let tlast = time[length(time) - 1]
if tlast lt 1.79e-6
  echo "settle: the real-time run stopped at $&tlast s"
  let nbad = nbad + 1
end
let rf = v(xpf.eop) - v(xpf.eon)
let cf = (v(xpf.eop) + v(xpf.eon))/2
let pf = v(outpf) - v(outnf)
let cpf = (v(outpf) + v(outnf))/2
let rh = v(xph.eop) - v(xph.eon)
let ch = (v(xph.eop) + v(xph.eon))/2
let ph = v(outph) - v(outnh)
let cph = (v(outph) + v(outnh))/2
let vrp = v(vrefp)
let vrn = v(vrefn)
* per reading: value and CM (fa fca: stage 1 full; fb fcb: stage 2 full; ha hca: amp1 half;
* hb hcb: amp2 half)
let fa = vector(6)
let fca = vector(6)
let fb = vector(6)
let fcb = vector(6)
let ha = vector(6)
let hca = vector(6)
let hb = vector(6)
let hcb = vector(6)
let k = 0
while k lt nk
  let c = wf + k
  let t = (16*c + 15)*tkf - dt
  let m = 1e9
  meas tran m find rf at=$&t
  let nbad = nbad + (m gt 1e8)
  let fa[k] = m
  let m = 1e9
  meas tran m find cf at=$&t
  let nbad = nbad + (m gt 1e8)
  let fca[k] = m
  let t = (16*c + 23)*tkf - dt
  let m = 1e9
  meas tran m find pf at=$&t
  let nbad = nbad + (m gt 1e8)
  let fb[k] = m
  let m = 1e9
  meas tran m find cpf at=$&t
  let nbad = nbad + (m gt 1e8)
  let fcb[k] = m
  let c = wh + k
  let t = (16*c + 10)*tkh - dt
  let m = 1e9
  meas tran m find rh at=$&t
  let nbad = nbad + (m gt 1e8)
  let ha[k] = m
  let m = 1e9
  meas tran m find ch at=$&t
  let nbad = nbad + (m gt 1e8)
  let hca[k] = m
  let t = (16*c + 15)*tkh - dt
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
* R18: each OTA's differential output at the start of its amplify phases (just before the edge,
* the end of its reset), and 1 ns into amp2 at half rate; the reference step at the end of amp1
* (vrefp and vrefn just before the even top plates open, against their value just before amp1)
let k = 0
while k lt nk
  let c = wf + k
  let m1 = 1e9
  let t = (16*c + 9)*tkf - dt
  meas tran m1 find rf at=$&t
  let m2 = 1e9
  let t = (16*c + 17)*tkf - dt
  meas tran m2 find pf at=$&t
  let m3 = 1e9
  let t = (16*c + 9)*tkf - dt
  meas tran m3 find vrp at=$&t
  let m4 = 1e9
  let t = (16*c + 15)*tkf - dt
  meas tran m4 find vrp at=$&t
  let m5 = 1e9
  let t = (16*c + 9)*tkf - dt
  meas tran m5 find vrn at=$&t
  let m6 = 1e9
  let t = (16*c + 15)*tkf - dt
  meas tran m6 find vrn at=$&t
  let nbad = nbad + (m1 gt 1e8) + (m2 gt 1e8) + (m3 gt 1e8) + (m4 gt 1e8) + (m5 gt 1e8) + (m6 gt 1e8)
  let sp = (m4 - m3)*1000
  let sn = (m6 - m5)*1000
  echo "full conversion $&k: OTA_o output at amp1's start $&m1 V, OTA_e output at amp2's start $&m2 V; vrefp step at amp1's end $&sp mV, vrefn $&sn mV"
  let c = wh + k
  let m1 = 1e9
  let t = (16*c + 7)*tkh - dt
  meas tran m1 find rh at=$&t
  let m2 = 1e9
  let t = (16*c + 12)*tkh - dt
  meas tran m2 find rh at=$&t
  let m3 = 1e9
  let t = (16*c + 12)*tkh + 1e-9
  meas tran m3 find rh at=$&t
  let nbad = nbad + (m1 gt 1e8) + (m2 gt 1e8) + (m3 gt 1e8)
  echo "half conversion $&k: OTA_o output at amp1's start $&m1 V, at amp2's start $&m2 V, 1 ns into amp2 $&m3 V"
  let k = k + 1
end
* ---------------- run 2: every tick 20 times longer, the same warm-up: the settled values
alterparam tkf=125n
alterparam tkh=250n
reset
tran 0.2n 35.8u 0 2n uic
let nk = 6
let wf = 6
let wh = 3
let nbad = tran1.nbad
let tkf = 125e-9
let tkh = 250e-9
let dt = 1e-9
let tlast = time[length(time) - 1]
if tlast lt 35.79e-6
  echo "settle: the stretched run stopped at $&tlast s"
  let nbad = nbad + 1
end
let rf = v(xpf.eop) - v(xpf.eon)
let cf = (v(xpf.eop) + v(xpf.eon))/2
let pf = v(outpf) - v(outnf)
let cpf = (v(outpf) + v(outnf))/2
let rh = v(xph.eop) - v(xph.eon)
let ch = (v(xph.eop) + v(xph.eon))/2
let ph = v(outph) - v(outnh)
let cph = (v(outph) + v(outnh))/2
let ef = 0
let ef2 = 0
let eh = 0
let ecm = 0
let k = 0
while k lt nk
  let c = wf + k
  let t = (16*c + 15)*tkf - dt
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
  let t = (16*c + 23)*tkf - dt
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
  let c = wh + k
  let t = (16*c + 10)*tkh - dt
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
  let t = (16*c + 15)*tkh - dt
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
* a reading of the real-time run that failed left its sentinel in the table: counted above
let k = 0
while k lt nk
  let nbad = nbad + (tran1.fa[k] gt 1e8) + (tran1.fb[k] gt 1e8) + (tran1.ha[k] gt 1e8) + (tran1.hb[k] gt 1e8)
  let k = k + 1
end
if nbad gt 0
  echo "settle: $&nbad readings failed; no figure printed"
else
  echo "err_full_mv = $&ef"
  echo "err_full_stage2_mv = $&ef2"
  echo "err_half_mv = $&eh"
  echo "cm_diff_mv = $&ecm"
end
.endc
.end
