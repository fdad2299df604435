decide: 1.5-bit sub-ADC decision time and code/DAC agreement [R7]
* One subadc15 on the refnet ladder (thp = t3, thn = t1: thresholds +-80 mV differential), its
* strobe and amp from drv buffers fed by 100 ps logic edges, at the plan's full-rate timing:
* conversion period 100 ns, strobe high at ticks [7, 16) (43.75 to 100 ns, as the logic holds it:
* from sa's fall to the amplify line's fall), amp high at [9, 16) (56.25 to 100 ns). The input comes through 1 kOhm a side onto 0.6 pF (a stage's sampled
* bottom plates, Cs + Cf = 8 units a side) and steps at the start of each conversion, CM 0.60 V, differential vid:
*   k  vid                 expected D   purpose
*   0  +80 mV + 10 uV      (either)     hi comparator decision time, 10 uV above its threshold
*   1  +80 mV - 10 uV      (either)     ... 10 uV below
*   2  +80 mV + 3 mV       +1           a few mV from it
*   3  +80 mV - 3 mV        0
*   4  -80 mV - 10 uV      (either)     lo comparator, 10 uV below its threshold
*   5  -80 mV + 10 uV      (either)
*   6  -80 mV - 3 mV       -1
*   7  -80 mV + 3 mV        0
*   8  +0.30 V             +1           full-scale ends, and a change of D every conversion
*   9  -0.30 V             -1
* The selects drive 40 fF each (switch gates); d_hi/d_lo drive 5 fF (logic bridge, wire).
* Figures (schematic):
*   t_decide_ns        worst time from the strobe's rise (at the sub-ADC's pin, vddd/2) until the
*                      deciding comparator's StrongARM outputs om/op are vdd/2 apart (its set
*                      PMOS then on; the output latch adds about 0.05 ns), over conversions 0 to 9;
*                      it includes the sub-ADC's kickback delay (subadc15.sp). Each conversion's
*                      measure starts from a sentinel; if any fails, no figure is printed.
*   code_dac_mismatch  1 if in any amp phase the latched d_hi/d_lo differ from the select that
*                      was on (sh, sl, sz, sampled early and late in the phase and checked for
*                      glitches), or if d_hi/d_lo change within the phase; else 0
*   d_errors           conversions 2, 3, 6, 7, 8, 9 whose latched D is not the expected one
*   e_subadc_fj        energy a conversion from vdda and vddd (two comparators, latches, selects)
vda vdda 0 {vdd}
vdd vddd 0 {vddd}
* references from the bench through 10 Ohm
vrp vrp0 0 0.76
vrn vrn0 0 0.44
vcm vcm0 0 0.60
rrp vrp0 vrefp 10
rrn vrn0 vrefn 10
rcm vcm0 vcm 10
xref vrefp vrefn vcm t0 t1 t2 t3 t4 0 refnet
* input: vid per conversion, steps at 2 ns into each conversion with 0.5 ns edges
.param vcmi=0.6
.param v0=0.08001 v1=0.07999 v2=0.083 v3=0.077 v4=-0.08001 v5=-0.07999 v6=-0.083 v7=-0.077 v8=0.30 v9=-0.30
vsp sp 0 pwl(0 {vcmi+v0/2} 102n {vcmi+v0/2} 102.5n {vcmi+v1/2} 202n {vcmi+v1/2} 202.5n {vcmi+v2/2}
+ 302n {vcmi+v2/2} 302.5n {vcmi+v3/2} 402n {vcmi+v3/2} 402.5n {vcmi+v4/2} 502n {vcmi+v4/2} 502.5n {vcmi+v5/2}
+ 602n {vcmi+v5/2} 602.5n {vcmi+v6/2} 702n {vcmi+v6/2} 702.5n {vcmi+v7/2} 802n {vcmi+v7/2} 802.5n {vcmi+v8/2}
+ 902n {vcmi+v8/2} 902.5n {vcmi+v9/2})
vsn sn 0 pwl(0 {vcmi-v0/2} 102n {vcmi-v0/2} 102.5n {vcmi-v1/2} 202n {vcmi-v1/2} 202.5n {vcmi-v2/2}
+ 302n {vcmi-v2/2} 302.5n {vcmi-v3/2} 402n {vcmi-v3/2} 402.5n {vcmi-v4/2} 502n {vcmi-v4/2} 502.5n {vcmi-v5/2}
+ 602n {vcmi-v5/2} 602.5n {vcmi-v6/2} 702n {vcmi-v6/2} 702.5n {vcmi-v7/2} 802n {vcmi-v7/2} 802.5n {vcmi-v8/2}
+ 902n {vcmi-v8/2} 902.5n {vcmi-v9/2})
rsp sp inp 1k
rsn sn inn 1k
csp inp 0 0.6p
csn inn 0 0.6p
* logic edges (100 ps, as from the logic's bridge) into drv buffers
vst stl 0 pulse(0 {vddd} 43.75n 100p 100p 56.15n 100n)
vam aml 0 pulse(0 {vddd} 56.25n 100p 100p 43.65n 100n)
xds stl strobe strobeb vddd 0 drv n=1
xda aml amp ampb vddd 0 drv n=1
* the sub-ADC under test
xdut inp inn t3 t1 strobe amp d_hi d_lo sh shb sl slb sz szb vdda 0 vddd subadc15
* loads: 40 fF of switch gates on each select, 5 fF on each decision
csh sh 0 40f
cshb shb 0 40f
csl sl 0 40f
cslb slb 0 40f
csz sz 0 40f
cszb szb 0 40f
cdh d_hi 0 5f
cdl d_lo 0 5f
* power-on: comparators read hi = 0 and lo = 0 (D = 0); the latches follow while amp is low
.ic v(xdut.hi)=0 v(xdut.hib)=1.2 v(xdut.lob)=1.2 v(xdut.lo)=0
* trtol 1 (ngspice's default is 7): the one simulator aid (R16). PSP through OSDI has no voltage
* limiting, and a large step through a StrongARM's regeneration threw the first Newton iterate
* volts off; docs/failures/vrefp_timestep.md gives the runs with trtol 7, 1 and 0.1
.option method=gear reltol=1e-4 trtol=1
.save v(strobe) v(amp) v(d_hi) v(d_lo) v(sh) v(shb) v(sl) v(slb) v(sz) v(szb) v(vdda) v(vddd)
+ v(xdut.hi) v(xdut.hib) v(xdut.lo) v(xdut.lob) i(vda) i(vdd)
+ v(xdut.xh.om) v(xdut.xh.op) v(xdut.xl.om) v(xdut.xl.op) v(xdut.sd)
.tran 0.1n 1000n
.control
run
let nbad = 0
let tlast = time[length(time) - 1]
if tlast lt 999.9e-9
  echo "decide: the run stopped at $&tlast s"
  let nbad = 1
end
meas tran vsa find v(vdda) at=1n
meas tran vsd find v(vddd) at=1n
let vha = vsa/2
let vhd = vsd/2
* deciding comparator a conversion: xh for 0..3 and 8, 9; xl for 4..7
let dech = abs(v(xdut.xh.om) - v(xdut.xh.op))
let decl = abs(v(xdut.xl.om) - v(xdut.xl.op))
let tworst = 0
let k = 0
while k lt 10
  let ts = k*100n + 40n
  let tdk = 1
  if (k gt 3) and (k lt 8)
    meas tran tdk trig v(strobe) val=$&vhd rise=1 td=$&ts targ decl val=$&vha rise=1 td=$&ts
  else
    meas tran tdk trig v(strobe) val=$&vhd rise=1 td=$&ts targ dech val=$&vha rise=1 td=$&ts
  end
  if tdk gt 0.5
    let nbad = nbad + 1
    echo "conversion $&k: decision time not measured"
  else
    let tdn = tdk*1e9
    echo "conversion $&k decision time $&tdn ns"
    if tdn gt tworst
      let tworst = tdn
    end
  end
  let k = k + 1
end
* kickback delay: strobe at the pin to the comparators' clock inside the sub-ADC (vddd/2 each)
let tkd = 1
meas tran tkd trig v(strobe) val=$&vhd rise=1 td=40n targ v(xdut.sd) val=$&vhd rise=1 td=40n
echo "kickback delay (strobe pin to comparator clock) $&tkd s"
* code/DAC agreement: in each amp phase sample the bits and selects early (1.5 ns after amp's
* rise) and late (0.5 ns before its fall); look for select glitches in the first 3 ns
let mism = 0
let derr = 0
let k = 0
while k lt 10
  let te = k*100n + 56.25n + 1.5n
  let tl = k*100n + 99.5n
  let tg0 = k*100n + 56.0n
  let tg1 = k*100n + 59.25n
  meas tran dhe find v(d_hi) at=$&te
  meas tran dle find v(d_lo) at=$&te
  meas tran dhl find v(d_hi) at=$&tl
  meas tran dll find v(d_lo) at=$&tl
  meas tran she find v(sh) at=$&te
  meas tran sle find v(sl) at=$&te
  meas tran sze find v(sz) at=$&te
  meas tran shl find v(sh) at=$&tl
  meas tran sll find v(sl) at=$&tl
  meas tran szl find v(sz) at=$&tl
  meas tran shbl find v(shb) at=$&tl
  meas tran slbl find v(slb) at=$&tl
  meas tran szbl find v(szb) at=$&tl
  meas tran shm max v(sh) from=$&tg0 to=$&tg1
  meas tran slm max v(sl) from=$&tg0 to=$&tg1
  meas tran szm max v(sz) from=$&tg0 to=$&tg1
  let bh = dhe gt vhd
  let bl = dle gt vhd
  let bz = (1 - bh)*(1 - bl)
  let bad = (bh ne (dhl gt vhd)) + (bl ne (dll gt vhd))
  let bad = bad + (bh ne (she gt vhd)) + (bl ne (sle gt vhd)) + (bz ne (sze gt vhd))
  let bad = bad + (bh ne (shl gt vhd)) + (bl ne (sll gt vhd)) + (bz ne (szl gt vhd))
  let bad = bad + (bh ne (shbl lt vhd)) + (bl ne (slbl lt vhd)) + (bz ne (szbl lt vhd))
  let bad = bad + (bh lt 0.5)*(shm gt vhd) + (bl lt 0.5)*(slm gt vhd) + (bz lt 0.5)*(szm gt vhd)
  if bad gt 0
    let mism = 1
  end
  let dk = bh - bl
  echo "conversion $&k D = $&dk (d_hi $&bh d_lo $&bl) select faults $&bad"
  let k = k + 1
end
* expected D of the conversions a few mV or more from a threshold
let dexp = 0*vector(10)
let dexp[2] = 1
let dexp[6] = -1
let dexp[8] = 1
let dexp[9] = -1
foreach kk 2 3 6 7 8 9
  let te = $kk*100n + 57.75n
  meas tran dhx find v(d_hi) at=$&te
  meas tran dlx find v(d_lo) at=$&te
  let dk = (dhx gt vhd) - (dlx gt vhd)
  if dk ne dexp[$kk]
    let derr = derr + 1
  end
end
* energy a conversion over conversions 1 to 9 (from the analog and digital supplies)
meas tran qa integ i(vda) from=100n to=1000n
meas tran qd integ i(vdd) from=100n to=1000n
let efj = -(qa*vsa + qd*vsd)/9*1e15
if nbad gt 0
  echo "decide: $&nbad measures failed; no figure printed"
else
  echo "t_decide_ns = $&tworst"
  echo "code_dac_mismatch = $&mism"
  echo "d_errors = $&derr"
  echo "e_subadc_fj = $&efj"
end
.endc
.end
