# 'Timestep too small', trouble at vrefp (review R16)

Seen: settle (every corner), the convert segments, the power run and the six-stage chain stopped
with "Timestep too small ... timestep = 2.5e-21: trouble with node "vrefp"" at switching events,
with gear and trapezoidal integration, either solver, reltol 1e-3 and 1e-4; `.option
rshunt=1e10` moved or cleared some of the stops, 1e12, minbreak and KLU did not. Earlier tries
(the ladder's rppd as ideal resistors, the reference decaps ideal or removed, the vrefp PMOS in
their own n-well) moved the stops without curing them.

## What the stop is
- vrefp is only the first node ngspice tests. With `set ngdebug` the failing step prints
  "non-convergence, node vrefp is nan": the whole solution is NaN, and vrefp is the first free
  node in ngspice's order (it follows vdda, vddd and the source node vrp).
- The NaN never leaves. The kit's MOS are PSP through OSDI; an OSDI device takes its voltages from
  the last Newton iterate (ngspice's osdiload.c passes CKTrhsOld as prev_solve) and has no
  voltage limiting (PSP103 has no $limit). After a failed iteration ngspice cuts the step by 8 and
  starts again from that iterate, so a NaN iterate is read again at every smaller step, down to
  2.5e-21 s. Smaller steps cannot cure it; any change of circuit or options moves the first bad
  iterate, hence stops that "move with anything".
- Where the first bad iterate comes from: ngspice run under gdb with a preloaded library that
  traps floating-point invalid operations (feenableexcept(FE_INVALID)), and a gdb breakpoint on
  PSP's eval that prints the iterate (prev_solve) of each Newton iteration of the failing step
  (settle at tt, schematic, copies outside the repository, the circuit before the R13 OTA change):
  - real-time run, stop at 139 ns: the first iteration was sane; the second put the half-rate
    pair's even sampling bootstrap (xse_p) at gp = -22 V, ct = -9.8 V, g = +7.1 V, 1.9 ns after
    its turn-off edge; later iterations threw its twin (xse_n) to -9957 V, then every node.
    The first invalid operation was then inside PSP's eval, on values of 1e7 V.
  - stretched run (20 ns steps), stop at 2.05 us: the first wild nodes were OTA_o's booster output
    gcn (-4.2 V) and its input-pair drain xn (+102 V) in the full-rate pair, in the tick after
    amp1 where OTA_o has neither feedback nor reset (tick 0), with a 20 ns step.

## Cause
1. bootsw / bootsw2: at turn-off, gp (the gate of mon, the PMOS that joins ct to g) floats from
   en's fall (mgd off) until g has fallen a VT below ct (mgu on). It is held only by mon's gate
   capacitance, whose charge changes steeply with its voltage there, and mon keeps ct joined to g
   against mo1/mo2 meanwhile (g sat at 0.2 to 0.3 V for about 1 ns at tt). A Newton step on a
   node held by a nonlinear capacitance alone, with no limiting, overshoots by volts, and PSP
   then returns currents that throw the cell further.
2. The stretched reference run took 20 ns steps through OTA_o's open-loop tick, where the OTA's
   inner nodes swing through their nonlinear regions.

## Fix
1. A defined path for gp at turn-off: xmgk, an NMOS from vdda to gp gated by enb (0.3 um, off
   while the switch is on: gate 0, gp at va; off when off: gp = vdda), in bootsw and bootsw2. It
   takes gp to vdda - VT as soon as enb rises; mgu then takes it to ct. It also ends the crowbar
   of mon against mo1/mo2 sooner. Nothing else in the circuit changed for this fix.
2. settle runs its stretched reference with the real-time run's largest step, 2 ns (one
   integration setting for the bench).

## Runs (settle deck of the time, schematic, tt unless named, copies outside the repository)
| circuit | run | before the fix | with xmgk |
|---|---|---|---|
| before R13 | real time, tmax 2 ns | stop at 139 ns | finished 1.42 us |
| before R13 | real time, tmax 2.1 ns | stop at 1.045 us | finished |
| before R13 | real time, tmax 1.9 / 1.8 ns | finished | - |
| before R13 | real time, slow_cold | stop at 1.085 us | finished |
| before R13 | stretched, tmax 20 ns | stop at 2.05 us | stop at 2.05 us (cause 2) |
| before R13 | stretched, tmax 2 ns | - | finished 20.2 us |
| with R13 OTA | stretched, tmax 2 ns | stop at 5.0 us | finished 20.2 us |
| with R13 OTA | real time, tmax 2 / 2.1 ns | - | finished |
With xmgk the real-time runs also took about a third less CPU (116 s against 176 s for 1.42 us
at tt): fewer failed Newton steps.

With the fix, the reference decaps and the switch sizes of the same change (schematic):
- settle (1.8 us real time, 35.8 us stretched, both with 2 ns steps) finished at tt;
- one whole-converter segment of 1.0 us (benches/adc_run.py's deck, options and .spiceinit,
  logic co-simulated) finished at tt at full rate and at half rate (167 s of wall time for the
  half-rate one, one thread); these stop before valid rises, so they give no codes;
- decide finished at tt, slow_cold and fast_hot.

The reference decaps are back in refnet (10 pF on vrefp and vrefn, 5 pF on vcm, sized in
ip/refnet.sp): the references now have a capacitance of their own as on the chip.

## Second stop: a sub-ADC StrongARM's regeneration (settle, slow_cold, stretched run)
Seen: with the final circuit (R13 OTA, xmgk, decaps, 6 um switches, kickback delay) settle at
slow_cold had stopped in its real-time run at 244.5 ns. With the wire loads of this version
(commit 8bf5061) that run finished (1.8 us) and the stretched run stopped instead, at
12.8757 us (timestep 2.5e-21, NaN solution, "trouble with node vrefp"): full-rate conversion 6,
0.9 ns after tick 7's edge, where st_o rises (the odd sub-ADC's strobe).

How it was found: a copy of signoff's deck (the stretched run alone, tkf 125 ns, tkh 250 ns, to
13 us, outside the repository) run under a preloaded library that wraps PSP's eval in
psp103.osdi and, from 12.8745 us on, writes every Newton iterate (the prev_solve vector PSP is
given) with the instance names and node numbers of every PSP device. It reproduced the stop at
the same time point.

First bad iterate: the step after 12.875737 us (166 ps; the steps had grown from 5 ps at the
edge as the sub-ADC's slow strobe inverter, xmd1/xmd2 with L = 1.5 um, ramped sdb down).
- the accepted step before it (155 ps) took the StrongARMs' clock sd from 0.10 to 0.70 V;
  their tails stood at 0.33 V (0.58 V before the strobe: between strobes the tail has only the
  input pair's subthreshold path, and 125 ns ticks let it rise to about vin - VT), inner nodes
  dm/dp at 0.77/0.84 V, om/op kicked to 1.22 V by the reset PMOS;
- iterate 1 of the failing step: sd 1.40 V (0.26 V above vddd), and in both StrongARMs of the
  full-rate pair's odd sub-ADC (xpf.xsubo.xh, xpf.xsubo.xl) the tail at -1.17 V and dm at
  -1.14/-1.20 V: xmt's current linearised at a 0.7 V gate step, with only the tail's
  capacitance and the input devices in subthreshold to answer it;
- iterate 2: the input devices' source-bulk junctions 1.2 V forward, with no limiting (PSP103
  has no $limit, OSDI takes the iterate as it is): om -4443 V, op +1012 V, sd -4.5 V;
- iterates 3 to 5: 3e4, 9e9, 1e81 V; iterate 6: NaN in all 3209 entries. ngspice then cut the
  step by 8 from that iterate down to 2.5e-21 s, as above.
No node floats here: sd is driven, and the tail and dm/dp are held by the input pair and the
cascode devices as in any StrongARM between strobes. The stop is Newton's first step through a
latch's regeneration taken with a large time step, which built-in models survive through their
voltage limiting and PSP through OSDI does not. A reset path for the tail or dm/dp would be a
change of ip/strongarm.sp, which this change leaves alone; whether one would cure the stop was
not run.

Fix: one stated simulator aid, trtol 1 instead of ngspice's default 7 (1 is what ngspice itself
sets for any circuit with XSPICE devices; the converter's decks had restored 7 with `set
xtrtol=7`): the truncation-error tolerance that sizes the time step through fast edges. It keeps
the step through a comparator's regeneration short enough for the first Newton iterate to stay
near the solution. Every transient deck now runs with it (benches/*.sp, benches/adc_run.py),
except pair_settle, whose extracted pair finishes without it. A second aid, cshunt, was tried
and dropped (last section).

## Runs for the second stop (settle, schematic, copies outside the repository unless named)
| run | setting | result | CPU |
|---|---|---|---|
| signoff sim, slow_cold, commit 8bf5061 | trtol 7 | real time finished (5,971 points); stretched stopped at 12.8757 us | 7.1 min |
| stretched run alone, slow_cold, with the iterate log | trtol 7 | stopped at 12.8757 us (as above) | 4 min |
| stretched run alone, slow_cold | trtol 1 | finished 35.8 us (28,553 points) | 12.8 min |
| stretched run alone, slow_cold | reltol 1e-4, trtol 7 | finished 35.8 us (30,010 points) | 14.1 min |
| signoff sim, slow_cold, this deck | trtol 1 | both runs finished (real time 11,413 points) | 18.9 min |
| signoff sim, tt, this deck | trtol 1 | both runs finished (real time 11,575 points) | 18.4 min |
| signoff sim, fast_hot, this deck | trtol 1 | both runs finished (real time 11,742 points, stretched 28,766) | 15.7 min |
| this deck at slow_cold | trtol 0.1 | both runs finished (real time 24,612 points, stretched 42,178) | 28.4 min |
| this deck at tt | trtol 7 | real time stopped at 1.7255 us (2.5e-21, NaN, "vrefp"); stretched finished (23,121 points) | 11.8 min |

Figures (mV): signoff sim with trtol 1, and signoff's slow_cold deck run by ngspice with trtol 0.1:
| corner | err_full_mv | err_full_stage2_mv | err_half_mv | cm_diff_mv |
|---|---|---|---|---|
| tt | 0.1003 | 0.126 | 0.2953 | 35.78 |
| slow_cold | 0.1542 | 319.25 | 2.455 | 65.06 |
| fast_hot | 0.018 | 0.0208 | 0.2188 | 25.17 |
| slow_cold, trtol 0.1 | 0.1554 | 319.25 | 2.487 | 65.07 |

The aid changed sevenfold (trtol 7 against 1) moved no reading of the real-time run at
slow_cold: its 24 residue readings agree within 0.02 mV, its output CMs within 0.79 mV (the
per-conversion prints, 1 ns into amp2 on a steep edge, within 1.1 mV). Changed tenfold
(trtol 0.1 against 1, slow_cold, both runs), the figures moved by 0.001 mV (err_full_mv),
0.004 mV (err_full_stage2_mv), 0.032 mV (err_half_mv) and 0.01 mV (cm_diff_mv); the 24
readings of each run agree within 0.06 mV (differential) and 0.21 mV (CM).
At tt, trtol 7 stopped the real-time run at 1.7255 us, 0.5 ns after tick 10 of the half-rate
pair, where st_e (its even sub-ADC's strobe) rises: a strobe edge again, so most likely the
same regeneration; its iterates were not logged.

At slow_cold err_full_stage2_mv (319 mV) and err_half_mv (2.45 mV) are not integration
effects: in the stretched run OTA_o's output CM sits at 0.54 to 0.59 V (0.60 V in the real-time
run), and stage 2 took D = 0 for a +0.12 V residue in conversion 3 (settled 0.2394 V against
-0.0798 V in the real-time run), as in the R13/R14 CM and threshold findings; the half-rate
amp2 errors of conversions 2, 3 and 5 (1.2 to 2.5 mV) are far above the 0.06 mV that trtol
moves; their cause was not traced. settle_half is missed at slow_cold (2.45 mV against 1 mV).

Not run: settle at trtol 7 at fast_hot with this circuit; the iterate log at the tt stop; the
other decks (convert segments, power, chain_cm) with trtol 1 or with the iterate log; the
whole-converter segment's singular matrix at xadc.xp2.xcore.xota_o.cs (before the wire-load change) was not rerun. The
convert decks run at trtol 7 (`set xtrtol=7`, docs/runtime.md) and hold fifteen StrongARMs, so
the same stop may be behind their 'timestep too small' at trtol 7 (docs/runtime.md: the
segment that stopped at 211 ns with trtol 7 finished with trtol 1).

## Still open with trtol 1
In the clean-clone CI run of commit 568b4f2 (trtol 1 in every transient deck) thresholds at
fast_hot stopped at 1.21 us ('timestep too small' at vrefp, NaN solution), a deck that had
finished at trtol 7 (the comparator worker's runs of the same cells). So trtol 1 is not a cure
either; the stop is R16's, moved. That run also showed that thresholds printed figures after a
stop (3 and 5 mV: vector(n)'s initial values); the deck now starts each error from a sentinel
and prints nothing when the run stops short. Next step: the iterate log at that stop, and a
reset path for the StrongARM's tail and inner nodes (a change of ip/strongarm.sp), tried
against all the stops above.

## A second aid tried and dropped: cshunt, 0.1 fF from every node to ground

The clean-clone CI run of commit 8bf5061 (.ci/run, schematic, no aid) stopped in five places:
settle at tt (real-time run, 1.7255 us, NaN at vrefp), thresholds at slow_cold (8.51 us), one
convert_full segment at tt (segment 2, 1.904 us; KLU reported a singular matrix at
xadc.xp2.xcore.xota_o.cs before the stop), the power run's half-rate part at tt (2.67 us) and
settle at slow_cold (its stretched run, at 12.876 us, as above). `.option cshunt=C` makes
ngspice put a capacitor C from every node to ground (0.1 fF is below the wire of any drawn net:
the extracted pair's nets carry 1 to 100 fF).

Runs of the decks that CI wrote (copies of its run folders, outside the repository, one thread
each; figures in mV):

| deck (corner) | no aid (CI) | cshunt 1e-17 | cshunt 1e-16 | cshunt 1e-15 |
|---|---|---|---|---|
| settle (tt) | stopped at 1.7255 us | finished: err_full 0.099, stage 2 0.1316, err_half 0.2814, cm_diff 36.0 | finished: 0.1003, 0.138, err_half 310.4 (one reading, below) | finished: err_full 319.2 (one reading, below), stage 2 0.867, err_half 0.2966 |
| thresholds (slow_cold) | stopped at 8.51 us | finished: sub 14.520, flash 18.559 | finished: sub 14.518, flash 18.558 | not run |
| convert_full segment 2 (tt) | stopped at 1.904 us | not run | finished (1282 CPU s for 5.1 us) | not run |

With cshunt in the decks of the repository (commit 9301718, `signoff sim signoff/ossrac.toml
BENCH --corner C`, schematic, trtol 7 in the converter's decks): settle at slow_cold finished both runs (it had stopped at 244.5 ns): err_full 0.156,
err_half 2.45 (missed: half amp2 readings of 1.2 to 2.5 mV, with the stretched run's output CM
up to 66 mV below the real-time run's), stage 2 of full conversion 3 with different decisions;
power at tt finished both parts (its half-rate part had stopped at 2.67 us): 1.084 mW, 0.5615
mW, ratio 0.518.

Where both runs of settle take the same sub-ADC decisions, each of its 24 readings moves by at
most 0.05 mV between 1e-17, 1e-16 and 1e-15 (limit 1 mV), and the thresholds figures by 0.002
mV. In one reading of each of two runs the real-time and the stretched run took different
decisions (half amp2 conversion 3 at 1e-16, residue 40 mV from stage 2's threshold; full stage
1 conversion 5 at 1e-15, input 20 mV from stage 1's threshold): the stretched run's output CM is
14 to 40 mV below the real-time run's (cm_diff 36 mV), which moves the comparators' thresholds
by about as much, so an input 20 to 40 mV from a threshold falls on either side depending on
small changes. That is settle's own open item (signoff/pending), not a figure of the aid.

It does not cure the stops; it moves them. The record convert_half at tt with cshunt in every
segment (`signoff sim signoff/ossrac.toml convert_half --corner tt`, trtol 7) stopped in three of
its four segments (at 4.545 us, 0.377 us and 0.207 us), where the same record without it, in the
CI run of commit 8bf5061, had finished all four. The segment that stopped at 0.207 us, run again
to 1.2 us with trtol 1, finished both with cshunt and without it (253 and 247 CPU s). So the
decks keep trtol 1 and no cshunt.

## Restoring inverters in the sub-ADC's strobe, and an iterate monitor (runs at trtol 7)

What was changed: ip/subadc15.sp's kickback delay (xmd1/xmd2, L = 1.5 um, into a 4u/2u
inverter) drove the comparators' clock sd straight from that inverter, so sd's edge followed the
slow ramp of sdb (0.1 to 0.7 V in one 155 ps step at slow_cold, above). The delay now goes
through three inverters (the old 4u/2u one, a 1.2u/0.6u one and a 4u/2u one that drives sd), so
sd is an edge of its own whatever sdb's ramp. ip/strongarm.sp and ip/flash2.sp are unchanged
(comments only). Cost at tt (decide bench, trtol 1, schematic): kickback delay 0.552 -> 0.657 ns,
t_decide 1.146 -> 1.211 ns (from sd to the decision 0.04 ns faster), code_dac_mismatch 0 and
d_errors 0 both, e_subadc_fj 475.3 -> 517.1 fJ a conversion (+42 fJ: the two inverters; with
six sub-ADCs strobing at 10 MS/s about 2.5 uW). The comparators are the same devices; their
kickback was not measured apart: the thresholds figures below include it.

How the iterates were looked at: a preloaded library (outside the repository) that patches the
eval function of psp103.osdi's OSDI 0.4 descriptor and, for every Newton iterate that puts a PSP
terminal outside [-0.5, 1.8] V (2.3 V in the converter, whose bootstrapped nodes reach 1.86 V)
or at NaN, writes the time, the iterate's number and the instance, terminal and voltage. It
reads the iterates only (thresholds at fast_hot gave 4.54536 and 4.5708 mV with it and
without it).

Runs (copies of the decks outside the repository, `.option trtol=1` changed to 7, one thread,
schematic; CPU is ngspice's user time):

| deck | corner | before (commit 256ac2a) | CPU s | with the restoring inverters | CPU s |
|---|---|---|---|---|---|
| thresholds | fast_hot | finished: sub 4.545, flash 4.571 mV | 265 | finished: sub 6.542, flash 4.570 mV | 287 |
| thresholds | slow_cold | finished: sub 4.514, flash 4.547 mV | 266 | finished: sub 2.523, flash 4.547 mV | 314 |
| thresholds | tt | finished: sub 4.526, flash 2.564 mV | 254 | finished: sub 2.538, flash 2.564 mV | 300 |
| settle | tt | real-time run stopped at 1.79439 us (2.5e-21, "vrefp"); stretched run finished | 779 | both runs finished: err_full 0.100, stage 2 0.1293, err_half 0.3122, cm_diff 36.01 mV | 925 |
| convert_half segment 2 (`set xtrtol=7`) | tt | stopped at 0.3142 us | 74 | finished (5.5 us, 21,991 points) | 918 |

The sub-ADC thresholds are read in the bench's 2 mV ramp steps: with the change some read one
step nearer zero (fast_hot: both +VR/4 readings, 73.46 against 75.45 mV in the first pass, so
its error grew from 4.5 to 6.5 mV, limit 30 mV; slow_cold: all four; tt: both second-pass
readings); the flash figures are unchanged within 0.001 mV. With trtol 1 (signoff sim thresholds
--corner tt, repository deck) the same circuit gave sub 2.538 and flash 2.564 mV, as at trtol 7.

The convert segment needs `set xtrtol=7` beside `.option trtol=7`: ngspice prints "Reducing trtol
to 1 for xspice 'A' devices" and runs a deck with XSPICE devices at 1 otherwise (a run of the
same segment with only the .option line changed finished, at trtol 1 in fact, in 1506 CPU s).

What the iterate monitor showed:
- convert_half segment 2 before the change: at 0.2072 us iterate 1 put the tails of both
  comparators of the even sub-ADCs of pairs 2 and 3 at -0.80 to -0.97 V (their strobe edges in
  one step), iterate 2 om/op of pair 3's xl at -99.7/+64.8 V; Newton came back from it. The stop
  at 0.3142 us: a 2.2 ns attempted step from 0.3135 us, in which pair 3's OTA_o booster nodes
  wandered (-35 V at iterate 15), then both of pair 3's sub-ADCs (30, 161, 9174 V at iterates 18
  to 33) and NaN at iterate 34; the step was cut from that NaN iterate down to 2.5e-21 s.
- the same segment with the change finished, but the tails still went to -1.08 V, at iterate 4
  of the step at 4.7447 us in which four comparators of two sub-ADCs strobed, and the latch
  nodes reached 659 V before Newton came back; 55 time points of the 5.5 us had a terminal beyond
  10 V, none a NaN. So the restoring inverters removed every stop seen here, not the mechanism:
  xmt turning on within one step while the tail rests near vin - VT, answered only by the tail's
  small capacitance and the input pair in subthreshold.
- thresholds at fast_hot (before and after alike): at 58 of the 500 strobes, at the time point
  0.2 ns after the bench's pulse edge, iterate 2 put the bench's strobe driver's inner node
  (xds outb) at -2.2 V, then the flash's kick dummy (its shared drain dd, reset by one PMOS
  only, at -10.8 V) and the flash comparators (up to 159 V); the sub-ADC's comparators took part
  at one time point after the change and none before. The thresholds stop at fast_hot at 1.21
  us with trtol 1 (clean-clone CI run of 568b4f2) falls on such a flash strobe (1.2102 us is
  one of the two time points with the most flagged terminals in both runs). The flash's edge is
  already sharp (a drv straight from the logic's edge): sharp edges alone do not cure it.

Tried and dropped: reset PMOS on dm/dp (0.4u x 0.13u a side, the classic four-reset StrongARM),
with the restoring inverters, thresholds at fast_hot with the monitor: the same 58 strobes with
wild iterates (flash up to 120 V), NaN iterates at the power-on step (Newton came back), 3.4 %
more iterates and 12 % more CPU than without; figures sub 6.542, flash 4.570 mV.

Cost in CPU: the sharp sd edge makes each sub-ADC strobe take more Newton iterates (thresholds
at fast_hot: 432,284 iterates against 369,780, 17 % more), and the decks at trtol 7 took 8 to
19 % more CPU than before the change (table; on this shared machine the same deck took 231 and
265 CPU s in two runs, so the iterate count is the firmer figure). The segment at trtol 7 took
918 CPU s against 1506 s for the same segment at trtol 1 before the change.

Still open: the mechanism itself (a StrongARM's tail device turning on within one time step,
without voltage limiting in PSP through OSDI) and the flash's strobe, whose wild iterates are
the same before and after; any change of circuit or step can still turn one of them into a NaN.
Not run at trtol 7 with this change: settle at slow_cold and fast_hot, the other convert
segments, power, chain_cm, decide and flash (these two ran at trtol 1 only).

## The convert_full record at trtol 7 and at trtol 1, with the restoring inverters (third attempt)

Runs: `signoff sim signoff/ossrac.toml convert_full --corner tt` on commit 1beafc2 (schematic,
four segments side by side), once as committed (trtol 1) and once from a copy whose
benches/adc_run.py had `trtol=7` in its options and `set xtrtol=7` before `tran` (the log
printed "Override trtol to 7 for xspice 'A' devices"); both records ran at the same time, with
3 to 5 other ngspice runs on the 8 cores.

| setting | result | CPU (signoff sim, user) | wall |
|---|---|---|---|
| trtol 1 | all four segments finished: SNDR 49.075 dB, SFDR 57.82 dB, codes 8 to 247 | 11,515 s | 68.6 min |
| trtol 7 | segment 0 stopped at 5.20387 us ('timestep too small', 2.5e-21 s; kit resistor warnings 'V(i1,c) greater than vmax' in the CMFB and OTA of pair 1 just before); segments 1 to 3 finished (39,309 time points in segment 1) | 6,967 s for the four (segment 0 stopped 0.9 us before its end) | 50.3 min |

A continuous run of the same stimulus at trtol 7 (--segments 1, the same copy) stopped at the
same time, 5.20387 us (1,516 CPU s, 44.7 min wall): the stop is reproducible, not a matter of
load. So the restoring inverters did not bring trtol 7 back to the whole converter: the
mechanism (a step across a regeneration or a switch edge with PSP's unlimited Newton iterates)
is still there, and the co-simulated decks (benches/adc_run.py) stay at trtol 1, the one stated
aid. Whether trtol 7 and trtol 1 give the same SNDR within 0.2 dB could not be shown, since no
record at trtol 7 finished.

benches/thresholds.sp is the one deck moved to trtol 7: at trtol 1 it stopped at fast_hot at
1.21 us (a flash strobe; the clean-clone CI run of 568b4f2, and again on this circuit,
`signoff sim ... thresholds --corner fast_hot`), while at trtol 7 it finished at all three corners
(`signoff sim ... thresholds --corner C --samples 0`: sub 6.542 / 2.523 mV, flash 4.570 /
4.547 mV at fast_hot / slow_cold; at tt see the section above, 2.538 and 2.564 mV both ways).

## The whole converter at trtol 7: the first wild nodes, and tail capacitors tried (fourth attempt)

Runs of the convert_full segment 0 deck (the stimulus of `signoff sim signoff/ossrac.toml
convert_full`, commit 63fe2ff, schematic; copies outside the repository with `.option trtol=7`
and `set xtrtol=7`, the log printing "Override trtol to 7"; one thread each, at most two side by
side). CPU is ngspice's user time from /usr/bin/time; the runs carried the iterate monitor of
the section above (extended to write every iterate in a window and the node numbers of every
PSP and r3_cmc instance); it reads the iterates only.

Seen: at tt the segment stops at 4.70387 us ('timestep too small', 2.5e-21 s; the monitored run
to 4.71 us stopped at the same time). The stop of the record on commit 1beafc2 (5.20387 us) is
the same point of a conversion five conversions later (the logic and the circuit changed since):
0.75 ns after the clock edge that starts tick 15, where st_e rises and each even sub-ADC's
strobe reaches its comparators through the kickback delay (sd rises about 0.66 ns after the pin
at tt). No kit resistor warning was printed before this stop.

The failing step at tt (iterates from the monitor):
- the accepted point 4.7038712 us had sdb (the delay's slow inverter output) mid-ramp at 0.59 V,
  sdc 0.36 V, sde 1.21 V, sd at 0; the comparators' tails at rest at 0.72 and 0.655 V
  (xp1.xsube.xh; its inputs at 0.708 V), dm/dp 0.97 V, om/op 1.2 V;
- the next attempted step was 170 ps (to 4.7040417 us). Iterates 1 to 4 kept every PSP terminal
  within -0.5 to 2.3 V; iterate 5 put all twelve tails (taila, tailb of xh and xl in the even
  sub-ADC of each of the three pairs; the three strobe together) at -1.27 to -1.29 V, and nothing
  else out of range: the first wild nodes. From iterate 6 the comparators' inner nodes and
  outputs followed (volts, then NaN). The step failed, and the retries from that iterate
  (22 ps, 2.9 ps, ... down to 2.5e-21 s) started from NaN.
So the tt stop is the mechanism already described (a tail resting near its input gates, taken
to ground by xmt within one large step, with only about 5 fF of junction and input capacitance
on it), now at the even sub-ADCs' strobe rise, with the restoring inverters in place.

At slow_cold (same deck, header of signoff's slow_cold corner) the segment stops at 0.76055 us
(247 CPU s): 1.18 ns after the edge that starts tick 8, where st_e falls and the even
comparators go back to reset. The first wild node there is sd itself (the last restoring
inverter's output, xmd7/xmd8, in the even sub-ADCs of pairs 2 and 3): -1.65 V at iterate 5 of a
step of about 430 ps, then the comparators' latch nodes (-7 V at iterate 11), then NaN.

Tried: one MIM from each StrongARM tail to vssa (cap_cmim 3.5 x 3.5 um, about 19 fF, linear: a
defined charge for a node held only by nonlinear capacitances), and the same on the flash's
kick-dummy tail (so the dummy's kick follows the comparators'). Screened first on a small deck
(one subadc15 strobed every 100 ns for 3 us with sine inputs; counts of time points at which an
iterate put a tail below -0.5 V):

| screen | circuit as committed | 20 fF a tail (ideal C) | other variants |
|---|---|---|---|
| tt, trtol 7 | 5 (down to -10.6 V) | 0 | tail devices 0.5 um wide: 1; last strobe inverter 1u/0.5u: 61 |
| tt, trtol 30 (stress) | stopped at 1.82 us | 30 (down to -9.1 V) | 40 fF: 32; 0.5 um tails with 20 fF: 25; 1 kOhm under each tail device: 74 |
| slow_cold, trtol 7, with the 19 fF MIMs | - | 44 (down to -24.7 V) | plus last inverter 1u/0.5u: 29; plus 19 fF MIM on sd: 31; 74 fF on sd: 27 |

Whole-converter segment 0 at trtol 7 with the tail MIMs:

| corner | result | CPU s |
|---|---|---|
| tt | finished (6.0 us, 39,591 time points); 858 time points still had a wild iterate (-14 to +21 V, mostly sde/sd of the sub-ADCs and latch nodes), none a NaN | 1,711 |
| slow_cold | stopped at 4.96056 us (0.76055 us without the MIMs): 1.18 ns after the edge that starts tick 8, first wild node sd of the three even sub-ADCs (-1.52 V at iterate 4 of a 438 ps step), then the latches; KLU reported a singular matrix at xadc.xp1.xsube.xl.dm and .xh.dm | 1,459 |
| fast_hot | finished (6.0 us, 40,199 time points); 2,642 time points with a wild iterate (-10.5 to +25.9 V), none a NaN; codes 8 to 247, each within 1 LSB of the tt run's | 1,921 |

Codes at tt: the 32 codes of segment 0 at trtol 7 with the MIMs against segment 0 of the CI
record of e6e7c6f (trtol 1, same cells without the MIMs; its folder kept outside the
repository): 29 equal, 3 differ by 1 LSB (samples 1, 3 and 23: 17/16, 35/34, 233/234). Whether
those come from trtol or from the MIMs was not separated (the trtol 1 run of the MIM circuit was
not made).

Cost and side effects (signoff sim decide, repository deck): at tt t_decide 1.2438 ns (1.211
before), e_subadc_fj 559.42 (517.1), code_dac_mismatch 0, d_errors 0. At slow_cold the decide
deck's operating point failed with the MIMs (gmin and source stepping and the transient op all
failed, NaN at vrefp in refnet), where the same deck without them gives t_decide 1.49914 ns: a
DC Newton that a change of matrix throws off, the same fragility in another form. The thresholds
and settle benches were not run with the MIMs.

So the tail MIMs cured the stop at tt but not the mechanism: at slow_cold the first wild node is
the strobe line sd at the comparators' reset edge, ahead of any tail, and the MIMs broke decide's
operating point at slow_cold. They were taken out again (ip/ is as before), the converter's
decks stay at trtol 1, and R16 stays open (signoff/pending, two_settings).

What the iterates show in common: every first wild node of these stops is a fast node of the
even sub-ADCs' strobe path (the tails at sd's rise, sd at its fall) switching inside a step of
170 to 440 ps that ngspice took 0.75 to 1.2 ns after a logic edge: the kickback delay's slow
ramp (sdb) lets the steps grow, and the restoring inverters then switch sd within one of them;
each inverter's linearisation in that step has a gain far above one, so the iterate of its
output lands volts beyond the rails (at tt with the MIMs: sde at -1.66 V and sd at +2.9 V within
the first iterates of a strobe, from which Newton came back; at slow_cold sd at -1.5 V, from which
it did not). A strobe edge that comes straight from a logic edge falls where ngspice's steps
restart small.

A diagnostic, not a design: the same segment with each sub-ADC's two comparators strobed by the
strobe pin itself (the drv output; the kickback delay and its restoring inverters left unloaded,
no tail MIMs), so the comparators lose their kickback delay (its reason: subadc15.sp):
- slow_cold, trtol 7: finished (6.0 us, 38,444 time points, 1,822 CPU s), where the committed
  circuit stops at 0.76 us; 818 time points still had a wild iterate (-13.5 to +35 V, most in the
  vcm DAC bootstraps xdo_z/xde_z), none a NaN;
- tt, trtol 7: finished (6.0 us, 38,392 time points, 1,711 CPU s), where the committed circuit
  stops at 4.70387 us; 811 time points with a wild iterate (-35.8 to +46.0 V), none a NaN.
Its codes are not figures of the converter (no kickback delay). The direction it points to, not
built or run: the comparators' strobe from a logic edge that already comes after the top plates
open (st_o and st_e a tick later, rtl/ossrac_ctrl.sv, with the decision still inside the
following tick, 1.5 ns needed at slow_cold of 6.25 ns), with no analog delay in subadc15; then
decide, thresholds, settle, power and the records at the three corners at trtol 7.
