* refnet: reference ladder and decoupling
*
* rppd ladder of 8 equal segments from vrefp (0.76 V) to vrefn (0.44 V), 40 mV a segment:
* taps t0 0.52, t1 0.56, t2 0.60, t3 0.64, t4 0.68 V (two segments at each end carry no tap).
* Segment: rppd w = 1u, l = 7.5u: 260 Ohm/sq x 7.5/1.006 + 2 x 35 Ohm of heads = about 2.0 kOhm,
* so the ladder is about 16 kOhm and draws about 20 uA from the bench references (6.4 uW).
* Wide (1 um) segments: mismatch and edge (dw) errors of the tap voltages well under 1 mV.
* Each segment is its own instance (matched units, separate mismatch draws).
* Decoupling on cap_cmim (about 1.5 fF/um2):
*  - vrefp, vrefn, vcm: none. They come from the bench through 10 Ohm, so the DAC's charge
*    steps (4 units of 74 fF a side, six stages, about 2 pF at most) settle with a time constant
*    near 20 ps, well inside the amplify phase (docs/failures/vrefp_timestep.md).
*  - each tap: 20 x 20 um, about 0.6 pF: the comparators' kickback (a few fF of gate swing a
*    strobe) against a tap resistance of at most 4 kOhm (t2): tau about 2.4 ns, settled well
*    within the 100 ns between strobes of one comparator, and the step is under 1 mV.
* vcm is only decoupled here; it comes from the bench.
.subckt refnet vrefp vrefn vcm t0 t1 t2 t3 t4 vssa
xr1 vrefn n1 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr2 n1 t0 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr3 t0 t1 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr4 t1 t2 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr5 t2 t3 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr6 t3 t4 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr7 t4 n7 vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
xr8 n7 vrefp vssa rppd w=1e-6 l=7.5e-6 b=0 m=1
* tap decoupling, 20 x 20 um each
xct0 t0 vssa cap_cmim w=20e-6 l=20e-6
xct1 t1 vssa cap_cmim w=20e-6 l=20e-6
xct2 t2 vssa cap_cmim w=20e-6 l=20e-6
xct3 t3 vssa cap_cmim w=20e-6 l=20e-6
xct4 t4 vssa cap_cmim w=20e-6 l=20e-6
.ends refnet
