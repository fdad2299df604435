# bias_gen: core current 3.4x the target

Seen: first cut, R from the weak-inversion formula I = n Ut ln(4) / R (9 kOhm for 5 uA):
17 uA a branch at tt (schematic).
Cause: with L = 2 um and W = 2 um the core runs in moderate inversion at 5 uA, where the PTAT
voltage on R is larger than n Ut ln(4).
Fix: R set by simulation: rppd w = 0.5 um, l = 37 um (about 19 kOhm) gives 10.3 uA an output.
