# 'Timestep too small' at the DAC's switching, trouble at vrefp

Seen: settle (fast_hot, in the stretched run, at an amplify line's rise) and the convert and
power runs (a few ns after an amplify line's rise) stopped with "Timestep too small ... trouble
with node vrefp" or "cause unrecorded"; with the trapezoidal method too, and with backward Euler.

Tried, on the failing settle run at fast_hot (schematic, copies outside the repository): the
same deck with the ladder's rppd replaced by ideal resistors ran through; with the MIM decaps
replaced by ideal capacitors it ran through; with reltol 1e-4 it ran through (but about 1.6
times slower); with the MIM decaps on vrefp, vrefn and vcm removed it ran through.

Cause (as far as these runs show): the 7.5 pF cap_cmim decaps on the bench-fed references
(each with the kit's 55 mOhm series resistance) beside the rppd ladder and the DAC switches make
the Newton iteration at vrefp fail at the DAC's current steps.

Fix: refnet has no decaps on vrefp, vrefn and vcm. They are fed by the bench through 10 Ohm, so
the DAC's charge steps settle with a time constant near 20 ps without them. The taps keep theirs.
