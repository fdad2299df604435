# settle: the two runs compared unequal states, and the bench took half an hour a corner

Seen (settle as one deck, both pairs, the real-time run and a run with every tick 20 times longer,
both from power-on with 6 / 3 warm-up conversions, trtol 1; docs/failures/vrefp_timestep.md):
- the stretched run's output CM sat 25 to 65 mV below the real-time run's (cm_diff_mv 35.8 /
  65.1 / 25.2 mV at tt / slow_cold / fast_hot), enough to move the comparators' thresholds;
- err_half_mv 2.45 mV at slow_cold (limit 1 mV), from half-rate amp2 readings of conversions 2,
  3 and 5 (1.2 to 2.5 mV);
- 16 to 19 CPU minutes a corner on a free core (real-time run about 11,500 time points,
  stretched about 28,700), and signoff's 30-minute time-out at every corner in a loaded CI run.

## Cause 1 (bench): the runs entered the counted conversions in different states
Runs of the half-rate pair alone (tt, schematic, the deck's stimulus and warm-up, decks outside
the repository, one thread each), OTA_o's output CM at the six amp1 readings:
| run | CM at the readings (mV) | against the real-time run (mV) |
|---|---|---|
| real time | 582.7 586.0 588.2 590.3 591.6 592.6 | - |
| every tick 4 times longer | - | -25.4 -16.2 -10.0 -6.8 -4.5 -3.1 |
| every tick 20 times longer | - | -17.5 -8.3 -2.3 +0.7 +2.7 +3.8 |

The CM was still rising by 1 to 3 mV a conversion after the warm-up: the CMFB's sense caps start
at 0 V at power-on and are corrected a fraction each conversion. The stretched runs started
lower (the first conversion's CM 499 mV with ticks 20 times longer against 631 mV) and
converged at another rate per conversion: the sources ramp over 200 ns (a conversion of the
real-time run, under two ticks of a stretched one), and most likely the parts of the CM loop with
fixed time constants (the refresh caps' 33 ns filter, ip/cmfb_sc.sp) act differently per
conversion. The difference does not grow with the stretch, so it is not leakage over long ticks:
the two runs compared different states of the CMFB. The differential readings move little with
the state (the real-time run's 12 readings moved by at most 0.018 mV between 3 and 4 warm-up
conversions), but the CM difference moved the sub-ADCs' thresholds
(docs/failures/settle_edge_inputs.md).

## Fix (bench)
- Both runs take the warm-up at the real tick, the same circuit and sources, so they enter the
  counted conversions in the same state. From then on (tsw) the phase lines follow a second
  pulse source set (benches/phases.inc, tick s times longer) through behavioural selectors;
  tsw is a whole number of the slow set's periods (warm-up w a multiple of s), so both sets are at
  tick 0 of a conversion there and no line steps. The inputs step at the counted conversions'
  tick 0 as before. s = 1 is the real-time run. Warm-up: 8 conversions at full rate (at tt
  OTA_o's CM moved 10 mV from the 4th to the 5th conversion after power-on, under 1 mV a
  conversion from the 6th on), 8 at half rate (a multiple of its stretch, below).
- Stretch 4 at full rate and 8 at half rate, in place of 20. With equal states (20 warm-up
  conversions, decks outside the repository; readings taken from each run's written waveform)
  the readings with ticks 4, 10 and 20 times longer:

| corner, pair | readings | stretch 20 against 4 |
|---|---|---|
| tt, half rate | 12 | within 0.021 mV (differential); CM 2.6 to 6.0 mV higher |
| slow_cold, full rate | 12 | within 0.016 mV; CM -0.3 to +1.6 mV |
| slow_cold, half rate | 12 | amp1 within 0.022 mV; amp2 0.105 to 0.113 mV smaller in magnitude at the +-80 mV outputs, 0.02 to 0.03 mV at +-320 mV; CM 4.9 to 6.7 mV higher |

  Per reading (stretch 20 less stretch 4, mV, conversions 0 to 5; first stage then second):
  - tt, half: -0.018 +0.017 -0.000 +0.003 -0.000 +0.005 / -0.005 +0.005 +0.007 -0.005 -0.010 +0.021
  - slow_cold, full: -0.001 -0.004 +0.003 -0.003 -0.000 +0.003 / +0.009 -0.016 +0.004 -0.001 -0.001 -0.000
  - slow_cold, half: -0.022 +0.018 +0.002 -0.004 -0.002 +0.004 / -0.030 +0.020 -0.112 +0.113 +0.107 -0.105
  - slow_cold, half, stretch 10 less 4: -0.015 +0.014 +0.003 -0.001 -0.001 +0.001 / -0.027 +0.024 -0.109 +0.118 +0.108 -0.110

  Stretch 10 and 20 agree within 0.007 mV at slow_cold, so the 0.11 mV is settling that
  stretch 4 leaves at half rate: the pair output's differential reaches 79.67 mV about 150 to
  200 ns into phase 3 (conversion 2), then falls to 79.56 mV while its CM climbs from 594 to
  599 mV over the next 200 ns (the slow CM of cause 2 pulls the differential). The half-rate deck
  therefore runs stretch 8 (its reading 300 ns into phase 3, where stretch 10 and 20 read 79.575
  and 79.607 mV) with 8 warm-up conversions (w a multiple of s); the full-rate deck keeps 4.
- The two pairs run as two decks side by side (benches/settle_full.sp, benches/settle_half.sp,
  benches/settle_run.py): each pair alone has half the matrix and only its own edges. In the one
  deck they also shared one reference network and vcm source, so one pair's switching reached the
  other's references; the split removes that too (not separated from the states by a run).

Result (`signoff sim signoff/ossrac.toml settle --corner C`, schematic, this change; mV):
| corner | err_full_mv | err_full_stage2_mv | err_half_mv | cm_diff_mv | wall time | ngspice CPU s (full + half) |
|---|---|---|---|---|---|---|
| tt | 0.0258 | 0.0378 | 0.2041 | 19.07 | 4.1 min | 244 + 218 |
| slow_cold | 0.0064 | 0.0265 | 2.519 | 7.652 | 4.0 and 4.6 min (two runs, the same figures) | 237 + 239, 274 + 262 |
| fast_hot | 0.0194 | 0.0323 | 0.1451 | 22.01 | 3.8 min | 226 + 206 |
(3 to 5 other ngspice runs shared the 8 cores.) Every decision agreed in both runs at all three
corners. err_full_mv fell from 0.100 / 0.154 / 0.018 mV (the one deck, before the split-tail
comparators): the old stretched run compared another state, the two pairs shared their
references, and the comparators changed since; which of these moved it was not run.
cm_diff_mv is now the half-rate pair output's CM at the end of phase 3 (cause 2); the CM that
stage 2's comparators read (OTA_o at the end of amp1) differs by at most 4.7 / 1.0 / 5.5 mV at
full rate and 3.9 / 4.4 / 8.9 mV at half rate (tt / slow_cold / fast_hot).

## Cause 2 (circuit; an input hold in pair_core, now drawn, reduces it: cause 4): the half-rate pair output's CM settles slowly in phase 3
With equal states the pair output's CM at the end of phase 3 (half rate) is still 12 to 19 mV
below its settled value at tt (cm_diff_mv 19.07 / 7.65 / 22.01 mV at tt / slow_cold / fast_hot). In the
gap tick before phase 3 (tick 11: OTA_o reset, x_o open, x_e not yet closed) OTA_o's inputs float,
and at x_o's turn-off their CM fell from 427 to 361 mV (slow_cold, real time, conversion 2;
vcmi 433 mV); with the pseudo-differential input pair the output CM then ran up to 0.85 V
(0.83 V at tt; 0.74 V with ticks 4 times longer). Phase 3 starts from there: the output CM dips
to 0.56 to 0.58 V and recovers with a time constant of about 26 to 32 ns (tt) against the
phase's 37.5 ns to the next pair's sampling edge. A CM error of 15 mV moves the next pair's
thresholds by about 3 mV (split-tail comparators, about 0.2 mV a mV): inside the redundancy.
Cures to weigh, in the circuit: keep OTA_o's inputs held through the gap tick, or a CM loop that
holds the output CM while OTA_o is reset.

## Cause 3 (circuit, not changed here; mended by the logic in cause 4): settle_half missed at slow_cold
err_half_mv stays 2.52 mV at slow_cold with equal states (half amp2 readings of conversions 2, 3
and 5: 2.52, 1.35, 1.42 mV; conversions 0, 1, 4: 0.10, 0.50, 0.35 mV; every amp1 reading within
0.1 mV). It is settling, not a bench effect: from phase 3's start the real-time and the
4-times-stretched runs follow the same trajectory in absolute time (conversion 2, differential
pair output: -190 / -192 mV at 1 ns, +30.1 / +29.2 at 15 ns, +72.6 / +71.9 at 30 ns, +77.1 / +76.4
at 37.3 ns, settled +79.6 mV), and the real-time run reads it at 37.3 ns. Phase 3 starts with a
large kick away from its target (conversion 2: -190 mV for +80 mV; conversion 3: +65 mV for
-74 mV) when the pair output meets the next pair's sampling caps, which still hold the previous
conversion's sample in the bench's load (benches/nextload.inc), and after the CM run-up of
cause 2; the errors follow the step from the previous output (400, 154, 154 mV steps for
conversions 2, 3, 5; 6 mV for conversion 4) except conversion 1 (640 mV, 0.50 mV). The row stays
open for the circuit (a faster phase 3 at slow_cold, a smaller kick at its start); whether the
next pair's real bottom-plate levels at that instant give a larger or smaller kick than the
bench's load was not run.

## Cause 4 (circuit): what the 2.5 mV at slow_cold was made of, and the fix
Split (slow_cold, schematic; the composed half-rate deck of `signoff sim signoff/ossrac.toml settle
--corner slow_cold` copied outside the repository and changed as listed, both runs each time; an
ideal 50-ohm switch where named, closed in tick 11 of every conversion in both runs). err_half_mv,
then the amp2 errors of conversions 0 to 5 (mV):

| run | err_half_mv | amp2 errors |
|---|---|---|
| as built | 2.469 | 0.09 0.49 2.47 1.26 0.26 1.33 |
| kick removed: the next pair's load caps set to that conversion's settled amp2 in tick 11 | 0.448 | 0.09 0.26 0.33 0.40 0.26 0.45 |
| CM run-up removed: OTA_o's inputs held at vcmi in tick 11 | 1.825 | 0.07 0.32 1.82 0.88 0.03 0.92 |
| both | 0.229 | 0.07 0.23 0.06 0.10 0.01 0.11 |
| br four times wider (wn 16 um, wp 32 um), nothing else | 6.798 | 1.30 6.80 1.51 1.09 1.02 1.10 |

So at conversion 2 (the worst reading) the kick is about 1.8 mV, the CM run-up about 0.3 mV and
the plain settling 0.06 mV (0.23 mV at conversion 1, a full-scale output from reset); the parts
do not add (0.4 mV is their interplay). The waveforms show why the kick costs so much: the pair
output follows OTA_o through br, a tgate that at 0.6 V and slow_cold is weak; 10 ns into phase 3
(conversion 2, inputs held) OTA_o's output stood 59 mV (differential) ahead of the pair output
while the load moved about 9.5 mV/ns, about 9 kOhm a side with the 0.7 pF of load (an estimate
from the waveform), a time constant of about 6 to 7 ns for the previous sample's charge.
A wider br was worse (last row): with the CM run-up still there, 10 ns into phase 3 of conversion
1 the pair output's CM had fallen to 546 mV, and at 37.45 ns OTA_o's output still moved (-317.1 mV;
the settled pair output -319.9 mV); not traced further, and a wider br with the inputs held was not run to its end.
The bench's load is right in charge: the next pair's odd caps hold Cs at its DAC level and Cf at
its residue 2v - D VR, whose mean with Cs = Cf is its input v, the previous sample that
benches/nextload.inc holds (an argument, not a run).

Fix (the logic): at half rate s_o and sa_o of pairs 2 and 3 rise a tick before their slot, in the
gap tick of the pair before, while its rst_o shorts OTA_o's outputs and br carries that to the
pair output, so the next pair's caps leave the previous sample's charge there, not at phase 3's
start (rtl/ossrac_ctrl.sv; benches/phases.inc's next-pair lines follow: [11,16), sa [11,15)).
Pair 1 keeps its slot. The logic bench is met with it (`signoff sim signoff/ossrac.toml logic
--corner tt`: 0 failures, 0 unknown outputs).

Input hold, now in pair_core and drawn. First tried on the schematic alone: OTA_o's inputs held
at vcmi in the gap tick by two 1 um NMOS in series a side (gates x_ob and rst_o, four devices);
with the phase change it gave 0.6054 mV at slow_cold (against 0.856 mV without it), 0.0970 at tt
and 0.1581 at fast_hot (`signoff sim`, schematic), cm_diff_mv 3.88 / 9.51 / 12.27 mV; with ideal
switches in their place (outside the repository) 0.570 mV. It was left out because the drawn
pair did not draw it, and that change was not kept; it is made again from this description:
- ip/pair_core.sp: xhnx, xhnr (sgon) and xhpx, xhpr (sgop), 1 um / 0.13 um NMOS, the x_ob device
  on the summing node and the rst_o device on vcmi. x_ob and rst_o are both high only in the gap
  tick (half rate: x_ob [11,17), rst_o [1,7) and [11,12) for pair 1; pairs 2 and 3 alike in their
  slots); x_ob is low all through full rate, so there the summing node sees only the x_ob
  device's junction and overlap, and rst_o's edges reach the inner node only. At half rate
  rst_o also falls at amp1's start, with the x_ob device open. The edges shared with the hold's
  turn-off: rst_o falls where x_e rises (start of phase 3); x_ob falls where rst_o rises (x_o
  closes, start of sampling, sa_o closing the top plates to vcmi anyway). The logic gives no
  tick between rst_o's fall and x_e's rise (both the gap tick's end edge, same driver), so the
  break is by the gates' levels only: both are NMOS over vcmi. Measured (pair 1's lines from
  benches/phases.inc through stage_pair's drivers, a 780 ns run from power-on, decks outside the
  repository, 159 and 166 CPU s): the two lines cross near 0.75 V (x_e through 0.6 V 18.4 /
  15.3 ps before rst_o, at slow_cold / fast_hot), and rst_o is under 0.9 V 22.5 / 9.2 ps before
  x_e is over it (vcmi 0.433 / 0.321 V), so near the crossing both devices are at most weakly
  on, for tens of ps, with the summing nodes at vcmi on both sides. At the gap tick's start
  rst_o rises through 0.9 V 42 / 20.7 ps after x_o fell through it (x_o opens first), and at
  x_o's closing 101 / 57 ps after x_ob fell. The settle runs hold the hold's effect, overlap
  included. A tick of non-overlap would take a line of its own from the logic; not done.
  In the power-on preset (rst_o held high, no valid codes) the hold also closes in x_o's other
  open ticks at half rate, phase 3 included; not run.
- layout/pair_core.py: in topsw_o (the odd stage's top-plate switches) one pair at each end of
  the row, mirrored about the row's centre, the x_ob device next to the x switch, the inner node
  a Metal1 bar between the two devices; two more gate tracks (xb, rst) in the cell. x_ob joins
  only that cell and is labelled there (its channel stub track is gone); rst_o has one more run
  down to its channel track.

Results (this tree, schematic, `signoff sim signoff/ossrac.toml settle --corner C`, run
folders outside the repository; before: the table below, the phase change alone):
| corner | err_half_mv before / with the hold | err_full_mv (stage 2) before / with | cm_diff_mv before / with | ngspice CPU s (full + half) |
|---|---|---|---|---|
| slow_cold | 0.856 / 0.619 | 0.0117 (0.0118) / 0.0101 (0.0183) | 9.734 / 3.999 | 246 + 325 |
| tt | 0.1582 / 0.0973 | 0.0215 (0.0311) / 0.0218 (0.0236) | 17.28 / 9.564 | 236 + 322 |
| fast_hot | 0.0798 / 0.177 | 0.0171 (0.0335) / 0.0196 (0.0329) | 17.62 / 12.42 | 292 + 369 |
slow_cold's amp2 errors (conversions 0 to 5): 0.11 0.30 0.58 0.56 0.29 0.62 mV. 0.619 against
the 0.6054 of the first try: not the devices' order: with the gates swapped (rst_o device on the
summing node, x_ob device on vcmi; the composed half-rate deck run alone outside the repository,
one ngspice each, 363 and 357 CPU s) 0.624 mV at slow_cold and 0.186 mV at fast_hot, against 0.619
and 0.177 as drawn. What else differed in the first try's tree is not known (its diff is lost).
fast_hot is worse with the hold (0.0798 to 0.177 mV, the first try 0.1581; the conversions near
full scale and at +-74 mV) while met with room; not traced.

The drawn pair (`make layout`, 373.5 x 143.6 um, was 373.5 x 144.1: the x_ob stub track left
the channel), `signoff run signoff/pair_core.toml`: SIGNOFF PASS; DRC no violation; LVS 391
devices and 56 ports match (387 before; 408 devices a side before merging, 404 before); the planted fault
layout_pattern_typo caught by LVS; settle_full on the extracted pair 0.208 / 0.2739 / 0.0947 mV
at tt / slow_cold / fast_hot (the CI run of e6e7c6f: 0.2734 mV at slow_cold, from 0.084); 8 min
wall. Extracted (Magic, capacitance only) against the same extraction of the last commit's
layout: sgop 45.46 to 46.34 fF, sgon 46.55 to 47.32 fF (sgon-sgop 1.37 to 1.41 fF), tpo and tno
+0.5 fF, rst_o 28.4 to 41.7 fF, x_ob 0.3 to 8.5 fF.
In the clean-clone CI run of 8191f67 (schematic) with the hold: settle_half 0.0973 / 0.619 /
0.177 mV at tt / slow_cold / fast_hot as above, convert_half 48.055 dB at tt, power-on and
mode-change codes 0 off at all three corners, and the half-rate power up from 0.527 to 0.590 mW
at tt (signoff/pending, hold_power). Not run with the hold: the extracted pair at half rate
(signoff/pair_core.toml judges settle_full only), stab and noise (their switch copies have no
hold; it is open in both of their modes but the gap tick).

br's width, with both parts (slow_cold, half-rate deck only, copies outside the repository):
wn 8 um / wp 16 um gave 0.284 mV (0.11 0.28 0.19 0.09 0.15 0.10), wn 16 / wp 32 um 2.390 mV
(1.83 2.39 0.99 0.78 0.93 0.78); br stays 4 / 8 um: a wider br moves the drawn pair, the stab
bench's copies and OTA_o's phase-3 load, its tt and fast_hot figures were not run, and why the
widest is worse was not traced.

Result with the phase change alone, as committed (`signoff sim signoff/ossrac.toml settle
--corner C`, schematic; 10 to 20 other ngspice runs shared the 8 cores):

| corner | err_half_mv before / after | err_full_mv after (stage 2) | cm_diff_mv after | ngspice CPU s (full + half) |
|---|---|---|---|---|
| slow_cold | 2.519 / 0.856 | 0.0117 (0.0118) | 9.734 | 277 + 365 |
| tt | 0.2041 / 0.1582 | 0.0215 (0.0311) | 17.28 | 278 + 367 |
| fast_hot | 0.1451 / 0.0798 | 0.0171 (0.0335) | 17.62 | 283 + 367 |

Before: the table of cause 1 (the tree before the sub-ADC's restored strobe and the longer
bootstrap cap). settle_half is met at all three corners, with 0.14 mV of room at slow_cold.
Not run with the phase change: stab and noise (they do not use the phases); the extracted pair
(signoff/pair_core.toml runs settle_full only, whose phases did not change); other corners than
these three. convert_half and power at tt: see signoff/pending and docs/runtime.md.
