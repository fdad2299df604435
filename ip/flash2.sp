* flash2: 2-bit back-end flash on the last stage's residue
*
* Three differential-difference StrongARMs strobed together by `strobe`:
*   x0: -VR/2 (refp = t0 0.52, refn = t4 0.68: threshold -160 mV) -> f0 = above -VR/2
*   x1:  0    (refp = refn = t2 0.60)                              -> f1 = above 0
*   x2: +VR/2 (refp = t4, refn = t0: threshold +160 mV)            -> f2 = above +VR/2
* f2 f1 f0 is a thermometer code, held from the strobe's rise (plus the decision time) until the
* next rise: each StrongARM's output latch holds while the strobe is low (see strongarm.sp).
* An undecided comparator reads 0 (its latch stores q = qb = 0): within 1 mV of a threshold.
* Offset: no redundancy behind the flash, budget 16 mV at 3 sigma with CM shifts included, so
* the input pairs are 8u x 0.5u (4 um2: sigma(dVT) 1.95 mV a device, about 3.9 mV at the input
* from the four devices; the latch adds a little). Input capacitance about 25 fF a terminal and
* comparator: the last OTA sees about 75 fF a side from the flash.
* The ladder CM (0.60 V) must equal the residue CM: a CM difference moves the +-VR/2 thresholds by
* 1.3 to 2 times that difference (the references and the signal see unequal overdrives).
.subckt flash2 inp inn t0 t1 t2 t3 t4 strobe f0 f1 f2 vdda vssa
x0 inp inn t0 t4 strobe f0 f0b vdda vssa strongarm win=8u lin=0.5u
x1 inp inn t2 t2 strobe f1 f1b vdda vssa strongarm win=8u lin=0.5u
x2 inp inn t4 t0 strobe f2 f2b vdda vssa strongarm win=8u lin=0.5u
* wire loads: outputs run about 30 um to the logic's bridge
cw0 f0 vssa 3f
cw1 f1 vssa 3f
cw2 f2 vssa 3f
.ends flash2
