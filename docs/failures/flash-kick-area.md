# Larger flash input devices moved every threshold through their kickback

Seen: benches/thresholds.sp at tt, no mismatch (schematic), split-tail comparators with flash
inputs of 16u x 1u (0.5u tails): flash_err_max_mv 10.55 (the +-160 mV thresholds pulled in to
about +-151 mV at both CMs) and sub_err_max_mv 16.53 (+-80 mV pushed out to +-92 to 96 mV). With
8u x 1u (1u tails): 6.55 and 8.53 mV; with 8u x 0.5u, the old area: 2.56 and 4.53 mV.

Cause: after a comparator decides, dm, dp and its tails fall to 0 and every input device sits in
triode with its whole channel: the gate takes Cox W L (Vg - VT), about 190 fF a terminal for
16u x 1u against 49 fF for 8u x 0.5u (ac at the decided state, tt). The comparators far from
their thresholds decide first, and their charge differs between inp and inn by Cox W L times the
input: a gain error on whatever node they share, while the comparator at its threshold is still
integrating. In this bench the residue carries the three flash gates and the sub-ADC's two, the
taps t1/t3 only the sub-ADC's, so the sub-ADC's thresholds moved out and the flash's (its taps
recover more slowly behind the ladder) moved in. The error grows with the area while the offset
falls only with its square root: 3 sigma of three comparators plus this error was lowest near the
old area.

Fix: flash inputs back to 8u x 0.5u, latch NMOS and split tails kept (comparator-offset-latch.md).
