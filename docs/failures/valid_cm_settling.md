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

## The power bench on an input away from every threshold (split-tail comparators)

benches/power.py now uses +1.25 mV, the middle of code 128: on the ideal converter every stage
takes D = 0 and every comparator's input lies at least 40 mV from its threshold (stage 6; the
flash 80 mV; power.threshold_margins), so a code that differs is an error, not a redundancy
choice. Each mode's power is taken in the run that powers on in it, and each change's codes are
compared with the steady code of the new mode from the other run. Run at tt on the schematic,
`signoff sim signoff/ossrac.toml power --corner tt` (NS = 3; run full 5.9 us, run half 4.2 us,
both finished), twice with the same figures (the second with the data file at 17 digits): every
valid code is 128 (3 after each power-on, 3 after full to half, 4 after half to full);
pon_wrong_codes 0, change_wrong_codes 0, p_full 1.0969 mW, p_half 0.5585 mW, ratio 0.5092. The
circuit's residues at the end of the last amplify phase are 2.5, 4.9 to 5.0, 9.8 to 9.9, 19.3
to 19.9, 38.5 to 39.7 and 75.7 to 79.2 mV: at least 40 mV from the next comparator's threshold.
A hand-run copy of run half carried on to 5.4 us (25 full-rate conversions after the change)
gave 16 valid codes after the wake, all 128.

Worst of the six stage CMs at the end of amplify for the sample each valid code belongs to,
against the mode's steady CM (full rate: run full at 3.1 us, the last conversion before its
change; half rate: run half at 2.9 us; half to full also against the 5.4 us run's end):

| entry | valid rises | samples 0 1 2 3 4 ... from the first valid one | worst stage CM off (mV) |
|---|---|---|---|
| power-on, full rate (preset ends at 1.41 us; sample 0 is the 10th after it) | 2.672 us | 0 to 4 | 4.5 3.5 2.5 1.8 1.2 (stage 2) |
| power-on, half rate | 2.132 us | 0 to 3 | 0.8 0.6 0.2 0.2 |
| full to half (change asked at 3.1 us) | 5.044 us | 0 to 3 | 1.9 1.5 1.2 1.0 (stage 2) |
| half to full (change asked at 2.9 us; against the 5.4 us run's end) | 3.716 us | 0 to 12 | 25.7 20.7 16.3 12.9 10.2 8.1 6.5 5.2 4.1 3.3 2.5 2.0 1.6 (stages 4, then 2) |

- No code moved: with 40 mV of margin at every comparator, and the split-tail comparators
  moving their thresholds by about 0.2 mV a mV of CM (ip/flash2.sp), CM errors of this size do
  not reach a decision. This agrees with the reading above: the codes off in the earlier runs
  came from the input's nearness to stage 2's threshold and from the shared-tail comparator's
  half-rate decisions, not from settling.
- By the criterion the holds were set with (the samples whose worst stage CM is more than 2 mV
  from the mode's steady CM), on this circuit:
  - HALF_CONV = 6 holds (1.9 mV at the first valid sample);
  - the half-rate power-on needs no hold (0.8 mV);
  - PON_HOLD = 9 is short by about 3: 4.5, 3.5, 2.5 mV at the first three valid samples; and the
    full-rate reference was still moving (0.4 to 0.6 mV a conversion at 3.1 us; at 5.4 us in the
    wake run the full-rate CMs sit 0.1 to 1.3 mV lower), so 3 is a lower bound;
  - WAKE_CONV = 4 is short by about 11: after the wake the even stages' CMs (OTA_e, powered down
    at half rate) start 25.7 mV high at the first valid sample and shrink by about 0.8 a
    conversion; they are within 2 mV from the 12th valid sample, so WAKE_CONV about 15.
  The logic is not changed here (rtl/ossrac_ctrl.sv); a circuit remedy for OTA_e's CM after
  wake (R6, R12) would shorten the hold instead.
- The full-rate power still rises after valid: vdda 1.056 mW over 2.2 to 2.3 us, 1.074 mW over
  3.0 to 3.1 us in run full; after the wake it levels at 1.101 mW (vdda + vddd) from about
  5.1 us. p_full (2.8 to 3.1 us) is so about 0.4 % low, and p_ratio about 0.002 high. The
  half-rate power agrees between the runs (0.559 mW: run half before its change, run full at
  its end).

Both runs at tt; the corners were not run.

## Still open
- Stage 3's half-rate decisions (D = 0 with 169 mV at its input): the shared-tail comparator's
  threshold follows the input CM, 26 mV low at half rate; strobe, latches and DAC selects do
  what the logic asks (docs/failures/half_rate_subadc_cm.md). Not tested with the split
  tails: the power bench's input now gives stage 3 5 mV, far from its thresholds.
- PON_HOLD and WAKE_CONV against the 2 mV criterion on the split-tail circuit (above): about
  12 and 15, not 9 and 4; codes at tt are right either way on this input. The corners were not
  run.
- A circuit remedy would shorten the full-rate hold: at full rate the preset ends with vbcm, and
  so the stage CMs, still 14 to 42 mV off. Not tried here.
