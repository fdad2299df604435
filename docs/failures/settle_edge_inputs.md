# settle: edge inputs near stage 2's thresholds took different decisions in the two runs

Seen (settle at tt, schematic, with the sub-ADC's kickback delay):
- residues 10 mV from stage 2's +-80 mV thresholds: at half rate, +90.2 mV, the real-time run
  took D2 = 0 (pair output +0.178 V), the stretched run D2 = +1 (-0.133 V): err_half_mv 310 mV;
- residues 20 mV from them: at full rate, -99.9 mV, the real-time run took D2 = 0 (-0.199 V),
  the stretched run D2 = -1 (+0.120 V): err_full_stage2_mv 319 mV; at half rate likewise
  (err_half_mv 310 mV). Every reading whose decisions agreed differed by 0.3 mV or less.

Cause: stage 2's comparators read OTA_o's outputs. They strobe when the even caps' top plates
open, plus the sub-ADC's kickback delay (0.55 ns at tt). By then the top plates float, so OTA_o's
output node carries little load, and the comparators' own kickback (the tail turning on pulls
the input devices' sources down, and their gate-source capacitance drags the inputs) pulls the
output CM down by 20 to 27 mV during the decision (full rate, conversion 5: 0.601 V before,
0.574 V 0.75 ns after the edge, back in about 0.5 ns). The differential-difference comparator's
threshold scales with the ratio of the reference pair's overdrive (ladder CM 0.6 V) to the input
pair's, so the lower input CM moves -80 mV to about -100 mV (and +80 to about +90 to 100 mV). The
shift depends on the CM before the kick, which differs by 10 mV or so between the two runs, so
a residue within about 25 mV of a threshold may take a different D in each.

Fix (bench): the edge inputs sit 40 mV either side of each threshold (residues +-0.04 and
+-0.12 V), so both runs take the same D and the comparison is of settling alone. At tt every
decision then agreed (err_full_mv 0.096, err_half_mv 0.338).

Not enough at fast_hot (the same deck with signoff's fast_hot header, run outside the
repository): the real-time run took D1 = -1 for a stage-1 input of -0.020 V (threshold -0.080 V,
a 60 mV shift), and the stretched run D2 = +1 for a residue of +0.040 V (threshold +0.080 V);
err_full_mv 319, err_half_mv 309 there. Stage 1's comparators read the pair input behind the
bench's 1 kOhm, where the open top plates likewise leave little load. Shifts of 40 to 60 mV
approach the redundancy (80 mV less 3 sigma of offset, about 21 mV): the kick at the decision
instant is a circuit problem to solve before the corners can be judged.

Open (circuit): the shift is inside the stage's redundancy (+-VR/4 = +-80 mV less the
comparator's offset budget of 10 mV), so it is not a converter error, but it uses up to 20 mV
of that margin. Cures to weigh: less kick into that node (smaller input devices, a tail that
starts softly, or input devices whose sources do not swing), or a comparator whose threshold
does not follow the input CM. Not done here.

Since then (docs/failures/settle_states.md): the two runs of settle enter the counted conversions
in the same state (both take the warm-up at the real tick), and the stretch is 4. Part of the CM
difference before the decision came from the runs' unequal states, not from the kick. With equal
states (signoff sim, schematic, split-tail comparators), the output CM that stage 2's comparators
read (OTA_o at the end of amp1) differs between the runs by at most 4.7 / 1.0 / 5.5 mV at full
rate and 3.9 / 4.4 / 8.9 mV at half rate (tt / slow_cold / fast_hot), about 1 to 2 mV of
threshold, and every decision agreed in both runs at all three corners.
