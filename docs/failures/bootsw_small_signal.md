# stab and noise benches: bootsw has no DC operating point for .ac and .noise

Seen: the bootstrapped switch's gate is set by the charge on its boost capacitor; a DC operating
point (which opens every capacitor) leaves that gate undefined or at ground, so a closed bootsw
can come out open in .ac or .noise.
Fix (interim): stab and noise use tgate cells with wide devices (wn = 4 um, wp = 8 um) for x_o,
x_e, f_e, br and the sampling switch. At tt a tgate conducts at these levels; at slow_cold it
does not represent the bootstrapped switch (review R2, R3). Still open: operate the bootsw at its
on-state from a transient-derived state, or a bootsw-equivalent on-state for small-signal runs.

Later (review R15): stab and noise hold each switch as drawn. A closed bootsw or bootsw2 keeps its
cell, its en line high, and the bench holds its switch NMOS's gate (node g inside the cell) at
the boosted level, its input level + vdd, with a B source; the cell's other nodes then have a DC
operating point (cb at the input through mb, ct at g through mon). Open switches keep their gates
off as drawn. The decks need 1 TOhm DC paths on every node (rshunt) for the powered-down OTA's
inner nodes and the floating plates behind open switches, or the operating point fails.
