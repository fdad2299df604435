chain_cm: output CM of the six MDAC stages at the end of amplification, full rate
* Review R13: each stage's output CM at the end of its amplify phase, read at the instant the
* next stage's top plates open (its sample), across the whole chain: three stage_pair cells in
* series (pair_core, both sub-ADCs, their drivers), pair 3 loaded by the 2-bit flash (flash2 on
* the refnet taps, strobed at tick 7). No logic co-simulation: at full rate every pair takes the
* same phase lines, from pulse sources (benches/phases.inc, phases_full), through each pair's own
* drivers; the sub-ADCs decide and drive their DACs themselves.
* Input: 0.6 V CM, a 0.28 V differential sine (amplitude) at 1.09375 MHz (7/64 of the 10 MHz
* conversion rate) through 1 kOhm a side, so the stages see every DAC decision and residues over
* the swing. References vrefp/vrefn/vcm from the bench through 10 Ohm, bias from bias_gen.
* The run starts from every node at 0 V with the supplies up (uic) and lets bias and CMFBs settle
* for nw = 40 conversions before the nc = 8 conversions that count.
* Read at each counted conversion (full rate, tick tk = 6.25 ns, conversion n from 0):
*   odd stage k (OTA_o of pair (k+1)/2): at tick 16n + 15 (the even caps' sa_e opens), less 50 ps
*   even stage k (the pair output, OTA_e): at tick 16n + 23 (the next pair's sa_o opens, or the
*   flash's strobe for stage 6), less 50 ps
* Every conversion's readings are printed (the warm-up shows how the CMs settle); the figures
* take the last nc.
* Figures: cm_stageK_mv  the stage's output CM - 0.6 V at its largest |.| over the counted
*                        conversions (signed, mV)
*           cm_dev_max_mv the largest |output CM - 0.6 V| over all six stages (mV)
* A reading that fails (the run stopped short, a measure did not find its point) prints no
* figure: each reading starts from a sentinel and the run's last time point is checked.
.include benches/phases.inc
.include ip/stage_pair.sp
.param tk=6.25n
* trtol 1 (ngspice's default is 7): the one simulator aid (R16). PSP through OSDI has no voltage
* limiting, and a large step through a StrongARM's regeneration threw the first Newton iterate
* volts off; docs/failures/vrefp_timestep.md gives the runs with trtol 7, 1 and 0.1
.option method=trap reltol=1e-3 trtol=1 ramptime=200n klu
* One integration setting (R16): trapezoidal, reltol 1e-3, KLU, largest step 2 ns. With gear the
* run stopped with 'timestep too small' at vrefp (tt at 1.95 us, fast_hot at 0.80 us; with
* rshunt=1e10 at 0.60 us, with 7.5 pF on the references at 0.10 us: docs/failures/
* chain_cm_timestep.md). With trap the tt run reached 2.90 us of 2.95 us and stopped the same
* way: the deck does not finish yet.
* No warm start: with .ic on the outputs, cmc, vbcm and the refresh caps at their steady values
* the tt run's CMs fell to -0.3 to -0.6 V within two conversions and the run stopped at 0.40 us.
* From 0 V the SC CMFBs pull a CM error in by only about 13 % a conversion, so the warm-up is long.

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
xbias vdda 0 pd ib1 ib2 ib3 ib4 ib5 ib6 bias_gen
vinp ip 0 sin(0.6 0.14 1.09375meg)
vinn in 0 sin(0.6 -0.14 1.09375meg)
rip ip inp 1k
rin in inn 1k

* one set of phase lines for the three pairs (full rate: every pair on the same slots)
xph s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e
+ x_o x_e f_e br pdb n_s n_sa phases_full tk={tk}
xdpd pdb lpdb lpdbb vddd 0 drv n=2
xp1 inp inn r1p r1n s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e
+ x_o x_e f_e br lpdb d1h d1l d2h d2l t1 t3 vrefp vrefn vcm ib1 ib2 vdda vddd 0 stage_pair
xp2 r1p r1n r2p r2n s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e
+ x_o x_e f_e br lpdb d3h d3l d4h d4l t1 t3 vrefp vrefn vcm ib3 ib4 vdda vddd 0 stage_pair
xp3 r2p r2n r3p r3n s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e
+ x_o x_e f_e br lpdb d5h d5l d6h d6l t1 t3 vrefp vrefn vcm ib5 ib6 vdda vddd 0 stage_pair
* the flash on pair 3's output, strobed at tick 7 through its driver
vstf stf 0 pulse(0 {vddd} {7*tk} 100p 100p {1*tk-100p} {16*tk})
xdstf stf lstf lstfb vddd 0 drv n=4
xfl r3p r3n t0 t1 t2 t3 t4 lstf f0 f1 f2 vdda 0 flash2
cf0 f0 0 5f
cf1 f1 0 5f
cf2 f2 0 5f
.ic v(f0)=0 v(xfl.f0b)={vdd} v(f1)=0 v(xfl.f1b)={vdd} v(f2)=0 v(xfl.f2b)={vdd}

.save v(xp1.eop) v(xp1.eon) v(r1p) v(r1n) v(xp2.eop) v(xp2.eon) v(r2p) v(r2n)
+ v(xp3.eop) v(xp3.eon) v(r3p) v(r3n)
.control
let tkv = 6.25e-9
let nwv = 40
let ncv = 8
let tstop = (16*(nwv + ncv) + 24)*tkv
tran 0.2n $&tstop 0 2n uic
let ok = 1
let tl = time[length(time) - 1]
if tl < tstop - 1e-9
  let ok = 0
  echo "the run stopped at $&tl s, before $&tstop s: no figure"
end
let c1 = (v(xp1.eop) + v(xp1.eon))/2 - 0.6
let c2 = (v(r1p) + v(r1n))/2 - 0.6
let c3 = (v(xp2.eop) + v(xp2.eon))/2 - 0.6
let c4 = (v(r2p) + v(r2n))/2 - 0.6
let c5 = (v(xp3.eop) + v(xp3.eon))/2 - 0.6
let c6 = (v(r3p) + v(r3n))/2 - 0.6
let worst = vector(6)
let wabs = vector(6)
let dmax = 0
let n = 0
while n < nwv + ncv
  let k = n
  let to = (16*k + 15)*tkv - 50e-12
  let te = (16*k + 23)*tkv - 50e-12
  let m1 = 1e3
  let m2 = 1e3
  let m3 = 1e3
  let m4 = 1e3
  let m5 = 1e3
  let m6 = 1e3
  if te < tl
    meas tran m1 find c1 at=$&to
    meas tran m2 find c2 at=$&te
    meas tran m3 find c3 at=$&to
    meas tran m4 find c4 at=$&te
    meas tran m5 find c5 at=$&to
    meas tran m6 find c6 at=$&te
  end
  let row = vector(6)
  let row[0] = m1*1e3
  let row[1] = m2*1e3
  let row[2] = m3*1e3
  let row[3] = m4*1e3
  let row[4] = m5*1e3
  let row[5] = m6*1e3
  let j = 0
  while j < 6
    if k >= nwv and abs(row[j]) > 300
      let ok = 0
    end
    if k >= nwv and abs(row[j]) > wabs[j]
      let wabs[j] = abs(row[j])
      let worst[j] = row[j]
    end
    let j = j + 1
  end
  let r0 = row[0]
  let r1 = row[1]
  let r2 = row[2]
  let r3 = row[3]
  let r4 = row[4]
  let r5 = row[5]
  echo "conversion $&k: stage CM - 0.6 V (mV) = $&r0 $&r1 $&r2 $&r3 $&r4 $&r5"
  let n = n + 1
end
if ok = 1
  let w1 = worst[0]
  let w2 = worst[1]
  let w3 = worst[2]
  let w4 = worst[3]
  let w5 = worst[4]
  let w6 = worst[5]
  let dmax = vecmax(wabs)
  echo "cm_stage1_mv = $&w1"
  echo "cm_stage2_mv = $&w2"
  echo "cm_stage3_mv = $&w3"
  echo "cm_stage4_mv = $&w4"
  echo "cm_stage5_mv = $&w5"
  echo "cm_stage6_mv = $&w6"
  echo "cm_dev_max_mv = $&dmax"
end
.endc
.end
