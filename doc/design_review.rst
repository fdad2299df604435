Design review cases that held for the plan
==========================================

Cases found by reading the plan and the specification, each checked with the shortest
simulation that shows it, and what was done.

1. Start-up shown only from a fast supply ramp
----------------------------------------------

The only start-up bench (``startup``, the locked row ``t_start_us``) starts every node at 0 V and
ramps the supply in 1 us. The lagging PMOS mirror gates then push current into the loop, so the
bench can pass with a start-up branch that is dead or weak; on a real supply ramp of milliseconds
that current is of the order of leakage and the loop may stay at zero current, leaving every OTA
unbiased.

Held for the plan. The bench ``startup_hold`` (benches/startup_hold.sp) adds two rows at every
corner: ``startup_zero`` starts at full vdd in the zero-current state (PMOS mirror gates at vdd,
NMOS gates at 0 V, by initial conditions) and ``startup_ramp`` ramps the supply over 10 ms; each
must bring every reference within 2% inside 5 us. Results (schematic): t_zero_us 0.323 (tt),
0.379 (slow_cold), 0.321 (fast_hot); t_ramp_us 0 at all three (the references are settled when
the ramp ends).

What a run outside CI showed: with the start-up device's drain tied to its source in a copy of
ip/bias_gen.sp (start-up dead), the loop still left the zero-current state in 1.6 us at tt, from
the kit's sub-threshold leakage alone, so the rows passed. These rows therefore show start-up of
this design, but at tt they do not tell a dead start-up branch from a working one; whether the
zero-current state is held at slow_cold, where leakage is least, has not been run yet.
