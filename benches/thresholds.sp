thresholds: sub-ADC and flash comparator thresholds, with the residue CM shifted both ways
* One subadc15 (thp = t3, thn = t1: thresholds +-80 mV differential) and one flash2 (thresholds
* -160, 0, +160 mV) on one refnet ladder, references from the bench through 10 Ohm, strobed
* together by a drv buffer every 50 ns (high 6.25 ns, as the logic's strobe tick; the inputs'
* RC (0.6 ns) and the taps' (2.4 ns) recover from each kick within the 43.75 ns low, as within
* the converter's 93.75 ns; a 12.5 ns strobe period moved the thresholds by 10 to 16 mV). amp is held
* low, so the sub-ADC's latches pass its comparators' bits (hi: above +VR/4; lo: below -VR/4).
* The input comes through 1 kOhm a side onto 0.6 pF and ramps from -0.25 to +0.25 V differential
* over 12.5 us, 2 mV a strobe (the RC lags the ramp by 0.1 uV), twice: first at CM vcm + cmdev,
* then at vcm - cmdev. cmdev = 10 mV: the largest steady stage output CM deviation from vcm in
* the whole converter's power run at tt (stage 2 at -8.1 mV, full rate; benches/power.py), with
* a little room; the chain run at every corner (review R13) is to replace it. So the thresholds
* include the CM shift the flash and the sub-ADCs see; the ladder stays at 0.60 V.
* Each threshold is the input at the first strobe whose decision flips, less half a step
* (1 mV): known within +-1 mV.
* Figures (schematic; with mismatch the run is one sample of the kit's statistics):
*   sub_err_max_mv    largest |threshold - ideal| of the two sub-ADC comparators at both CMs
*   flash_err_max_mv  largest |threshold - ideal| of the three flash comparators at both CMs
*   th_* (mV)         each threshold, pass 1 (CM up) and pass 2 (CM down), for the model
vda vdda 0 {vdd}
vdd vddd 0 {vddd}
vrp vrp0 0 0.76
vrn vrn0 0 0.44
vcm vcm0 0 0.60
rrp vrp0 vrefp 10
rrn vrn0 vrefn 10
rcm vcm0 vcm 10
xref vrefp vrefn vcm t0 t1 t2 t3 t4 0 refnet
.param cmdev=0.01
.param cm1={0.6+cmdev} cm2={0.6-cmdev}
* pass 1: 0.1 to 12.6 us at cm1; back to -0.25 V and cm2 by 12.7 us; pass 2: 12.85 to 25.35 us
vsp sp 0 pwl(0 {cm1-0.125} 0.1u {cm1-0.125} 12.6u {cm1+0.125} 12.7u {cm2-0.125} 12.85u {cm2-0.125} 25.35u {cm2+0.125})
vsn sn 0 pwl(0 {cm1+0.125} 0.1u {cm1+0.125} 12.6u {cm1-0.125} 12.7u {cm2+0.125} 12.85u {cm2+0.125} 25.35u {cm2-0.125})
rsp sp inp 1k
rsn sn inn 1k
csp inp 0 0.6p
csn inn 0 0.6p
bvid vid 0 v=v(sp)-v(sn)
vst stl 0 pulse(0 {vddd} 10n 100p 100p 6.15n 50n)
xds stl strobe strobeb vddd 0 drv n=1
vamp amp 0 0
xsub inp inn t3 t1 strobe amp dhi dlo sh shb sl slb sz szb vdda 0 vddd subadc15
xfl inp inn t0 t1 t2 t3 t4 strobe f0 f1 f2 vdda 0 flash2
cf0 f0 0 5f
cf1 f1 0 5f
cf2 f2 0 5f
* start: every latch as the ramp's start (-0.25 V) leaves it
.ic v(f0)=0 v(xfl.f0b)={vdd} v(f1)=0 v(xfl.f1b)={vdd} v(f2)=0 v(xfl.f2b)={vdd}
+ v(xsub.hi)=0 v(xsub.hib)={vdd} v(xsub.lo)={vdd} v(xsub.lob)=0
* ngspice's default trtol (7), no simulator aid: at trtol 1 this deck stopped at fast_hot at
* 1.21 us ('timestep too small' on a flash strobe), before and after subadc15's restoring strobe
* inverters; at trtol 7 it finishes at all three corners with the same figures as trtol 1 at tt
* (docs/failures/vrefp_timestep.md, last sections)
.option method=gear reltol=1e-4
.control
tran 0.1n 25.45u 0 2n
meas tran vsa find v(vdda) at=1n
let half = vsa/2
* flip times (first after each pass starts) and the input there
meas tran tq_h1 when v(xsub.hi)=$&half rise=1 from=0.1u to=12.6u
meas tran tq_l1 when v(xsub.lo)=$&half fall=1 from=0.1u to=12.6u
meas tran tq_f01 when v(f0)=$&half rise=1 from=0.1u to=12.6u
meas tran tq_f11 when v(f1)=$&half rise=1 from=0.1u to=12.6u
meas tran tq_f21 when v(f2)=$&half rise=1 from=0.1u to=12.6u
meas tran tq_h2 when v(xsub.hi)=$&half rise=1 from=12.85u to=25.35u
meas tran tq_l2 when v(xsub.lo)=$&half fall=1 from=12.85u to=25.35u
meas tran tq_f02 when v(f0)=$&half rise=1 from=12.85u to=25.35u
meas tran tq_f12 when v(f1)=$&half rise=1 from=12.85u to=25.35u
meas tran tq_f22 when v(f2)=$&half rise=1 from=12.85u to=25.35u
meas tran vq_h1 find v(vid) at=tq_h1
meas tran vq_l1 find v(vid) at=tq_l1
meas tran vq_f01 find v(vid) at=tq_f01
meas tran vq_f11 find v(vid) at=tq_f11
meas tran vq_f21 find v(vid) at=tq_f21
meas tran vq_h2 find v(vid) at=tq_h2
meas tran vq_l2 find v(vid) at=tq_l2
meas tran vq_f02 find v(vid) at=tq_f02
meas tran vq_f12 find v(vid) at=tq_f12
meas tran vq_f22 find v(vid) at=tq_f22
* thresholds in mV, half a 2 mV step below the flip
let th_sub_hi_up = 1000*vq_h1 - 1
let th_sub_lo_up = 1000*vq_l1 - 1
let th_fl_m_up = 1000*vq_f01 - 1
let th_fl_0_up = 1000*vq_f11 - 1
let th_fl_p_up = 1000*vq_f21 - 1
let th_sub_hi_dn = 1000*vq_h2 - 1
let th_sub_lo_dn = 1000*vq_l2 - 1
let th_fl_m_dn = 1000*vq_f02 - 1
let th_fl_0_dn = 1000*vq_f12 - 1
let th_fl_p_dn = 1000*vq_f22 - 1
* each error starts from a sentinel (1e9 mV): a reading that fails keeps it, so it can never
* pass (vector(n) alone holds 0 .. n-1, which a stopped run once printed as 3 and 5 mV)
let sub_e = vector(4)*0 + 1e9
let sub_e[0] = abs(th_sub_hi_up - 80)
let sub_e[1] = abs(th_sub_lo_up + 80)
let sub_e[2] = abs(th_sub_hi_dn - 80)
let sub_e[3] = abs(th_sub_lo_dn + 80)
let fl_e = vector(6)*0 + 1e9
let fl_e[0] = abs(th_fl_m_up + 160)
let fl_e[1] = abs(th_fl_0_up)
let fl_e[2] = abs(th_fl_p_up - 160)
let fl_e[3] = abs(th_fl_m_dn + 160)
let fl_e[4] = abs(th_fl_0_dn)
let fl_e[5] = abs(th_fl_p_dn - 160)
let sub_err_max_mv = vecmax(sub_e)
let flash_err_max_mv = vecmax(fl_e)
print th_sub_hi_up th_sub_lo_up th_fl_m_up th_fl_0_up th_fl_p_up
print th_sub_hi_dn th_sub_lo_dn th_fl_m_dn th_fl_0_dn th_fl_p_dn
* no figure when the run stopped short ('timestep too small') or a reading failed
let tlast = time[length(time)-1]
if tlast < 25.4u
  echo "thresholds: the run stopped at $&tlast s; no figure printed"
else
  if sub_err_max_mv > 1e8 | flash_err_max_mv > 1e8
    echo "thresholds: a reading failed; no figure printed"
  else
    print sub_err_max_mv flash_err_max_mv
  end
end
.endc
.end
