# Stage 3 took D = 0 at half rate with 62 mV of overdrive (shared-tail comparator, low input CM)

Seen: the power bench's half-rate run at tt (DC input, whole converter, logic co-simulated).
Stage 3 (pair 2, odd) takes D = 0 in alternate conversions on an input of -141.7 mV (D = -1 due;
the redundancy takes the 0) and once on +168.8 mV (D = +1 due; residue +337 mV, code 2 LSB off).
Stage 6 (pair 3, even, strobed on the same tick) takes D = 0 once on -173 mV. At full rate stage 3
decides -1 on -142 mV every time.

Where the decision goes wrong: a rerun of that deck up to 2.6 us with the sub-ADC's nodes saved
(strobe, hi, lo, the latches, the -VR/4 comparator's om, op, dm, dp, tail, the taps):
- The strobe fires at tick 15, 25 ns before amp, on a settled input (-141.7 mV), and the latches
  hold what the comparators show at amp's rise: the strobe timing, the latches and the DAC
  selects do what the logic asks. The code and the DAC use one decision [R7].
- The -VR/4 comparator itself decides wrong: its om and op part by only about 20 mV 0.7 ns after
  the strobe (a near-balanced decision, with 62 mV nominal overdrive), and its answer alternates
  with the other comparator's previous answer (the conversion after a +1 goes wrong).
- At half rate pair 1's output (stage 3's input) sits at a CM of 574 mV at the strobe, 26 mV
  below the ladder's 600 mV; at full rate it sits at 600 to 620 mV. At the strobe every tap dips
  by about 20 mV and the inputs by about 15 mV (four comparators strobed on the same tick).

Cause: the StrongARM in this tree (ip/strongarm.sp, one tail shared by the signal and the
reference pair) compares the sum of the four input currents on each side. With a large signal on
the inputs and the devices turning on from the tail's fall (weak inversion first), the comparison
is pulled towards the largest gate of each side, and the threshold follows the CM difference
between the input and the taps by more than 1 mV a mV. A sub-ADC bench at pair 2's half-rate
timing (subadc15 on refnet, drv buffers, the stage-3 input's waveform over a conversion, a +1
conversion before each test value) gives:

| comparator | input CM | D at -85 | -95 | -105 | -115 .. -145 mV |
|---|---|---|---|---|---|
| this tree's (one tail) | 0.574 V | 0 | 0 | -1 | -1 |
| this tree's (one tail) | 0.600 V | -1 | -1 | -1 | -1 |
| split tails (4u x 0.6u inputs) | 0.574 V | -1 | -1 | -1 | -1 |

So the -VR/4 threshold moves from -80 mV to between -95 and -105 mV on the bench alone from the
26 mV CM difference; in the converter the taps' and inputs' dips at the strobe move it further,
to about -140 mV, where the other comparator's previous state tips it. The +VR/4 threshold moves
out alike (D = 0 on +168.8 mV).

Fix: the comparator with a tail for each pair (signal pair, reference pair), whose threshold
follows a CM shift by about 0.2 mV a mV (docs/failures/flash-threshold-cm.md where that cell
comes from; ip/strongarm.sp is sized there, not here). With it the bench above decides -1 from
-85 mV on at 0.574 V CM. No change to subadc15, the logic's strobe and capture ticks, or the DAC
selects: they were not the cause. A lower half-rate CM of the pair outputs remains (26 mV); with
the split tails it costs about 5 mV of threshold, inside the redundancy.

The same power deck at half rate to 2.65 us with the split-tail comparator (and this tree's
other cells): stage 3 decides -1 in every conversion from 0.8 to 2.42 us (inputs -88 and
-138 mV, CM 574 to 618 mV); with this tree's comparator it took D = 0 on -91, +147 and -139 mV.

Runs (tt, schematic): the power deck's half-rate run to 2.6 us with the sub-ADC's nodes saved
(this tree's comparator) and to 2.65 us (split-tail comparator); the sub-ADC bench above (three
runs). Not run: other corners, the half-to-full change, the convert_half record, the power bench
through signoff.
