# ota_tel: replica current ratio off by 30 %

Seen: first cut: ib = 10 uA into the vcmi replica, main tail sized 10x: main current 131 uA, not
100 uA (tt, schematic).
Cause: the replica devices were narrower than the main ones (0.8 um against 8 um), and the kit's
NMOS threshold depends on width (narrow-width effect in PSP), so equal Vgs did not give equal
current density.
Fix: every replica is one finger of exactly the main device's finger width (input 3.2 um, NMOS
cascode 4 um, PMOS cascode 6 um, PMOS load 8 um); the main devices are 6 fingers. The main
current is now 2 x 53 uA from 9.4 uA of replica current (the replica diode sits at a larger Vds
than the main input; accepted).
