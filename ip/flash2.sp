* flash2: 2-bit back-end flash on the last stage's residue (three StrongARMs and a kick dummy, 59 devices)
*
* Three differential-difference StrongARMs strobed together by `strobe`:
*   x0: -VR/2 (refp = t0 0.52, refn = t4 0.68: threshold -160 mV) -> f0 = above -VR/2
*   x1:  0    (refp = refn = t2 0.60)                              -> f1 = above 0
*   x2: +VR/2 (refp = t4, refn = t0: threshold +160 mV)            -> f2 = above +VR/2
* f2 f1 f0 is a thermometer code, held from the strobe's rise (plus the decision time) until the
* next rise: each StrongARM's set latch holds while the strobe is low (see strongarm.sp).
* A comparator that has not decided yet still shows its previous bit: only within microvolts of
* a threshold, where either bit is one LSB of the flash's own rounding.
* Offset: no redundancy behind the flash, budget 16 mV at 3 sigma with CM shifts included. Input
* devices 8u x 0.5u (4 um2: sigma(dVT) 1.95 mV a device, about 3.9 mV at the input from the
* four; the latch adds about 1.6 mV, strongarm.sp): 4.2 to 5.1 mV a comparator over 8 draws in the
* thresholds bench (tt). Larger inputs do not pay: after a decision every input device is in
* triode with its whole channel, and that charge, different on inp and inn, moved the other
* comparators' thresholds (16u x 1u: flash error 10.5 mV, sub-ADC 16.5 mV with no mismatch;
* docs/failures/flash-kick-area.md). Input capacitance a terminal and comparator
* (ac at 0.6 V, tt): 10.4 fF with the strobe low, 49 fF once decided (11.2 and 49 fF before the
* split tails): the last OTA sees about 31 fF a side from the flash while it settles.
* The split tails make the thresholds follow a residue CM shift by about 0.2 mV a mV, so the
* ladder CM (0.60 V) no longer has to equal the residue CM closely (1.4 mV a mV before).
* Kickback: at the strobe every input gate is kicked down; the residue nodes carry three gates
* each, the taps t0, t2, t4 two, so the residue's CM dipped more and the +-VR/2 thresholds moved
* outwards by more than 5 mV. A dummy front end (tail, one 8u x 0.5u gate on each of t0, t2, t4,
* reset PMOS on the shared drain) gives each tap its third gate (docs/failures/ddcomp-cm-kickback.md).
.subckt flash2 inp inn t0 t1 t2 t3 t4 strobe f0 f1 f2 vdda vssa
x0 inp inn t0 t4 strobe f0 f0b vdda vssa strongarm win=8u lin=0.5u
x1 inp inn t2 t2 strobe f1 f1b vdda vssa strongarm win=8u lin=0.5u
x2 inp inn t4 t0 strobe f2 f2b vdda vssa strongarm win=8u lin=0.5u
* wire loads: outputs run about 30 um to the logic's bridge
cw0 f0 vssa 3f
cw1 f1 vssa 3f
cw2 f2 vssa 3f
* ---- kick balance: each residue node carries three input gates, each tap two; a dummy front end
* (tail, one input device a tap, reset PMOS) gives t0, t2, t4 a third gate kicked like the others;
* its tail 1.5u: as wide a device as a comparator's (two devices on a 1u tail)
xdt dtail strobe vssa vssa sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xdi0 dd t0 dtail vssa sg13_lv_nmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xdi2 dd t2 dtail vssa sg13_lv_nmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xdi4 dd t4 dtail vssa sg13_lv_nmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xdr dd strobe vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends flash2
