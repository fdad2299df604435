# The even stage's feedback was positive

Seen: the first whole-converter run at tt (schematic, full rate) gave codes in steps of 32:
only stages 1 and 2 moved, every later digit was constant. A pair-1 run (settle deck, waveforms
saved) showed the pair output (OTA_e) going to the rails within a tick of every amplify phase,
with the same sign whatever the input.

Cause: in ip/pair_core.sp OTA_e's inp was wired to the p-side top plates (tpe), whose Cf_e
returns to outp: positive feedback. The odd stage had it right (p-side plates to inn through x_o).
The settle bench measured only the stage-1 residue at full rate, so it did not show this.

Fix: OTA_e's inputs swapped (tne to inp, tpe to inn). The settle bench now also prints the
full-rate stage-2 residue (the pair output) against its settled value.
