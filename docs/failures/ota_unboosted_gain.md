# ota_tel: plain telescopic cascode short of 60 dB

Seen: first cut of ota_tel (NMOS input, plain NMOS and PMOS cascodes), open-loop test at tt,
schematic: A0 = 54.7 dB.
Cause: the kit's lv NMOS has an intrinsic gain gm/gds of only 15 to 25 at the 0.15 to 0.45 V of
Vds a 1.2 V telescopic leaves it (device sweep at tt: 12 at L = 0.13 um, 17 at 0.3 um, 24 at 1 um,
Vds = 0.3 V). The NMOS side's output resistance, gm_cas ro_cas ro_in, caps A0 near 50 dB whatever
the PMOS side does (the lv PMOS reaches 40 to 80 at L = 0.3 to 0.5 um).
Fix: regulated NMOS cascodes, one common-source booster each (L = 1 um, about 2.7 uA), loaded by a
small PMOS from vbcm. The booster's Vgs also sets the input drains, so the NMOS cascode bias
branch went away. A0 = 64.9 dB at tt (schematic), set by the PMOS cascode side.
