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

Later: with the well fix, settle still stopped at every corner (tt at 0.75 us, slow_cold at
0.21 us, fast_hot at 1.15 us) and two of the four full-rate convert segments stopped about 110 ns
into their power-up. Every one of these runs starts from all nodes at 0 V (uic: ngspice finds no
DC operating point for the switched circuit). Ramping every source up over the first 200 ns
(ngspice's ramptime option) did not move these stops (the same failing runs stopped at the same
times); the benches keep it, and it changes nothing else once the ramp is over.

Open: the cause is not found. The stops fall at switching events (an amplify line's rise, the
sampling switches' opening) and move with any change of the circuit or the options, which points
to a node whose Newton iteration is decided by a small conductance (vrefp behind the bench's
10 Ohm, with no capacitance of its own now) rather than to one device. Settle, the convert records
and the power run are listed in signoff/pending with this reason.

Work-round in the convert bench (not a fix): benches/convert_seg.py runs a stopped segment again
with the largest step cut from 2 ns to 0.5 ns, then with the trapezoidal method. In the
convert_full run at tt (schematic) three of the four segments stopped with the first setting and
all three finished with the second; the record gave SNDR 48.94 dB. settle is one plain deck with
two long runs and has no such second try: it stays open.
