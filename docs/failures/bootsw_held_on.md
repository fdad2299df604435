# A bootstrapped switch held closed never boosts

Seen: settle at tt (schematic, first cut, full rate): the stage-1 residue crept towards its
value at the end of amplification (0.362 V for 0.320 V ideal at the even caps' opening, still
moving), and the summing node (OTA_o input) sat 0.1 to 0.2 V away from the odd caps' top plates.

Cause: x_o was a bootsw. At full rate x_o is closed for the whole mode, so its boost cap never
sees the off phase that charges it to vdda; its gate was never lifted, and the switch conducted
weakly. The same holds for br, which is closed through the whole half-rate mode.

Fix: switches that stay closed for a whole mode are static. x_o and x_e (both sides at vcmi, about
0.375 V) and the top-plate sampling switches (vcmi) became plain NMOS with their gates at vddd;
br (at about 0.6 V, outside the loop) became a wide transmission gate. br at slow_cold is open
(signoff/pending): a designer's alternative is to close br in phase 3 only, so that it has an off
phase in each conversion and can be bootstrapped.
