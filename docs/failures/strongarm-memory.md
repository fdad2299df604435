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

Update (17-device strongarm): the clocked output latches, their clear at clk's rise and the two
buffer inverters a side are gone. The output is now a set latch (set PMOS gated by om/op, weak
cross-coupled hold inverters), with no clear step to kick om/op. What remains of this failure is
the state dependence of the set PMOS gate capacitance, which pushes towards the opposite bit; it
is kept below the decide bench's 3 mV steps by sizing (strongarm-set-latch-anti-memory.md). A
standalone deck (ideal sources, tt, schematic) decides -0.5 uV right after +25 mV and +0.5 uV right
after -25 mV. An undecided comparator now shows its previous bit instead of q = qb = 0; the sub-ADC
latches the bit once at amp's rise and takes the code and the DAC selects from it, so R7 holds.
