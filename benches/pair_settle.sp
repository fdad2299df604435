pair_settle: the drawn pair alone, stage-1 residue at the end of amplification against its settled value, full rate
* The row settle_full on the extracted pair_core (signoff/pair_core.toml): the pair is driven as in
* the converter and loaded by the next pair's sampling network (benches/nextload.inc), with no
* sub-ADC: the DAC selects come from the bench, so both runs take the same decisions.
* - Phase lines: pulse sources (benches/phases.inc, phases_full) through drv cells (ip/drv.sp),
*   n = 2 as in ip/stage_pair.sp; pdb_e through its own drv.
* - DAC selects sh/shb, sl/slb, sz/szb of each stage: high through that stage's amplify slot when
*   the bench's decision for the conversion is +1, -1 or 0 (sh = amp & d_hi, as ip/subadc15.sp
*   makes them), through drv cells, n = 1.
* - Input: differential, CM 0.6 V, through 1 kOhm a side; references from 10 Ohm sources with
*   bench decoupling (cap_cmim 20 x 20 um, about 0.6 pF); the ladder (ip/refnet.sp) is left out:
*   its taps feed only the sub-ADCs, which are not here. Bias from ip/bias_gen.sp.
* Stimulus (review R9, R14): 18 warm-up conversions at +0.32 V (bias and both CMFBs settle: after
*   6 the OTA outputs' CM was still 0.54 V at tt, 0.57 V after 11, and each CMFB corrects about a
*   tenth of the CM error a conversion), then
*   +0.32, -0.32 (full scale both ways: stage-1 residues +-0.32 V), +0.045, -0.045 (residues
*   +-0.09 V, 10 mV outside stage 2's thresholds at +-0.08 V), +0.035, -0.035 (residues +-0.07 V,
*   10 mV inside). Decisions: stage 1 +1 -1 0 0 0 0, stage 2 +1 -1 +1 -1 0 0 (warm-up +1 +1).
* Two runs (R14: equal states): the real ticks (6.25 ns, 10 MS/s); and the same run with the clock
*   stalled for about 0.1 us just before each measured instant (every stimulus source delayed
*   there, see run 2), so that the amplify phase being measured is longer and everything before
*   it is as in run 1. An earlier reference stretched every tick 20 times: at fast_hot its OTA
*   output CM sat 41 mV from run 1's (leakage over 47 us more at 85 C), not an equal state. Each
*   run starts from every node at 0 V with the supplies ramped up (uic, ramptime: the switched
*   pair has no operating point that converges).
* Figures, printed only when every measure of both runs succeeded:
*   err_full_mv         worst |real - settled| of the stage-1 residue (OTA_o output, differential)
*                       0.1 ns before sa_e falls at tick 15 (before its delayed fall in run 2)
*   err_full_stage2_mv  the same for the pair output (OTA_e) before the next pair's sa falls
*   cm_gap_mv           worst difference of OTA_o's output CM between the two runs at those times
*   amp_start_mv        worst |differential output| of either OTA 0.2 ns after its amplify line
*                       rises, real run (R18: each OTA starts from reset)
.include benches/phases.inc
.include benches/nextload.inc
.include ip/drv.sp
* bootsw2 for nextload (the extracted pair is flat; with --schematic the cells' copy is used)
.include ip/bootsw2.sp
.include ip/bias_gen.sp
.param tk=6.25n tr=100p
* One integration setting (R16): gear, reltol 1e-4 (with 1e-3 the extracted pair's real-time run
* stopped at 0.245 us at tt, 'timestep too small' at vrefp; rshunt=1e10 let it finish but moved
* the stretched run's output CM by 34 mV, so no shunt is used), largest step 2 ns in both runs
* (20 ns let the stretched run stop at 11 us on the schematic).
.option method=gear reltol=1e-4 ramptime=200n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp vrp 0 0.76
rrp vrp vrefp 10
vrn vrn 0 0.44
rrn vrn vrefn 10
vcm0 vcm0 0 0.6
rcm vcm0 vcm 10
xcdp vrefp 0 cap_cmim w=20e-6 l=20e-6
xcdn vrefn 0 cap_cmim w=20e-6 l=20e-6
xcdc vcm 0 cap_cmim w=20e-6 l=20e-6
vpd pdb 0 {vddd}
xbias vdda 0 pdb ib1 ib2 ib3 ib4 ib5 ib6 bias_gen

* ---- input through 1 kOhm a side (PWL corners at the conversions' starts, tick 0)
vinp vip 0 pwl(0 0.7600 {304*tk} 0.7600 {304*tk+tr} 0.4400 {320*tk} 0.4400 {320*tk+tr} 0.6225
+ {336*tk} 0.6225 {336*tk+tr} 0.5775 {352*tk} 0.5775 {352*tk+tr} 0.6175 {368*tk} 0.6175
+ {368*tk+tr} 0.5825)
vinn vin 0 pwl(0 0.4400 {304*tk} 0.4400 {304*tk+tr} 0.7600 {320*tk} 0.7600 {320*tk+tr} 0.5775
+ {336*tk} 0.5775 {336*tk+tr} 0.6225 {352*tk} 0.6225 {352*tk+tr} 0.5825 {368*tk} 0.5825
+ {368*tk+tr} 0.6175)
ripp vip inp 1k
rinn vin inn 1k

* ---- phase lines through their drivers
xph s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e x_o x_e f_e br pdb_e
+ n_s n_sa phases_full tk={tk} tr={tr}
xd_so s_o l_so l_sob vddd 0 drv n=2
xd_sao sa_o l_sao l_saob vddd 0 drv n=2
xd_ao a_o l_ao l_aob vddd 0 drv n=2
xd_rsto rst_o l_rsto l_rstob vddd 0 drv n=2
xd_cmo cm_o l_cmo l_cmob vddd 0 drv n=2
xd_se s_e l_se l_seb vddd 0 drv n=2
xd_sae sa_e l_sae l_saeb vddd 0 drv n=2
xd_ae a_e l_ae l_aeb vddd 0 drv n=2
xd_afe af_e l_afe l_afeb vddd 0 drv n=2
xd_rste rst_e l_rste l_rsteb vddd 0 drv n=2
xd_cme cm_e l_cme l_cmeb vddd 0 drv n=2
xd_rfe rf_e l_rfe l_rfeb vddd 0 drv n=2
xd_xo x_o l_xo l_xob vddd 0 drv n=2
xd_xe x_e l_xe l_xeb vddd 0 drv n=2
xd_fe f_e l_fe l_feb vddd 0 drv n=2
xd_br br l_br l_brb vddd 0 drv n=2
xd_pd pdb_e l_pdb l_pdbb vddd 0 drv n=2

* ---- DAC selects: high through the amplify slot (odd [9,16), even [17,24)) of each conversion
* whose decision is +1 (h), -1 (l) or 0 (z)
vdho dho 0 pwl(0 0 {9*tk} 0 {9*tk+tr} {vddd} {16*tk} {vddd} {16*tk+tr} 0 {25*tk} 0 {25*tk+tr}
+ {vddd} {32*tk} {vddd} {32*tk+tr} 0 {41*tk} 0 {41*tk+tr} {vddd} {48*tk} {vddd} {48*tk+tr} 0
+ {57*tk} 0 {57*tk+tr} {vddd} {64*tk} {vddd} {64*tk+tr} 0 {73*tk} 0 {73*tk+tr} {vddd} {80*tk}
+ {vddd} {80*tk+tr} 0 {89*tk} 0 {89*tk+tr} {vddd} {96*tk} {vddd} {96*tk+tr} 0 {105*tk} 0
+ {105*tk+tr} {vddd} {112*tk} {vddd} {112*tk+tr} 0 {121*tk} 0 {121*tk+tr} {vddd} {128*tk} {vddd}
+ {128*tk+tr} 0 {137*tk} 0 {137*tk+tr} {vddd} {144*tk} {vddd} {144*tk+tr} 0 {153*tk} 0 {153*tk+tr}
+ {vddd} {160*tk} {vddd} {160*tk+tr} 0 {169*tk} 0 {169*tk+tr} {vddd} {176*tk} {vddd} {176*tk+tr} 0
+ {185*tk} 0 {185*tk+tr} {vddd} {192*tk} {vddd} {192*tk+tr} 0 {201*tk} 0 {201*tk+tr} {vddd}
+ {208*tk} {vddd} {208*tk+tr} 0 {217*tk} 0 {217*tk+tr} {vddd} {224*tk} {vddd} {224*tk+tr} 0
+ {233*tk} 0 {233*tk+tr} {vddd} {240*tk} {vddd} {240*tk+tr} 0 {249*tk} 0 {249*tk+tr} {vddd}
+ {256*tk} {vddd} {256*tk+tr} 0 {265*tk} 0 {265*tk+tr} {vddd} {272*tk} {vddd} {272*tk+tr} 0
+ {281*tk} 0 {281*tk+tr} {vddd} {288*tk} {vddd} {288*tk+tr} 0 {297*tk} 0 {297*tk+tr} {vddd}
+ {304*tk} {vddd} {304*tk+tr} 0)
vdlo dlo 0 pwl(0 0 {313*tk} 0 {313*tk+tr} {vddd} {320*tk} {vddd} {320*tk+tr} 0)
vdzo dzo 0 pwl(0 0 {329*tk} 0 {329*tk+tr} {vddd} {336*tk} {vddd} {336*tk+tr} 0 {345*tk} 0
+ {345*tk+tr} {vddd} {352*tk} {vddd} {352*tk+tr} 0 {361*tk} 0 {361*tk+tr} {vddd} {368*tk} {vddd}
+ {368*tk+tr} 0 {377*tk} 0 {377*tk+tr} {vddd} {384*tk} {vddd} {384*tk+tr} 0)
vdhe dhe 0 pwl(0 0 {17*tk} 0 {17*tk+tr} {vddd} {24*tk} {vddd} {24*tk+tr} 0 {33*tk} 0 {33*tk+tr}
+ {vddd} {40*tk} {vddd} {40*tk+tr} 0 {49*tk} 0 {49*tk+tr} {vddd} {56*tk} {vddd} {56*tk+tr} 0
+ {65*tk} 0 {65*tk+tr} {vddd} {72*tk} {vddd} {72*tk+tr} 0 {81*tk} 0 {81*tk+tr} {vddd} {88*tk}
+ {vddd} {88*tk+tr} 0 {97*tk} 0 {97*tk+tr} {vddd} {104*tk} {vddd} {104*tk+tr} 0 {113*tk} 0
+ {113*tk+tr} {vddd} {120*tk} {vddd} {120*tk+tr} 0 {129*tk} 0 {129*tk+tr} {vddd} {136*tk} {vddd}
+ {136*tk+tr} 0 {145*tk} 0 {145*tk+tr} {vddd} {152*tk} {vddd} {152*tk+tr} 0 {161*tk} 0 {161*tk+tr}
+ {vddd} {168*tk} {vddd} {168*tk+tr} 0 {177*tk} 0 {177*tk+tr} {vddd} {184*tk} {vddd} {184*tk+tr} 0
+ {193*tk} 0 {193*tk+tr} {vddd} {200*tk} {vddd} {200*tk+tr} 0 {209*tk} 0 {209*tk+tr} {vddd}
+ {216*tk} {vddd} {216*tk+tr} 0 {225*tk} 0 {225*tk+tr} {vddd} {232*tk} {vddd} {232*tk+tr} 0
+ {241*tk} 0 {241*tk+tr} {vddd} {248*tk} {vddd} {248*tk+tr} 0 {257*tk} 0 {257*tk+tr} {vddd}
+ {264*tk} {vddd} {264*tk+tr} 0 {273*tk} 0 {273*tk+tr} {vddd} {280*tk} {vddd} {280*tk+tr} 0
+ {289*tk} 0 {289*tk+tr} {vddd} {296*tk} {vddd} {296*tk+tr} 0 {305*tk} 0 {305*tk+tr} {vddd}
+ {312*tk} {vddd} {312*tk+tr} 0 {337*tk} 0 {337*tk+tr} {vddd} {344*tk} {vddd} {344*tk+tr} 0)
vdle dle 0 pwl(0 0 {321*tk} 0 {321*tk+tr} {vddd} {328*tk} {vddd} {328*tk+tr} 0 {353*tk} 0
+ {353*tk+tr} {vddd} {360*tk} {vddd} {360*tk+tr} 0)
vdze dze 0 pwl(0 0 {369*tk} 0 {369*tk+tr} {vddd} {376*tk} {vddd} {376*tk+tr} 0 {385*tk} 0
+ {385*tk+tr} {vddd} {392*tk} {vddd} {392*tk+tr} 0)
xd_ho dho sho shbo vddd 0 drv n=1
xd_lo dlo slo slbo vddd 0 drv n=1
xd_zo dzo szo szbo vddd 0 drv n=1
xd_he dhe she shbe vddd 0 drv n=1
xd_le dle sle slbe vddd 0 drv n=1
xd_ze dze sze szbe vddd 0 drv n=1

* ---- the pair, and the next pair's sampling network as its load
xdut inp inn eop eon outp outn
+ l_so l_sob l_sao l_saob l_ao l_aob l_rsto l_rstob l_cmo l_cmob
+ l_se l_seb l_sae l_saeb l_afe l_afeb l_rste l_rsteb l_cme l_cmeb l_rfe l_rfeb
+ l_xo l_xob l_xe l_xeb l_fe l_feb l_br l_brb l_pdb
+ sho shbo slo slbo szo szbo she shbe sle slbe sze szbe
+ vrefp vrefn vcm ib1 ib2 vdda 0 pair_core
xload outp outn n_s n_sa vcm vddd vdda 0 nextload

.control
* ---- run 1: the real ticks
let w0 = 18
let nk = 6
let tkv = 6.25e-9
let dt = 0.1e-9
tran 0.2n 2.51u 0 2n uic
let bad1 = 0
let r1 = vector(6)
let c1 = vector(6)
let r2 = vector(6)
let st = 0
let vo = v(eop) - v(eon)
let co = (v(eop) + v(eon))/2
let ve = v(outp) - v(outn)
let k = 0
while k < nk
  let j = w0 + k
  let t = (16*j + 15)*tkv - dt
  let m = 1e30
  meas tran m find vo at=$&t
  if m > 1e29
    let bad1 = bad1 + 1
  end
  let r1[k] = m
  let m = 1e30
  meas tran m find co at=$&t
  if m > 1e29
    let bad1 = bad1 + 1
  end
  let c1[k] = m
  let t = (16*(j + 1) + 7)*tkv - dt
  let m = 1e30
  meas tran m find ve at=$&t
  if m > 1e29
    let bad1 = bad1 + 1
  end
  let r2[k] = m
* each OTA's output 0.2 ns after its amplify line rises (R18)
  let t = (16*j + 9)*tkv + 0.2e-9
  let m = 1e30
  meas tran m find vo at=$&t
  if m > 1e29
    let bad1 = bad1 + 1
  end
  if abs(m) > st
    let st = abs(m)
  end
  let t = (16*(j + 1) + 1)*tkv + 0.2e-9
  let m = 1e30
  meas tran m find ve at=$&t
  if m > 1e29
    let bad1 = bad1 + 1
  end
  if abs(m) > st
    let st = abs(m)
  end
  let k = k + 1
end
* ---- run 2: the same run, the clock stalled before each measured instant (the settled value)
* At each measured instant every stimulus source (phase lines, DAC selects, inputs) is delayed by
* ns steps of sh: the run is stopped 3 ns before the instant, each pulse's delay and each PWL's
* times are moved on by sh (alter), and the run resumed. The lines have not moved for 31 ns before
* either instant (the last edges: cm_o at tick 10 before tick 15, cm_e at tick 2 before tick 7),
* so with sh = 25 ns each source holds the value it had, and the amplify phase in progress lasts
* ns x sh longer, while the history before it is that of run 1 (R14: an equal state; the stalls
* of earlier conversions add about 0.1 us each). The settled value is taken 0.1 ns before the
* delayed edge, as in run 1.
* (the run's vectors live in its own plot, tran2, made when the run first stops)
reset
let ts = (16*w0 + 15)*tkv - dt - 3e-9
let tstop = 2.51e-6 + 12*4*25e-9
stop when time > $&ts
tran 0.2n $&tstop 0 2n uic
delete all
let bad2 = 0
let tend = 2.51e-6 + 12*4*25e-9
let sh = 25e-9
let ns = 4
let d = 0
let t2 = vector(12)
let tmes = vector(12)
let k = 0
while k < nk
  let j = w0 + k
  let t2[2*k] = (16*j + 15)*tkv - dt
  let t2[2*k + 1] = (16*(j + 1) + 7)*tkv - dt
  let k = k + 1
end
let i = 0
while i < 12
  if i > 0
    let ts = t2[i] + d - 3e-9
    stop when time > $&ts
    resume
    delete all
  end
  let n = 0
  while n < ns
    let tn = time[length(time) - 1]
    foreach src v.xph.vso v.xph.vsao v.xph.vao v.xph.vrsto v.xph.vcmo v.xph.vsto v.xph.vse v.xph.vsae v.xph.vae v.xph.vafe v.xph.vrste v.xph.vcme v.xph.vrfe v.xph.vste v.xph.vns v.xph.vnsa
      let pv = @{$src}[pulse]
      let pv[2] = pv[2] + sh
      alter @{$src}[pulse] = pv
    end
    foreach src vdho vdlo vdzo vdhe vdle vdze vinp vinn
      let pv = @{$src}[pwl]
      let m = 0
      while m < length(pv)
        let pv[m] = pv[m] + sh
        let m = m + 2
      end
      alter @{$src}[pwl] = pv
    end
    let d = d + sh
    let n = n + 1
    if n < ns
      let ts = tn + sh - 3e-9
      stop when time > $&ts
      resume
      delete all
    end
  end
  let tmes[i] = t2[i] + d
  let i = i + 1
end
resume
let vo = v(eop) - v(eon)
let co = (v(eop) + v(eon))/2
let ve = v(outp) - v(outn)
let ef = 0
let ef2 = 0
let cg = 0
let k = 0
while k < nk
  let t = tmes[2*k]
  let m = 1e30
  meas tran m find vo at=$&t
  let m1 = m
  let m = 1e30
  meas tran m find co at=$&t
  let mc = m
  let t = tmes[2*k + 1]
  let m = 1e30
  meas tran m find ve at=$&t
  let m2 = m
  if m1 > 1e29
    let bad2 = bad2 + 1
  end
  if mc > 1e29
    let bad2 = bad2 + 1
  end
  if m2 > 1e29
    let bad2 = bad2 + 1
  end
  let a = tran1.r1[k]
  let b = tran1.r2[k]
  let c = tran1.c1[k]
  let e1 = abs(m1 - a)*1000
  let e2 = abs(m2 - b)*1000
  let e3 = abs(mc - c)*1000
  echo "conversion $&k: residue 1 real $&a V settled $&m1 V (error $&e1 mV), OTA_o output CM real $&c V settled $&mc V; residue 2 real $&b V settled $&m2 V (error $&e2 mV)"
  if e1 > ef
    let ef = e1
  end
  if e2 > ef2
    let ef2 = e2
  end
  if e3 > cg
    let cg = e3
  end
  let k = k + 1
end
* the reference run must have reached its end (a stop or a failed resume leaves it short)
let tl = time[length(time) - 1]
if tl < tend - 1e-9
  let bad2 = bad2 + 1
  echo "pair_settle: the stalled run ended at $&tl s, before $&tend s"
end
if tran1.bad1 + bad2 = 0
  let stm = tran1.st*1000
  echo "err_full_mv = $&ef"
  echo "err_full_stage2_mv = $&ef2"
  echo "cm_gap_mv = $&cg"
  echo "amp_start_mv = $&stm"
else
  let bad = tran1.bad1 + bad2
  echo "pair_settle: $&bad measures failed, no figure printed"
end
.endc
.end
