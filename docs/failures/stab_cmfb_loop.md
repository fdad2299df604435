# stab bench: the loop through cmc never reaches 0 dB

Seen: the CM loop broken at cmc (CMFB output to the OTA's load gates), Middlebrook injection, tt:
|T| at most -4.9 dB (full) and -4.7 dB (phase 3): no crossover, so no phase margin to print.
Cause: with the pseudo-differential input pair, the summing-node CM is itself fed back through
Cf (the MDAC's CM loop), which holds the output CM during amplification; the SC CMFB then only
trims it. Its gain is further divided by the sense caps against the PMOS load gates (about 0.3).
Fix (of the measurement): the CM loop is broken at the OTA gates with common-mode injection; that
loop carries both the Cf path and the SC CMFB path, crosses 0 dB (60 to 94 MHz) and gives the
printed cmfb_pm figures. The loop through cmc alone is printed too (cmfb_cmc_tmax_db_*).
Still open: a reset-phase configuration (outputs shorted, inputs at vcmi), where the CMFB is the
only CM loop, is not in the bench yet.

Later (review R15): stab now breaks the CMFB's own loop at the OTA's cmc pin in each CMFB phase.
In the refresh phase (OTA in reset, outputs shorted, inputs at vcmi) the CMFB is the only CM loop:
it crosses 0 dB at 60 to 150 MHz with 85 to 108 deg (tt, slow_cold, fast_hot, schematic). In the
share phase (amplifying) the loop through cmc stays below 0 dB (largest |T| -4.7 to -6.2 dB), as
before: those configurations print cmfb_tmax_db_* and no margin; the rows take the refresh-phase
margins.
