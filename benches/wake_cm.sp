wake_cm: the even OTA's output CM in the first conversions after half rate gives way to full rate
* Review R12: while OTA_e is powered down (half rate) its CMFB must keep its state, so that its
* output CM is right from the first full-rate conversion. One pair (stage_pair: pair_core, both
* sub-ADCs, their drivers), loaded by the next pair's sampling network (benches/nextload.inc),
* its phase lines from pulse sources (benches/phases.inc): phases_half until tsw, phases_full
* after it (each line crosses from one to the other over 100 ps at tsw, a conversion boundary of
* both; pdb_e rises and br opens there). DC input +0.10 V differential at 0.6 V CM through
* 1 kOhm a side. The run starts with the supplies up, every node at 0 V but those the warm start
* sets (uic, no source ramp), and runs
* nh half-rate conversions (OTA_o's CMFB settles; OTA_e is off throughout), then nf full-rate ones.
* Printed (schematic): for each full-rate conversion after tsw, the pair output's CM (OTA_e's
* output) at the end of its amplify phase (tick 23 of the conversion, when the next pair's sa_o
* opens, less 50 ps) and OTA_e's sense-cap voltage (output CM - cmc) against vcm - vbcm_e;
* wake_cm_dev_max_mv: the largest |CM - 0.6 V| over those conversions; wake_cm_first_mv: the
* first one's (signed). A reading that fails prints no figure.
.include benches/phases.inc
.include benches/nextload.inc
.include ip/stage_pair.sp
* trtol 1 (ngspice's default is 7): the one simulator aid (R16). PSP through OSDI has no voltage
* limiting, and a large step through a StrongARM's regeneration threw the first Newton iterate
* volts off; docs/failures/vrefp_timestep.md gives the runs with trtol 7, 1 and 0.1
.option method=trap reltol=1e-3 trtol=1 klu
.param tsw=2u
* One integration setting, as benches/chain_cm.sp (trapezoidal: gear stopped that deck with
* 'timestep too small'). Warm start as there: each CMFB's caps start at their steady charge
* (vbcm0, the corner's vbcm from the OTA's operating point), since the SC CMFB pulls a CM error in
* by only about 13 % a conversion; OTA_e's caps too, so the figures show what power-down keeps.
.param vbcm0={vdd < 1.17 ? 0.629 : (vdd > 1.23 ? 0.833 : 0.729)}
.ic v(xp.eop)=0.6 v(xp.eon)=0.6 v(outp)=0.6 v(outn)=0.6
+ v(xp.xcore.cmco)={vbcm0} v(xp.xcore.cmce)={vbcm0} v(xp.xcore.vbcmo)={vbcm0} v(xp.xcore.vbcme)={vbcm0}
+ v(xp.xcore.xcmfb_o.a1)=0.6 v(xp.xcore.xcmfb_o.a2)=0.6 v(xp.xcore.xcmfb_e.a1)=0.6 v(xp.xcore.xcmfb_e.a2)=0.6
+ v(xp.xcore.xcmfb_o.b1)={vbcm0} v(xp.xcore.xcmfb_o.b2)={vbcm0} v(xp.xcore.xcmfb_e.b1)={vbcm0} v(xp.xcore.xcmfb_e.b2)={vbcm0}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp vrp 0 0.76
rrp vrp vrefp 10
vrn vrn 0 0.44
rrn vrn vrefn 10
vcm0 vcm0 0 0.6
rcm vcm0 vcm 10
xref vrefp vrefn vcm t0 t1 t2 t3 t4 0 refnet

xhp h_s_o h_sa_o h_a_o h_rst_o h_cm_o h_st_o h_s_e h_sa_e h_a_e h_af_e h_rst_e h_cm_e h_rf_e h_st_e
+ h_x_o h_x_e h_f_e h_br h_pdb h_ns h_nsa phases_half tk=12.5n
xfp f_s_o f_sa_o f_a_o f_rst_o f_cm_o f_st_o f_s_e f_sa_e f_a_e f_af_e f_rst_e f_cm_e f_rf_e f_st_e
+ f_x_o f_x_e f_f_e f_br f_pdb f_ns f_nsa phases_full tk=6.25n
* the mode change: w goes 0 -> 1 over 100 ps at tsw
.subckt mux h f o tsw=2u
bo o 0 v=v(h)*(1-min(max((time-{tsw})/100p,0),1)) + v(f)*min(max((time-{tsw})/100p,0),1)
.ends mux
xm1 h_s_o f_s_o s_o mux tsw={tsw}
xm2 h_sa_o f_sa_o sa_o mux tsw={tsw}
xm3 h_a_o f_a_o a_o mux tsw={tsw}
xm4 h_rst_o f_rst_o rst_o mux tsw={tsw}
xm5 h_cm_o f_cm_o cm_o mux tsw={tsw}
xm6 h_st_o f_st_o st_o mux tsw={tsw}
xm7 h_s_e f_s_e s_e mux tsw={tsw}
xm8 h_sa_e f_sa_e sa_e mux tsw={tsw}
xm9 h_a_e f_a_e a_e mux tsw={tsw}
xm10 h_af_e f_af_e af_e mux tsw={tsw}
xm11 h_rst_e f_rst_e rst_e mux tsw={tsw}
xm12 h_cm_e f_cm_e cm_e mux tsw={tsw}
xm13 h_rf_e f_rf_e rf_e mux tsw={tsw}
xm14 h_st_e f_st_e st_e mux tsw={tsw}
xm15 h_x_o f_x_o x_o mux tsw={tsw}
xm16 h_x_e f_x_e x_e mux tsw={tsw}
xm17 h_f_e f_f_e f_e mux tsw={tsw}
xm18 h_br f_br br mux tsw={tsw}
xm19 h_pdb f_pdb pdb mux tsw={tsw}
xm20 h_ns f_ns ns mux tsw={tsw}
xm21 h_nsa f_nsa nsa mux tsw={tsw}
xdpd pdb lpdb lpdbb vddd 0 drv n=2
xbias vdda 0 lpdb ib1 ib2 ib3 ib4 ib5 ib6 bias_gen
vinp ip 0 0.65
vinn in 0 0.55
rip ip inp 1k
rin in inn 1k
xp inp inn outp outn s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e
+ x_o x_e f_e br lpdb dho dlo dhe dle t1 t3 vrefp vrefn vcm ib1 ib2 vdda vddd 0 stage_pair
xl outp outn ns nsa vcm vddd vdda 0 nextload

.save v(outp) v(outn) v(xp.xcore.cmce) v(xp.xcore.vbcme) v(xp.xcore.vbcmo) v(xp.eop) v(xp.eon)
.control
let tswv = 2e-6
let nfv = 8
let tstop = tswv + (nfv + 1)*100e-9
tran 0.2n $&tstop 0 2n uic
let ok = 1
let tl = time[length(time) - 1]
if tl < tstop - 1e-9
  let ok = 0
  echo "the run stopped at $&tl s, before $&tstop s: no figure"
end
let ce = (v(outp) + v(outn))/2 - 0.6
let vs = (v(outp) + v(outn))/2 - v(xp.xcore.cmce)
let vsw = 0.6 - v(xp.xcore.vbcme)
let dmax = 0
let first = 1e3
let n = 0
while n < nfv
  let t = tswv + n*100e-9 + 23*6.25e-9 - 50e-12
  let m = 1e3
  let s1 = 1e3
  let s2 = 1e3
  if t < tl
    meas tran m find ce at=$&t
    meas tran s1 find vs at=$&t
    meas tran s2 find vsw at=$&t
  end
  if abs(m) > 0.5
    let ok = 0
  end
  let mmv = m*1e3
  echo "full-rate conversion $&n after the change: OTA_e output CM - 0.6 V = $&mmv mV, sense caps $&s1 V (vcm - vbcm_e = $&s2 V)"
  if n = 0
    let first = mmv
  end
  if abs(mmv) > dmax
    let dmax = abs(mmv)
  end
  let n = n + 1
end
if ok = 1
  echo "wake_cm_first_mv = $&first"
  echo "wake_cm_dev_max_mv = $&dmax"
end
.endc
.end
