settle: first-pair residue against its settled value, full-scale steps, both modes
* Stimulus table (review R9): each conversion samples a new differential input, through 1 kOhm a
* side from the bench, CM 0.6 V:
*   full rate (10 MS/s, tick 6.25 ns): +0.32, -0.32, +0.04, -0.04 V (full scale both ways, and
*     inputs whose stage-1 residue lands near stage 2's decision edges, +-0.08 V)
*   half rate (5 MS/s, tick 12.5 ns): +0.32, -0.32, +0.20, -0.04 V (+0.20 and -0.04 give
*     stage-1 residues of +0.08 and -0.08 V: amp2 starts across stage 2's decision edges)
* Figures: the stage-1 residue (OTA_o output) when the even caps' top plates open (end of amp1),
* at full rate also the stage-2 residue (the pair output) when the next pair's top plates open,
* printed as err_full_stage2_mv beside the row's err_full_mv,
* and at half rate also the pair output when the next pair's top plates open (end of amp2, phase
* 3), each against the same conversion run again with every tick 20 times longer (the settled
* value). err_full_mv and err_half_mv: the worst absolute difference, differential, in mV.
* The run starts from every node at 0 V with the supplies up (uic: the operating point of the
* switched pair does not converge) and lets the bias and the CMFB settle for wf (wh)
* conversions, the input held at its first value, before the conversions that count.
* The phases come from pulse sources (benches/phases.inc) through the pair's own drivers; the
* pair is loaded by the next pair's sampling network (benches/nextload.inc).
.include benches/phases.inc
.include benches/nextload.inc
.include ip/stage_pair.sp
.param tkf=6.25n tkh=12.5n wf=6 wh=3
.option method=gear reltol=1e-3 ramptime=200n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp vrp 0 0.76
rrp vrp vrefp 10
vrn vrn 0 0.44
rrn vrn vrefn 10
vcm0 vcm0 0 0.6
rcm vcm0 vcm 10
xref vrefp vrefn vcm t0 t1 t2 t3 t4 0 refnet

* ---- full rate pair
vpdf pdf 0 {vddd}
xbf vdda 0 pdf ibf1 ibf2 ibf3 ibf4 ibf5 ibf6 bias_gen
vinfp ifp 0 pwl(0 0.76 {(16+16*wf)*tkf} 0.76 {(16+16*wf)*tkf+0.1n} 0.44 {(32+16*wf)*tkf} 0.44 {(32+16*wf)*tkf+0.1n} 0.62 {(48+16*wf)*tkf} 0.62 {(48+16*wf)*tkf+0.1n} 0.58)
vinfn ifn 0 pwl(0 0.44 {(16+16*wf)*tkf} 0.44 {(16+16*wf)*tkf+0.1n} 0.76 {(32+16*wf)*tkf} 0.76 {(32+16*wf)*tkf+0.1n} 0.58 {(48+16*wf)*tkf} 0.58 {(48+16*wf)*tkf+0.1n} 0.62)
rifp ifp inpf 1k
rifn ifn innf 1k
xphf f_s_o f_sa_o f_a_o f_rst_o f_cm_o f_st_o f_s_e f_sa_e f_a_e f_af_e f_rst_e f_cm_e f_rf_e f_st_e
+ f_x_o f_x_e f_f_e f_br f_pdb f_ns f_nsa phases_full tk={tkf}
xdpf f_pdb f_lpdb f_lpdbb vddd 0 drv n=2
xpf inpf innf outpf outnf f_s_o f_sa_o f_a_o f_rst_o f_cm_o f_st_o f_s_e f_sa_e f_a_e f_af_e f_rst_e
+ f_cm_e f_rf_e f_st_e f_x_o f_x_e f_f_e f_br f_lpdb fdho fdlo fdhe fdle t1 t3 vrefp vrefn vcm
+ ibf1 ibf2 vdda vddd 0 stage_pair
xlf outpf outnf f_ns f_nsa vcm vddd vdda 0 nextload

* ---- half rate pair
vpdh pdh 0 0
xbh vdda 0 pdh ibh1 ibh2 ibh3 ibh4 ibh5 ibh6 bias_gen
vinhp ihp 0 pwl(0 0.76 {(16+16*wh)*tkh} 0.76 {(16+16*wh)*tkh+0.1n} 0.44 {(32+16*wh)*tkh} 0.44 {(32+16*wh)*tkh+0.1n} 0.70 {(48+16*wh)*tkh} 0.70 {(48+16*wh)*tkh+0.1n} 0.58)
vinhn ihn 0 pwl(0 0.44 {(16+16*wh)*tkh} 0.44 {(16+16*wh)*tkh+0.1n} 0.76 {(32+16*wh)*tkh} 0.76 {(32+16*wh)*tkh+0.1n} 0.50 {(48+16*wh)*tkh} 0.50 {(48+16*wh)*tkh+0.1n} 0.62)
rihp ihp inph 1k
rihn ihn innh 1k
xphh h_s_o h_sa_o h_a_o h_rst_o h_cm_o h_st_o h_s_e h_sa_e h_a_e h_af_e h_rst_e h_cm_e h_rf_e h_st_e
+ h_x_o h_x_e h_f_e h_br h_pdb h_ns h_nsa phases_half tk={tkh}
xdph h_pdb h_lpdb h_lpdbb vddd 0 drv n=2
xph inph innh outph outnh h_s_o h_sa_o h_a_o h_rst_o h_cm_o h_st_o h_s_e h_sa_e h_a_e h_af_e h_rst_e
+ h_cm_e h_rf_e h_st_e h_x_o h_x_e h_f_e h_br h_lpdb hdho hdlo hdhe hdle t1 t3 vrefp vrefn vcm
+ ibh1 ibh2 vdda vddd 0 stage_pair
xlh outph outnh h_ns h_nsa vcm vddd vdda 0 nextload

.control
* run 1: the real ticks. Stage-1 residue at the even top plates' opening (end of amp1); at half
* rate also the pair output at the next pair's opening (end of amp2, phase 3), and the OTA_o
* output at the start of amp2 (R1: it starts from reset, not from a rail).
tran 0.2n 1.42u 0 2n uic
let rf = v(xpf.eop) - v(xpf.eon)
let rh = v(xph.eop) - v(xph.eon)
let ph = v(outph) - v(outnh)
let pf = v(outpf) - v(outnf)
let fa = vector(4)
let fb = vector(4)
let ha = vector(4)
let hb = vector(4)
let k = 0
while k < 4
  let t = (16*(k + 6) + 15)*6.25e-9 - 0.05e-9
  unlet m
  meas tran m find rf at=$&t
  let fa[k] = m
  let t = (16*(k + 7) + 7)*6.25e-9 - 0.05e-9
  unlet m
  meas tran m find pf at=$&t
  let fb[k] = m
  let t = (16*(k + 3) + 10)*12.5e-9 - 0.05e-9
  unlet m
  meas tran m find rh at=$&t
  let ha[k] = m
  let t = (16*(k + 3) + 15)*12.5e-9 - 0.05e-9
  unlet m
  meas tran m find ph at=$&t
  let hb[k] = m
  let t = (16*(k + 3) + 12)*12.5e-9 + 1e-9
  unlet m
  meas tran m find rh at=$&t
  echo "half conversion $&k: OTA_o output 1 ns into amp2 = $&m V"
  let k = k + 1
end
* run 2: every tick 20 times longer, one conversion of warm-up: the settled values
alterparam tkf=125n
alterparam tkh=250n
alterparam wf=1
alterparam wh=1
reset
tran 0.2n 20.2u 0 20n uic
let rf = v(xpf.eop) - v(xpf.eon)
let rh = v(xph.eop) - v(xph.eon)
let ph = v(outph) - v(outnh)
let pf = v(outpf) - v(outnf)
let ef = 0
let ef2 = 0
let eh = 0
let k = 0
while k < 4
  let t = (16*(k + 1) + 15)*125e-9 - 1e-9
  unlet m
  meas tran m find rf at=$&t
  let r = tran1.fa[k]
  let e = abs(m - r)*1000
  echo "full conversion $&k: settled $&m V, run $&r V, error $&e mV"
  if e > ef
    let ef = e
  end
  let t = (16*(k + 2) + 7)*125e-9 - 1e-9
  unlet m
  meas tran m find pf at=$&t
  let r = tran1.fb[k]
  let e = abs(m - r)*1000
  echo "full stage 2 conversion $&k: settled $&m V, run $&r V, error $&e mV"
  if e > ef2
    let ef2 = e
  end
  let t = (16*(k + 1) + 10)*250e-9 - 1e-9
  unlet m
  meas tran m find rh at=$&t
  let r = tran1.ha[k]
  let e = abs(m - r)*1000
  echo "half amp1 conversion $&k: settled $&m V, run $&r V, error $&e mV"
  if e > eh
    let eh = e
  end
  let t = (16*(k + 1) + 15)*250e-9 - 1e-9
  unlet m
  meas tran m find ph at=$&t
  let r = tran1.hb[k]
  let e = abs(m - r)*1000
  echo "half amp2 conversion $&k: settled $&m V, run $&r V, error $&e mV"
  if e > eh
    let eh = e
  end
  let k = k + 1
end
echo "err_full_mv = $&ef"
echo "err_full_stage2_mv = $&ef2"
echo "err_half_mv = $&eh"
.endc
.end
