# 'Timestep too small', trouble at vrefp

Seen: settle (at every corner), the convert segments and the power run stopped with "Timestep too
small ... trouble with node vrefp" (or "cause unrecorded" in the co-simulated runs), with gear
and with the trapezoidal method, at reltol 1e-3 and 1e-4, and with backward Euler.

Tried, on failing settle runs (schematic, copies outside the repository):
- the ladder's rppd replaced by ideal resistors: ran through in one case, stopped in another;
- the 7.5 pF MIM decaps on vrefp, vrefn and vcm replaced by ideal capacitors, or removed: ran
  through in one case; with them removed, settle still stopped at tt;
- reltol 1e-4: ran through in one case, stopped in others;
- the DAC's vrefp PMOS switches with their bulk on vrefp (own n-well) instead of vdda, or with an
  NMOS beside each: ran through the point where the same deck stopped at 76 ns.

Cause (as far as these runs show): the Newton iteration at vrefp, the node the bench drives
through 10 Ohm, failed while a vrefp PMOS switch, its well at vdda (0.44 V above its source),
conducted with almost no voltage across it.

Fix: the vrefp PMOS switches sit in an n-well tied to vrefp (ip/pair_core.sp). The reference
decaps stay out of refnet: fed by the bench through 10 Ohm, the references settle the DAC's charge
steps with a time constant near 20 ps without them (ip/refnet.sp).
