* stab: OTA and CMFB loop margins with stage loads
* stab: loop gain of the OTA (differential) and of the CMFB (common mode) with stage loads, in the
* real closed configurations, by Middlebrook's double injection (voltage run + current run; exact
* for any loading): T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -vA/vB, Ti = iA/iB, where B is the
* amplifier side of the break (OTA gates, OTA cmc pin) and A the feedback side.
* Configurations (schematic):
*  full: the odd OTA amplifying with its own Cs/Cf (4 units a side each; Cs bottom to vcm through
*        the DAC switch, Cf bottom to the opposite output through a_o, top plates through x_o),
*        loaded by the even caps sampling (8 units through s_e, top plates to vcmi through sa_e),
*        20 fF of comparator inputs and wiring, and its CMFB in the share phase.
*  ph3:  half rate, phase 3: OTA_o amplifying the even caps through x_e (summing node) and f_e
*        (Cf_e bottom to OTA_o's output), x_o open with the odd caps behind it, OTA_e powered down
*        (pdb low, its CMFB refreshing) on the even summing node and the pair output node, br
*        closed to the pair output node, which carries the next pair's sampling caps (8 units).
*  Half-rate amp1 is the full configuration, so each half figure is the worse of full and ph3.
* Switches are tgate cells here (x_o, x_e, f_e, br wide: wn=4u wp=8u): the bootstrapped switch has
* no defined DC operating point for .ac (its boost node is set by charge, not by DC).
* DC: summing nodes held at vcmi and cmc at its SC steady state (vbcm + output CM - vcm) by
* 1e6 H inductors, open at every analysed frequency (the large-L trick for DC only).
.param lbig=1e6
vdda vdda 0 {vdd}
vcm vcm 0 0.6
vlo lo 0 0
xbg vdda 0 lo ib1 ib2 ib3 ib4 ib5 ib6 bias_gen

.subckt bank4 t b
* four matched units, separate instances
xu1 b t cap_cmim w=7.0e-6 l=7.0e-6
xu2 b t cap_cmim w=7.0e-6 l=7.0e-6
xu3 b t cap_cmim w=7.0e-6 l=7.0e-6
xu4 b t cap_cmim w=7.0e-6 l=7.0e-6
.ends bank4
.subckt sw a b on vdda vssa wn=0.5u wp=1u
* a tgate held on (on = vdda) or off (on = vssa) by a fixed gate level; the complement by an inverter
xi1 onb on vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi2 onb on vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt a b on onb vdda vssa tgate wn={wn} wp={wp}
.ends sw
* next stage sampling (8 units a side, bottom plates through s, top plates to vcmi through sa),
* plus 20 fF of comparator inputs and wiring
.subckt nextload o vcmi vdda vssa
xs o bo vdda vdda vssa sw wn=4u wp=8u
xcl1 bo to cap_cmim w=14.0e-6 l=14.0e-6
xcl2 bo to cap_cmim w=14.0e-6 l=14.0e-6
xsa to vcmi vdda vdda vssa sw wn=2u wp=4u
cw o vssa 20f
.ends nextload

* ================= full rate: OTA_o amplifying its own caps
xo  gfp gfn ofp ofn cmfb_b vbf vcif ib1 vdda vdda 0 ota_tel
xcm ofp ofn cmfa vcm vbf lo vdda vdda lo vdda 0 cmfb_sc
* odd caps: top plates tfp/tfn, x_o closed to the summing nodes sfp/sfn (A side)
xxop tfp sfp vdda vdda 0 sw wn=4u wp=8u
xxon tfn sfn vdda vdda 0 sw wn=4u wp=8u
xcsp tfp bsp bank4
xcsn tfn bsn bank4
xdp bsp vcm vdda vdda 0 sw wn=2u wp=4u
xdn bsn vcm vdda vdda 0 sw wn=2u wp=4u
xcfp tfp bfp bank4
xcfn tfn bfn bank4
xafp bfp ofn vdda vdda 0 sw wn=4u wp=8u
xafn bfn ofp vdda vdda 0 sw wn=4u wp=8u
* sa_o open (top plates to vcmi), x_e open (to the even summing node)
xsap tfp vcif lo vdda 0 sw wn=2u wp=4u
xsan tfn vcif lo vdda 0 sw wn=2u wp=4u
xxep sfp sep_f lo vdda 0 sw wn=4u wp=8u
xxen sfn sen_f lo vdda 0 sw wn=4u wp=8u
xlfp ofp vcif vdda 0 nextload
xlfn ofn vcif vdda 0 nextload
* DC holds (large L), probes: differential at the gates, CM at cmc
lfp sfp vcif {lbig}
lfn sfn vcif {lbig}
ecmf cmfd 0 vol='v(vbf)+(v(ofp)+v(ofn))/2-0.6'
lcmf cmfa cmfd {lbig}
vzfp gfp sfp dc 0 ac 0.5
vzfn gfn sfn dc 0 ac 0.5 180
izfp 0 gfp dc 0 ac 0
izfn 0 gfn dc 0 ac 0
vzfc cmfb_b cmfa dc 0 ac 1
izfc 0 cmfb_b dc 0 ac 0

* ================= half rate, phase 3: OTA_o amplifying the even caps
xho  ghp ghn ohp ohn cmhb vbh vcih ib3 vdda vdda 0 ota_tel
xhcm ohp ohn cmha vcm vbh lo vdda vdda lo vdda 0 cmfb_sc
* OTA_e powered down, on the even summing node and the pair output node; its CMFB refreshing
xhe  sep sen pop pon cme vbe vcie ib2 lo vdda 0 ota_tel
xhecm pop pon cme vcm vbe vdda lo lo vdda vdda 0 cmfb_sc
* odd caps behind x_o (open); their bottom plates off too (a_o, s_o open)
xhxop thp shp lo vdda 0 sw wn=4u wp=8u
xhxon thn shn lo vdda 0 sw wn=4u wp=8u
xhcsp thp bhsp bank4
xhcsn thn bhsn bank4
xhcfp thp bhfp bank4
xhcfn thn bhfn bank4
xhafp bhfp ohn lo vdda 0 sw wn=4u wp=8u
xhafn bhfn ohp lo vdda 0 sw wn=4u wp=8u
* x_e closed: OTA_o input side to the even summing node
xhxep shp sep vdda vdda 0 sw wn=4u wp=8u
xhxen shn sen vdda vdda 0 sw wn=4u wp=8u
* even caps: Cs_e bottom to vcm (DAC), Cf_e bottom to OTA_o output through f_e; af_e open
xecsp sep besp bank4
xecsn sen besn bank4
xedp besp vcm vdda vdda 0 sw wn=2u wp=4u
xedn besn vcm vdda vdda 0 sw wn=2u wp=4u
xecfp sep befp bank4
xecfn sen befn bank4
xfep befp ohn vdda vdda 0 sw wn=4u wp=8u
xfen befn ohp vdda vdda 0 sw wn=4u wp=8u
xafep befp pon lo vdda 0 sw wn=4u wp=8u
xafen befn pop lo vdda 0 sw wn=4u wp=8u
* s_e open (OTA_o output to even bottom plates), sa_e open
xsep ohp besp lo vdda 0 sw wn=4u wp=8u
xsen ohn besn lo vdda 0 sw wn=4u wp=8u
xsaep sep vcih lo vdda 0 sw wn=2u wp=4u
xsaen sen vcih lo vdda 0 sw wn=2u wp=4u
* br closed: OTA_o output to the pair output node, loaded by the next pair
xbrp ohp pop vdda vdda 0 sw wn=4u wp=8u
xbrn ohn pon vdda vdda 0 sw wn=4u wp=8u
xlhp pop vcih vdda 0 nextload
xlhn pon vcih vdda 0 nextload
lhp shp vcih {lbig}
lhn shn vcih {lbig}
ecmh cmhd 0 vol='v(vbh)+(v(ohp)+v(ohn))/2-0.6'
lcmh cmha cmhd {lbig}
vzhp ghp shp dc 0 ac 0.5
vzhn ghn shn dc 0 ac 0.5 180
izhp 0 ghp dc 0 ac 0
izhn 0 ghn dc 0 ac 0
vzhc cmhb cmha dc 0 ac 1
izhc 0 cmhb dc 0 ac 0

.option rshunt=1e12
.control
op
echo "op: ofp=$&v(ofp) ofn=$&v(ofn) sfp=$&v(sfp) ohp=$&v(ohp) shp=$&v(shp) pop=$&v(pop) cmfb=$&v(cmfb_b)"
* voltage run
ac dec 40 1k 10G
let tvd_f = -(v(sfp)-v(sfn))/(v(gfp)-v(gfn))
let tvd_h = -(v(shp)-v(shn))/(v(ghp)-v(ghn))
let tvc_f = -v(cmfa)/v(cmfb_b)
let tvc_h = -v(cmha)/v(cmhb)
* current run
alter vzfp acmag=0
alter vzfn acmag=0
alter vzfc acmag=0
alter vzhp acmag=0
alter vzhn acmag=0
alter vzhc acmag=0
alter izfp acmag=0.5
alter izfn acmag=0.5
alter izfn acphase=180
alter izfc acmag=1
alter izhp acmag=0.5
alter izhn acmag=0.5
alter izhn acphase=180
alter izhc acmag=1
ac dec 40 1k 10G
let iy = i(vzfp)-i(vzfn)
let tid_f = iy/(1-iy)
let iy = i(vzhp)-i(vzhn)
let tid_h = iy/(1-iy)
let iy = i(vzfc)
let tic_f = iy/(1-iy)
let iy = i(vzhc)
let tic_h = iy/(1-iy)
* CM at the gates: voltage run (both gates in phase), then current run
alter izfp acmag=0
alter izfn acmag=0
alter izfc acmag=0
alter izhp acmag=0
alter izhn acmag=0
alter izhc acmag=0
alter vzfp acmag=0.5
alter vzfn acmag=0.5
alter vzfn acphase=0
alter vzhp acmag=0.5
alter vzhn acmag=0.5
alter vzhn acphase=0
ac dec 40 1k 10G
let tvg_f = -(v(sfp)+v(sfn))/(v(gfp)+v(gfn))
let tvg_h = -(v(shp)+v(shn))/(v(ghp)+v(ghn))
alter vzfp acmag=0
alter vzfn acmag=0
alter vzhp acmag=0
alter vzhn acmag=0
alter izfp acmag=0.5
alter izfn acmag=0.5
alter izfn acphase=0
alter izhp acmag=0.5
alter izhn acmag=0.5
alter izhn acphase=0
ac dec 40 1k 10G
let iy = i(vzfp)+i(vzfn)
let tig_f = iy/(1-iy)
let iy = i(vzhp)+i(vzhn)
let tig_h = iy/(1-iy)
* the loop through cmc alone: its largest |T| (below 0 dB: no crossover, no phase margin)
foreach c c_f c_h
  let tv = ac1.tv$c
  let ti = ac2.ti$c
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmx = db(vecmax(mag(t)))
  echo "cmfb_cmc_tmax_db_$c = $&tmx"
end
let nok = 0
foreach c d_f d_h
  let tv = ac1.tv$c
  let ti = ac2.ti$c
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let a0db = db(tm[0])
  let fc = -1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
    let pmx = 180 + phc
    let pm$c = pmx
    let fcm = fc/1e6
    echo "loop $c: T0 = $&a0db dB, crossover $&fcm MHz, margin $&pmx deg"
    let nok = nok + 1
  end
end
foreach c g_f g_h
  let tv = ac3.tv$c
  let ti = ac4.ti$c
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let a0db = db(tm[0])
  let fc = -1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
    let pmx = 180 + phc
    let pm$c = pmx
    let fcm = fc/1e6
    echo "loop $c: T0 = $&a0db dB, crossover $&fcm MHz, margin $&pmx deg"
    let nok = nok + 1
  end
end
if nok = 4
  let pmf = pmd_f
  let pmh = pmd_h
  echo "ota_pm_full_cfg_deg = $&pmf"
  echo "ota_pm_ph3_deg = $&pmh"
  if pmh > pmf
    let pmh = pmf
  end
  echo "ota_pm_full_deg = $&pmf"
  echo "ota_pm_half_deg = $&pmh"
  let pmf = pmg_f
  let pmh = pmg_h
  echo "cmfb_pm_full_cfg_deg = $&pmf"
  echo "cmfb_pm_ph3_deg = $&pmh"
  if pmh > pmf
    let pmh = pmf
  end
  echo "cmfb_pm_full_deg = $&pmf"
  echo "cmfb_pm_half_deg = $&pmh"
end
.endc
.end
