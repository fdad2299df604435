ron: on-resistance of the bootstrapped switch over the signal range (review R3)
* bootsw w = 4 um (the input sampling switch), its driving side a held at levels from 0.44 to
* 0.76 V (the 0.6 Vpp differential input, CM 0.6 V, each side +-0.16 V), 10 uA pushed from b to a
* through the closed switch after one off phase that charges the boost cap (20 ns, then on;
* the current from 21 ns).
* Prints ron_ohm at each level and ron_spread_ohm (largest - smallest), the figure R3 bounds at
* 300 ohm at slow_cold.
.include ip/drv.sp
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en0 0 pulse(0 {vddd} 20n 100p 100p 1u 2u)
xd en0 en enb vddd 0 drv n=2
va1 a1 0 0.44
va2 a2 0 0.52
va3 a3 0 0.60
va4 a4 0 0.68
va5 a5 0 0.76
xs1 a1 b1 en enb vdda 0 bootsw w=4u
xs2 a2 b2 en enb vdda 0 bootsw w=4u
xs3 a3 b3 en enb vdda 0 bootsw w=4u
xs4 a4 b4 en enb vdda 0 bootsw w=4u
xs5 a5 b5 en enb vdda 0 bootsw w=4u
* 10 uA into b, and the sampling cap the switch sees (0.3 pF) so that b has a time constant.
* The current starts 1 ns after the switch closes: a source on b while the switch is open drove
* b to 5.7 V in the operating point, and the switch then drained its boost cap pulling b down, so
* the bench read about 0.1 V less boost than a sampling tick does
* (docs/failures/bootstrap_boost_bcs.md). b rests at a through the open switch's leakage.
i1 0 b1 pulse(0 10u 21n 100p 100p 1u 2u)
i2 0 b2 pulse(0 10u 21n 100p 100p 1u 2u)
i3 0 b3 pulse(0 10u 21n 100p 100p 1u 2u)
i4 0 b4 pulse(0 10u 21n 100p 100p 1u 2u)
i5 0 b5 pulse(0 10u 21n 100p 100p 1u 2u)
c1 b1 0 0.3p
c2 b2 0 0.3p
c3 b3 0 0.3p
c4 b4 0 0.3p
c5 b5 0 0.3p
* trtol 1 (ngspice's default is 7): the one simulator aid (R16). PSP through OSDI has no voltage
* limiting, and a large step through a StrongARM's regeneration threw the first Newton iterate
* volts off; docs/failures/vrefp_timestep.md gives the runs with trtol 7, 1 and 0.1
.option method=gear reltol=1e-4 trtol=1
.control
tran 0.1n 100n
let rmin = 1e9
let rmax = 0
let k = 1
while k <= 5
  unlet m
  meas tran m find v(b{$&k}) at=90n
  let r = (m - v(a{$&k})[0]) / 10e-6
  echo "ron_ohm_a$&k = $&r"
  if r < rmin
    let rmin = r
  end
  if r > rmax
    let rmax = r
  end
  let k = k + 1
end
let sp = rmax - rmin
echo "ron_max_ohm = $&rmax"
echo "ron_spread_ohm = $&sp"
.endc
.end
