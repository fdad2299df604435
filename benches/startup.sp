* startup: bias_gen start-up from 0 V
* startup: bias_gen from every node at 0 V (uic), supply ramp 0 to vdd in 1 us.
* Prints t_start_us: the time from the ramp's start until every ib current stays within 2 % of
* its final value (worst of the six; each is printed too as t_start_us_ibK).
* Each ib feeds the OTA's bias input as ota_tel draws it: pin switch, the diode-connected input
* finger (vcmi) and its power-down switch (the equivalent replica of that input, pdb high).
* A 0 V source per line is the ammeter. A final current under 2 uA (nominal 10 uA) means the
* reference has not started: that line then prints nothing, nor does t_start_us. pdb_e follows the supply (even OTAs on).
vdd vdda 0 pwl(0 0 1u {vdd})
xb vdda 0 vdda q1 q2 q3 q4 q5 q6 bias_gen
.subckt ibload ib vdda vssa
xmi0 ib vdda vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmi1 vcmi vcmi rs vssa sg13_lv_nmos w=3.2u l=0.3u as=0.928p ad=0.928p ps=7.16u pd=7.16u
xmi2 rs vdda vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends ibload
va1 q1 i1 0
va2 q2 i2 0
va3 q3 i3 0
va4 q4 i4 0
va5 q5 i5 0
va6 q6 i6 0
xl1 i1 vdda 0 ibload
xl2 i2 vdda 0 ibload
xl3 i3 vdda 0 ibload
xl4 i4 vdda 0 ibload
xl5 i5 vdda 0 ibload
xl6 i6 vdda 0 ibload
* trtol 1 (ngspice's default is 7): the one simulator aid (R16). PSP through OSDI has no voltage
* limiting, and a large step through a StrongARM's regeneration threw the first Newton iterate
* volts off; docs/failures/vrefp_timestep.md gives the runs with trtol 7, 1 and 0.1
.option method=gear reltol=1e-4 trtol=1
.control
save i(va1) i(va2) i(va3) i(va4) i(va5) i(va6)
tran 5n 20u 0 20n uic
let worst = 0
let nok = 0
foreach k 1 2 3 4 5 6
  meas tran ifin$k avg i(va$k) from=18u to=20u
  if abs(ifin$k) > 2u
  let e$k = abs(i(va$k)/ifin$k - 1)
  let tk = -1
  meas tran tk when e$k=0.02 cross=last
  if tk > 0
    let nok = nok + 1
    let tku = tk*1e6
    echo "t_start_us_ib$k = $&tku"
    if tku > worst
      let worst = tku
    end
  end
  end
end
if nok = 6
  echo "t_start_us = $&worst"
end
.endc
.end
