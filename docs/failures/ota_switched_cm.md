# ota_tel / cmfb_sc: output CM 4 to 8 mV off vcm in switched operation (R13)

Seen: one pair at full rate (stage_pair with the next pair's sampling load, DC input +0.1 V
differential, tt, trapezoidal with `rshunt=1e10` so that the R16 stop stays away, start from an
operating point with the CMFB caps, outputs and vbcm set by `.ic`, 40 conversions; a private
deck, not a bench). Output CM at the end of amplify after 39 conversions: OTA_o +4.2 mV,
OTA_e +7.8 mV, both still falling by under 0.02 mV a conversion. The OTA alone at its CMFB
steady state (ota_margins) put it within 0.6 mV. A start from 0 V with `uic` (as wake_cm and
chain_cm) puts every CM 0.2 to 0.6 V low in the first conversions, as the bias comes up under
CMFB caps that hold the `.ic` charge. The SC CMFB then corrects only about 10 % of a CM error a
conversion (the refresh caps, 2 x 19 fF, share with 148 fF of sense caps and about 0.3 pF of
load gates), so those runs had not settled.

Causes found (same deck, printing the summing-node CM, cmc - vbcm, the sense-cap voltage and
the output CM through the conversion):
1. Summing-node CM. The input pair has no tail, so its current follows the summing nodes' CM;
   the SC CMFB holds output CM - vcm = cmc - vbcm, and passes every mV of cmc that the loads
   need straight to the output. OTA_e's summing nodes sat 3.4 mV under its own vcmi at the end
   of amplify (the top-plate switch's charge, OTA_o's vcmi 0.5 mV under OTA_e's, and OTA_o's
   +4 mV output CM through Cs), so its loads needed cmc 4.1 mV over vbcm. The same
   mechanism carries a stage's CM error to the next at about 0.87 (pair readings: +4.2 mV
   in, +7.8 mV out), which is why the chain's error grew from stage 1 to stage 6.
2. The refresh samples a disturbed vbcm. The refresh (ph_r = reset) ends at the start of
   amplify, when the pair's switching kicks vcmi by up to +53 mV (a stage's top plates put on
   vcmi) and the replica followed it: vbcm at the refresh's end was 3.6 mV under its value at
   the end of amplify, and the output CM moves 1:1 with that.
3. Not found: a further 1.7 to 3.7 mV of sense-cap voltage (output CM - cmc - (vcm - vbcm))
   at the end of amplify. Ideal switches in cmfb_sc (no charge injection) left it the same
   (5.0 against 5.1 mV after 7 conversions), and reltol 1e-4 moved it by under 0.2 mV, so it
   is neither the CMFB's switch charge nor step control. Gate tunnelling of the load gates
   (68 pA, op) and the rshunt (73 pA) account for about 0.3 mV. The share phase ends with the
   amplify switch and the next stage's sampling switch (tick 16), whose opening moves the
   output CM by -120 mV within 40 ps; that the balance is struck there is the next suspect.

Fix (first cut, ip/ota_tel.sp and ip/cmfb_sc.sp):
- A feedforward replica R1 (two half-circuit fingers with their input gates on inp and inn,
  a regulated cascode, PMOS cascode, one load finger on vbcm and one on vbff, its own error
  amp to vcm) drives vbff, which gates half of each main load (3 of 6 fingers); cmc gates the
  other half. vbff supplies the load current that the real summing-node CM asks for.
- vbcm's replica and both error amps take vcmi through an RC (110 kOhm, 148 fF); vbcm has 3 MIM
  units (222 fF) in place of 1.
- cmfb_sc charges its refresh caps to vbcm through an RC (220 kOhm, 148 fF).

Results after the fix (the same pair deck, 30 conversions, still moving by 0.01 to 0.1 mV a
conversion): tt OTA_o +1.39 mV, OTA_e -0.07 mV; slow_cold -1.34, -2.07 mV; fast_hot +5.21,
+2.87 mV. At fast_hot OTA_o's loads still need cmc 1.95 mV over vbcm (the OTA alone: output CM
+1.7 mV in ota_margins), a mismatch of the replicas with the main branch that is not found yet,
on top of cause 3. These runs used the pair with 2 um top-plate switches. With the pair's 6 um
top-plate switches and 6 um DAC switches (one run, tt, 30 conversions) the summing nodes sat
7.5 mV (OTA_o) and 8.5 mV (OTA_e) under vcmi at the end of amplify, cmc - vbcm was -1.2 and
-0.8 mV, and the output CM +2.0 and -0.3 mV at the last conversion; OTA_e read +23 mV in one
conversion (19) and -2.1 mV in another (24), not explained yet. The chain (benches/chain_cm.sp)
has not run with this fix.

Run after the fix (signoff sim, schematic): stab, ota_pm_full/half 93.0/95.7 deg (tt),
93.9/106.9 (slow_cold), 92.8/93.6 (fast_hot), cmfb_pm_full/half 89.2/102.3, 88.2/108.0,
89.9/91.2 deg; ota_margins 45.1 mV (tt), 12.6 (slow_cold), 41.0 (fast_hot); noise 0.105 LSB
(tt), 0.100 (slow_cold), 0.126 (fast_hot). A0 was not read separately. Not rerun:
settle, the pair layout's settle_full, startup, power, convert (R1 adds about 10 fF to each
summing node and 24 uA to each OTA).
