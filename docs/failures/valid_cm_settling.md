# valid rose while the stage CMs still settled; codes off for another reason (review R6, R12)

Seen: the power bench at tt (benches/power.py, DC input +0.12375 V, the middle of code 177) on
the circuit before the R16 change gave 2 valid codes 1 LSB off after half-rate power-on and 1
code 2 LSB off after the full-to-half change (pon_codes, mode_change_codes).

Runs on the present circuit (tt, schematic, `signoff sim signoff/ossrac.toml power --corner tt`):
in both, the full-rate run finished and the half-rate run stopped at 2.670 us with 'timestep too
small' (R16, docs/failures/vrefp_timestep.md). The stop time is the same with either logic, since
valid drives nothing, so the bench printed no figure; what follows is read from the full-rate
run's data file. For each entry the table gives the worst of the six stage CMs at the end of
amplify, against the last CM of that mode in the run, for the sample each valid code belongs to:

| entry | samples after it | worst stage CM off (mV) |
|---|---|---|
| power-on, full rate (preset ends at 1.41 us) | 0 1 2 3 4 5 6 7 8 9 | 42 31 23 17 13 9.3 6.6 4.7 3.2 1.7 |
| power-on, half rate (preset ends at 1.61 us) | 0 1 2 | 1.2 1.0 0.4, then the run stopped |
| full to half (first half-rate conversion at 2.92 us) | 0 1 2 3 4 5 6 7 | 9.9 9.2 8.1 5.8 3.8 2.4 1.4 0.8 |

The full-rate reference was still moving by about 0.5 mV a conversion at the change, so the
full-rate figures are low by a few mV.

## Cause of the CM settling, and the fix (logic)
- Full rate after power-on: the preset stores vcm - vbcm on each sense cap while the bias
  settles, but at its end the stage CMs are still 14 to 42 mV high (the later stages the most).
  In normal operation they then settle by about a quarter a conversion, faster than during the
  preset, so a longer preset would not help; normal conversions with valid held low do.
- Full to half: at the change, OTA_o takes on the even caps and, through br, the pair output
  that OTA_e drove. Every stage CM drops from about 602 mV to about 593 mV and undershoots by
  8 mV for three conversions. Before this change only half to full had a hold (WAKE_CONV).
- Half rate after power-on: the stage CMs are within 1.2 mV when valid rises.

rtl/ossrac_ctrl.sv now has two holds. Each is the number of samples whose worst stage CM is more
than 2 mV off in the table:
- PON_HOLD = 9 full-rate conversions after a preset that ends at full rate. valid then rises
  PON_CONV + PON_HOLD + 3 = 26 conversions after reset.
- HALF_CONV = 6 half-rate conversions after a change to half rate. valid rises 8 conversions
  after the change.

A preset that ends at half rate keeps its fill of 2, and the conversion itself is unchanged. The
logic bench models both holds (a sample is corrupt while they run). Rule 26 checks valid's delay
against known answers worked out from the tick table: 426 ticks from reset at full rate, 170 at
half rate, 138 from br's rise and 122 from br's fall.

Costs: convert_full's segments spend 9 more conversions on warm-up (26 of 60, each segment
0.9 us longer), convert_half's are unchanged, and the power bench's full-rate run is 2.1 us
longer (7.4 us).

## What the holds do not cure: the codes that miss come from sub-ADC decisions
The rows' misses on this circuit do not come from the CM settling. Each stage's differential
output at the end of amplify, read from the same data files, shows the following.
- The bench's input leaves stage 1 a residue of -72.0 mV (-0.225 VR), 8 mV from stage 2's -VR/4
  threshold. Stage 2 takes D = 0 in most conversions and D = -1 in some (output -141.7 mV or
  +168.8 mV): a legal choice within the redundancy, not one "away from every sub-ADC threshold"
  as power.py's docstring says.
- At half rate, stage 3 (pair 2, odd) takes D = 0 in 8 of 12 conversions, whatever its input:
  -141.7 mV (where D = -1 is due, and the redundancy absorbs the 0) and +168.8 mV (where D = +1
  is due). With +168.8 mV its residue is +337 mV, past VR. Stages 4 to 6 then leave their range
  (+353, +386, +449 mV) and the code is 175, 2 LSB off. This is the one wrong code after the
  change in the earlier run on this circuit (sample 1, not sample 0, whose stage CMs were
  furthest off), and again at 6.4 us in the later run, 3 us after the change, with every stage
  CM settled within 0.3 mV. At full rate stage 3 decides -1 on -142 mV every time.
- At full rate a D2 flip moves the code by 1 LSB once in the later run (176 at 3.42 us, CMs
  settled). The input sits 0.5 LSB from the code edges, so errors of a few tenths of an LSB
  from the other D path show up.

Both runs at tt; the corners were not run.

## Still open
- Stage 3's half-rate decisions (D = 0 with 169 mV at its input): the shared-tail comparator's
  threshold follows the input CM, 26 mV low at half rate; strobe, latches and DAC selects do
  what the logic asks (docs/failures/half_rate_subadc_cm.md).
- The power bench's DC input is 8 mV from stage 2's threshold, so its code checks count
  redundancy choices as well as settling.
- The half-rate run stops at 2.670 us (R16). The half-rate power-on codes past the third, and
  the half-to-full change, were not seen on this circuit. A diagnostic copy of that run with
  `.option rshunt=1e10` stopped earlier, at 0.995 us.
- A circuit remedy would shorten the full-rate hold: at full rate the preset ends with vbcm, and
  so the stage CMs, still 14 to 42 mV off. Not tried here.
