# chain_cm: the six-stage chain stops with 'timestep too small' at vrefp (R16)

Seen: benches/chain_cm.sp (three stage_pair cells from pulse-source phases, full rate, uic from
0 V, gear, reltol 1e-3, KLU, largest step 2 ns, schematic with the R13 replica): 'Timestep too
small ... trouble with node "vrefp"' at 1.95 us (tt) and 0.80 us (fast_hot) of its 2.95 us.
With `.option rshunt=1e10` the tt run stopped at 0.60 us; with 7.5 pF on vrefp, vrefn and vcm on
the chip side of the bench's 10 Ohm it stopped at 0.10 us (KLU and the default solver alike).

Cause: not found here; it is the open review item R16 (docs/failures/vrefp_timestep.md): a
Newton failure at a switching event, which moves with any change of circuit or options.

With the trapezoidal method (reltol 1e-3, KLU, no aid) the tt run went to 2.90 us of 2.95 us and
then stopped the same way. Its readings show a second problem: from 0 V the chain's CMs had not
settled after 27 conversions (stage 1 -1.9 mV and still falling by 13 % a conversion, stage 4
+28 mV, stage 6 +45 mV, each still moving by 1 to 6 mV a conversion), so the deck needs about 40
conversions of warm-up (now nw = 40, 4.9 us). A warm start (.ic on outputs, cmc, vbcm and the
refresh caps at their steady values) made it worse: every CM fell to -0.3 to -0.6 V and the run
stopped at 0.40 us, with or without the source ramp.

Fix: none yet. The deck prints no figure when its run stops short (it checks the last time
point and each reading starts from a sentinel), so the rows that take their CM from it
(flash, ota_margins) still run at 0.6 V.
