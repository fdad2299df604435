* refnet: reference ladder and decoupling
*
* rppd ladder of 8 equal segments from vrefp (0.76 V) to vrefn (0.44 V), 40 mV a segment:
* taps t0 0.52, t1 0.56, t2 0.60, t3 0.64, t4 0.68 V (two segments at each end carry no tap).
* Segment: rppd w = 1u, l = 7.5u: 260 Ohm/sq x 7.5/1.006 + 2 x 35 Ohm of heads = about 2.0 kOhm,
* so the ladder is about 16 kOhm and draws about 20 uA from the bench references (6.4 uW).
* Wide (1 um) segments: mismatch and edge (dw) errors of the tap voltages well under 1 mV.
* Each segment is its own instance (matched units, separate mismatch draws).
* Decoupling on cap_cmim (about 1.5 fF/um2; one device at most 5625 um2):
*  - vrefp, vrefn: 10 pF each, two 58 x 58 um devices (5.05 pF each). Sizing: at each amplify
*    edge three stages (odd or even) connect their Cs (4 units of 74 fF = 0.30 pF a side) to the
*    references; a bottom plate moves by up to VR = 0.32 V, so one reference gives up to
*    3 x 0.30 pF x 0.32 V = 0.28 pC at once. The decap takes that kick first: a peak step of
*    0.28 pC / 10 pF = 28 mV, which the source restores. Through the bench's 10 Ohm that is
*    tau = 0.1 ns, and through a bond wire of 2 nH a ring that decays with 2L/R = 0.4 ns: both
*    leave far below 1 mV at the end of a 44 ns amplify phase (full rate). A source of up to
*    about 500 Ohm would still settle the step to under 0.1 mV within amplify (tau 5 ns,
*    28 mV e^-8.8); the static limit on the source is its DC drop, below.
*  - vcm: 5 pF, one 58 x 58 um device. It gives the D = 0 DAC charge (both sides of a stage, a
*    smaller step: the bottom plates move by at most VR/2 against each other and the charge is
*    mostly differential) and the next pair's top-plate and CMFB refresh charges.
*  vrefp, vrefn and vcm come from outside: the benches drive each from an ideal source through
*  10 Ohm. The DAC's average current is signal dependent (up to about 0.28 pC every 50 ns, 6 uA)
*  and the ladder draws 20 uA: the source's resistance at low frequency must stay near 10 Ohm or
*  less (60 uV of signal-dependent drop) to keep the reference within 0.1 mV.
*  The decaps also give the references a capacitance of their own in simulation (R16).
*  - each tap: 20 x 20 um, about 0.6 pF: the comparators' kickback (a few fF of gate swing a
*    strobe) against a tap resistance of at most 4 kOhm (t2): tau about 2.4 ns, settled well
*    within the 100 ns between strobes of one comparator, and the step is under 1 mV.
.subckt refnet vrefp vrefn vcm t0 t1 t2 t3 t4 vssa
xr1 vrefn n1 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr2 n1 t0 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr3 t0 t1 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr4 t1 t2 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr5 t2 t3 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr6 t3 t4 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr7 t4 n7 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr8 n7 vrefp vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
* reference decoupling (sizes above)
xcp1 vrefp vssa cap_cmim w=58e-6 l=58e-6
xcp2 vrefp vssa cap_cmim w=58e-6 l=58e-6
xcn1 vrefn vssa cap_cmim w=58e-6 l=58e-6
xcn2 vrefn vssa cap_cmim w=58e-6 l=58e-6
xcc1 vcm vssa cap_cmim w=58e-6 l=58e-6
* tap decoupling, 20 x 20 um each
xct0 t0 vssa cap_cmim w=20e-6 l=20e-6
xct1 t1 vssa cap_cmim w=20e-6 l=20e-6
xct2 t2 vssa cap_cmim w=20e-6 l=20e-6
xct3 t3 vssa cap_cmim w=20e-6 l=20e-6
xct4 t4 vssa cap_cmim w=20e-6 l=20e-6
.ends refnet
