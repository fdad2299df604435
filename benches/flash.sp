flash: back-end 2-bit flash, thermometer errors and energy a conversion
* flash2 on the refnet ladder (thresholds -160, 0, +160 mV differential), strobed by a drv
* buffer fed by 100 ps logic edges, once every 100 ns (high [7, 8) ticks of 6.25 ns). The
* residue comes through 1 kOhm a side onto 0.6 pF at the CM the six-stage chain gives its last
* stage at this corner (review R13; the flash's thresholds move 1.3 to 2 times any CM difference),
* chosen by the corner's vdd: vcmi = 0.6 V + the stage-6 CM offset of benches/chain_cm.sp. Not
* yet taken from the chain: its run stops with 'timestep too small' (docs/failures/
* chain_cm_timestep.md), so the offsets below are 0 mV at every corner for now. The residue is
* stepped 5 mV above and below each threshold, one value a conversion:
*   vid = -165, -155, -5, +5, +155, +165 mV  ->  f2 f1 f0 = 000, 001, 001, 011, 011, 111
* Figures (schematic):
*   flash_errors  thermometer bits that differ from the expected ones, read 45 ns after each
*                 strobe's rise (while held), over the six conversions
*   flash_fj      energy a conversion from vdda (three comparators), over the six conversions
vda vdda 0 {vdd}
vdd vddd 0 {vddd}
vrp vrp0 0 0.76
vrn vrn0 0 0.44
vcm vcm0 0 0.60
rrp vrp0 vrefp 10
rrn vrn0 vrefn 10
rcm vcm0 vcm 10
xref vrefp vrefn vcm t0 t1 t2 t3 t4 0 refnet
.param vcmi={vdd < 1.17 ? 0.6+0.0 : (vdd > 1.23 ? 0.6+0.0 : 0.6+0.0)}
.param v0=-0.165 v1=-0.155 v2=-0.005 v3=0.005 v4=0.155 v5=0.165
vsp sp 0 pwl(0 {vcmi+v0/2} 102n {vcmi+v0/2} 102.5n {vcmi+v1/2} 202n {vcmi+v1/2} 202.5n {vcmi+v2/2}
+ 302n {vcmi+v2/2} 302.5n {vcmi+v3/2} 402n {vcmi+v3/2} 402.5n {vcmi+v4/2} 502n {vcmi+v4/2} 502.5n {vcmi+v5/2})
vsn sn 0 pwl(0 {vcmi-v0/2} 102n {vcmi-v0/2} 102.5n {vcmi-v1/2} 202n {vcmi-v1/2} 202.5n {vcmi-v2/2}
+ 302n {vcmi-v2/2} 302.5n {vcmi-v3/2} 402n {vcmi-v3/2} 402.5n {vcmi-v4/2} 502n {vcmi-v4/2} 502.5n {vcmi-v5/2})
rsp sp inp 1k
rsn sn inn 1k
csp inp 0 0.6p
csn inn 0 0.6p
vst stl 0 pulse(0 {vddd} 43.75n 100p 100p 6.15n 100n)
xds stl strobe strobeb vddd 0 drv n=1
xdut inp inn t0 t1 t2 t3 t4 strobe f0 f1 f2 vdda 0 flash2
* loads: logic bridge and wire
cf0 f0 0 5f
cf1 f1 0 5f
cf2 f2 0 5f
* power-on: every comparator latch reads q = 0, qb = 1
.ic v(f0)=0 v(xdut.f0b)=1.2 v(f1)=0 v(xdut.f1b)=1.2
+ v(f2)=0 v(xdut.f2b)=1.2
* trtol 1 (ngspice's default is 7): the one simulator aid (R16). PSP through OSDI has no voltage
* limiting, and a large step through a StrongARM's regeneration threw the first Newton iterate
* volts off; docs/failures/vrefp_timestep.md gives the runs with trtol 7, 1 and 0.1
.option method=gear reltol=1e-4 trtol=1
.save v(strobe) v(f0) v(f1) v(f2) v(vdda) i(vda)
.tran 0.1n 600n
.control
run
meas tran vsa find v(vdda) at=1n
let vha = vsa/2
let e0 = 0*vector(6)
let e1 = 0*vector(6)
let e2 = 0*vector(6)
let e0[1] = 1
let e0[2] = 1
let e0[3] = 1
let e0[4] = 1
let e0[5] = 1
let e1[3] = 1
let e1[4] = 1
let e1[5] = 1
let e2[5] = 1
let nerr = 0
let k = 0
while k lt 6
  let tr = k*100n + 88.75n
  meas tran b0 find v(f0) at=$&tr
  meas tran b1 find v(f1) at=$&tr
  meas tran b2 find v(f2) at=$&tr
  let nerr = nerr + ((b0 gt vha) ne e0[k]) + ((b1 gt vha) ne e1[k]) + ((b2 gt vha) ne e2[k])
  let x0 = b0 gt vha
  let x1 = b1 gt vha
  let x2 = b2 gt vha
  echo "conversion $&k f2 f1 f0 = $&x2 $&x1 $&x0"
  let k = k + 1
end
meas tran qa integ i(vda) from=0n to=600n
let efj = -qa*vsa/6*1e15
echo "flash_errors = $&nerr"
echo "flash_fj = $&efj"
.endc
.end
