# StrongARM energy above 100 fJ a decision

Seen: first cut of ip/strongarm.sp (4u x 0.3u inputs, six-inverter clock chain, 1u latch devices,
1u/0.5u output inverters), standalone deck at tt: 155 fJ a decision (schematic), against a
budget of 100 fJ.

Cause: a split-supply deck showed the clock chain (six inverters, clock and its complement for
eight pass gates) at 53 fJ, the output latches at 34 fJ (the clear at every clk rise toggles
q or qb every decision) and the StrongARM core at 68 fJ.

Fix (partial): four-inverter chain with a smaller last stage, 0.7u latch devices, 0.4u reset
devices, 2u tail, 3u x 0.4u inputs, 0.6u/0.3u output inverters: 108 fJ a decision with 5 fF on q
and qb (core 55, chain 30, latches 24). Still 8 % over: open. Next steps: a clocked-inverter
(C2MOS) latch with one clock phase instead of two pass gates, and minimum q/qb inverters where
the load is one gate.

Update (17-device strongarm, set latch, no clock chain): 71 fJ a decision in the same kind of
standalone deck (3u x 0.4u inputs, 5 fF on q and qb, decisions alternating at +-0.1 mV, clk from an
ideal source; tt, schematic). The clk gate load (tail and two reset PMOS) is now on the strobe
driver. Closed.
