# StrongARM decided against its previous bit by more than 3 mV (set PMOS too large)

Seen: benches/decide.sp at tt, first cut of the 17-device ip/strongarm.sp with 0.8u x 0.13u set
PMOS (schematic): d_errors = 2. The -VR/4 comparator alternated its answer every conversion and
read -83 mV as above -80 mV and -77 mV as below.

Cause: the set PMOS gates are the only load on om/op. While om and op dip together at the start
of evaluation (to about 0.55 V) the set PMOS turn on, and the one whose drain is high (the side
that won last time) has its channel at the source potential along its whole length, so it shows
more gate capacitance than the one with its drain at 0. The last winner's output falls more
slowly: a few mV towards the opposite decision. The kick of the other comparator's fast decision
on the shared input (about 2 mV on vid) added to it.

Fix: set PMOS 0.4u x 0.13u (half the gate area): decide passes at tt with the 3 mV steps; the
10 uV conversions still alternate, which the redundancy takes. Keeping the set PMOS small is
also why the hold pull-down, not the set PMOS, was changed for slow_cold
(strongarm-set-latch-ratio.md).
