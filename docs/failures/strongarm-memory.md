# StrongARM repeated its last decision (memory through the output latch)

Seen: first cut of ip/strongarm.sp, standalone deck at tt with ideal sources: after one decision
the comparator kept giving the same answer for inputs of the other sign up to at least 10 mV
(schematic).

Cause: the output latch is cleared at clk's rise through its pass gate (so that an undecided
comparator stores q = qb = 0, R7). The latch node of the side that had decided last swings
1.2 V at that moment, and the step reached the StrongARM output om/op through the Miller
capacitance of the buffer in front of the latch, first as a charge-sharing dip and then as the
output's own fall, a few mV of differential at the start of evaluation, always in favour of the
previous decision. With the latch driven straight from om/op it was worse (the whole latch node
was on om/op).

Fix: two inverters a side between om/op and the latch's pass gate (the first one 0.4u/0.4u with a
low threshold, the second minimum), so the clear step is attenuated twice before it reaches the
StrongARM. The same deck then decides +-0.1 mV correctly in both orders of history.
