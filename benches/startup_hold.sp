* startup_hold: bias_gen start-up from the zero-current state
* startup_hold: bias_gen start-up from the zero-current state, two cases side by side (review case).
* A) Full vdd from t = 0 with the loop held off by .ic (PMOS mirror gate vbp at vdd, NMOS gate vbn
*    and the start-up node su at 0 V, every other node at 0 V, uic): prints t_zero_us, the time
*    until every ib stays within 2 % of its final value.
* B) Supply ramp 0 to vdd in 10 ms from all nodes at 0 V: prints t_ramp_us, the time from the
*    ramp's end until every ib stays within 2 % (0 if they already are at the ramp's end).
* A reference whose final current is under 2 uA (nominal 10 uA) has not started: the deck then
* prints nothing for that case, so a dead or too weak start-up circuit fails both figures.
* Each ib feeds the OTA's bias input replica as in the startup bench; 0 V sources are ammeters.
vdda vda 0 {vdd}
vddb vdb 0 pwl(0 0 10m {vdd})
xba vda 0 vda qa1 qa2 qa3 qa4 qa5 qa6 bias_gen
xbb vdb 0 vdb qb1 qb2 qb3 qb4 qb5 qb6 bias_gen
.ic v(xba.vbp)={vdd} v(xba.vbn)=0 v(xba.su)=0
.subckt ibload ib vdda vssa
xmi0 ib vdda vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmi1 vcmi vcmi rs vssa sg13_lv_nmos w=3.2u l=0.3u as=0.928p ad=0.928p ps=7.16u pd=7.16u
xmi2 rs vdda vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends ibload
vaa1 qa1 ia1 0
xla1 ia1 vda 0 ibload
vaa2 qa2 ia2 0
xla2 ia2 vda 0 ibload
vaa3 qa3 ia3 0
xla3 ia3 vda 0 ibload
vaa4 qa4 ia4 0
xla4 ia4 vda 0 ibload
vaa5 qa5 ia5 0
xla5 ia5 vda 0 ibload
vaa6 qa6 ia6 0
xla6 ia6 vda 0 ibload
vab1 qb1 ib1 0
xlb1 ib1 vdb 0 ibload
vab2 qb2 ib2 0
xlb2 ib2 vdb 0 ibload
vab3 qb3 ib3 0
xlb3 ib3 vdb 0 ibload
vab4 qb4 ib4 0
xlb4 ib4 vdb 0 ibload
vab5 qb5 ib5 0
xlb5 ib5 vdb 0 ibload
vab6 qb6 ib6 0
xlb6 ib6 vdb 0 ibload
* trtol 1 (ngspice's default is 7): the one simulator aid (R16). PSP through OSDI has no voltage
* limiting, and a large step through a StrongARM's regeneration threw the first Newton iterate
* volts off; docs/failures/vrefp_timestep.md gives the runs with trtol 7, 1 and 0.1
.option method=gear reltol=1e-4 trtol=1
.control
save i(vaa1) i(vaa2) i(vaa3) i(vaa4) i(vaa5) i(vaa6) i(vab1) i(vab2) i(vab3) i(vab4) i(vab5) i(vab6)
tran 10n 10.03m 0 2u uic
* ---- case A: from the held zero-current state at full vdd
let worst = 0
let nok = 0
foreach k 1 2 3 4 5 6
  meas tran ifa$k avg i(vaa$k) from=10.01m to=10.03m
  if abs(ifa$k) > 2u
    let e$k = abs(i(vaa$k)/ifa$k - 1)
    let tk = -1
    meas tran tk when e$k=0.02 cross=last
    if tk > 0
      let nok = nok + 1
      let tku = tk*1e6
      echo "t_zero_us_ib$k = $&tku"
      if tku > worst
        let worst = tku
      end
    end
  end
end
if nok = 6
  echo "t_zero_us = $&worst"
end
* ---- case B: 10 ms supply ramp, time counted from the ramp's end
let worst = 0
let nok = 0
foreach k 1 2 3 4 5 6
  meas tran ifb$k avg i(vab$k) from=10.01m to=10.03m
  if abs(ifb$k) > 2u
    let f$k = abs(i(vab$k)/ifb$k - 1)
    let tk = -1
    meas tran tk when f$k=0.02 cross=last
    if tk > 0
      let nok = nok + 1
      let tku = (tk - 10m)*1e6
      if tku < 0
        let tku = 0
      end
      echo "t_ramp_us_ib$k = $&tku"
      if tku > worst
        let worst = tku
      end
    end
  end
end
if nok = 6
  echo "t_ramp_us = $&worst"
end
.endc
.end
