# StrongARM set latch lost its ratio at slow_cold (sub-ADC read D = 0 every time)

Seen: benches/decide.sp at slow_cold, first cut of the 17-device ip/strongarm.sp (schematic):
d_errors = 4, d_hi and d_lo never high, although the StrongARM core decided in 0.52 ns. At tt
the same circuit passed.

Cause: the output latch is ratioed: the set PMOS (0.4u x 0.13u, gate on om/op) must overpower the
hold inverter's pull-down (then 0.3u x 0.5u) and, through the sub-ADC's transparent latch, that
latch's keeper (then 0.15u x 1u). At ss and -20 C the PMOS is the weaker device, and hi stopped
at 0.37 V with the keeper pulling d_hi to 0.26 V.

Fix: hold pull-down 0.2u x 1u and keeper 0.15u x 2u (the set PMOS kept at 0.4u, see
strongarm-set-latch-anti-memory.md for why not larger). decide then passes at slow_cold and tt
(figures in the report of this change), and the fight current is gone from the energy
(slow_cold 266 fJ a conversion instead of 485).
