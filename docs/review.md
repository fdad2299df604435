# OSSRAC review table

Each finding of the plan's design review (R1 to R11), what in the design answers it, and the
test or run that shows it, with that run's result. Every figure here is from the schematic
(ngspice 45, the kit's models, junction areas and estimated wire loads), from the run named; a
run that was not made says so.

| # | finding | what answers it | test or run | result |
|---|---|---|---|---|
| R1 | half rate: OTA_o without feedback for a tick between amp1 and amp2 drives its output to a rail | rst_o shorts OTA_o's outputs in the gap tick (rtl/ossrac_ctrl.sv); x_o takes the odd caps off the summing node in phase 3; a_o never overlaps a_e or x_e (checked by the logic bench) | `signoff sim signoff/ossrac.toml settle --corner tt`: OTA_o output 1 ns into amp2, for +0.32, -0.32, +0.20, -0.04 V inputs | settle's real-time run at tt finished (trapezoidal method) before ngspice stopped in the stretched run: OTA_o's output 1 ns into amp2 was 0.236, -0.017, -0.069 and 0.001 V for the four inputs, moving from reset towards its targets (0.32, -0.32, 0.16, -0.16 V), never at a rail; amp2 ended at 0.3179, -0.3177, 0.1576 and -0.1596 V. Not yet shown at the other corners: settle stops there (signoff/pending) |
| R2 | phase 3: feedback taken behind br loses phase margin | f_e closes Cf_e at OTA_o's own output; br (and af_e, open at half rate) lie outside the loop; x_e about 300 ohm | stab, phase-3 configuration through x_e and f_e, at tt, slow_cold and fast_hot | ota_pm_ph3 112.4 deg at tt (stab, tt); ota_pm_half 78.6 deg at slow_cold and 98.7 deg at fast_hot (the worse of amp1 and phase 3). The stab deck models x_e, f_e and br as wide transmission gates, since a bootstrapped switch has no DC operating point for .ac (docs/failures/bootsw_small_signal.md): the bootstrapped f_e is not what the AC run holds, an open item in signoff/pending |
| R3 | slow_cold: mid-rail transmission gates barely conduct; the input sample lags with the signal (HD3) | bootsw (ip/bootsw.sp) for the input sampling and each switch near 0.6 V that opens every conversion; switches at vcmi are NMOS; br is a wide transmission gate (it is held closed for the whole half-rate mode, where a bootstrapped switch cannot recharge: docs/failures/bootsw_held_on.md) | ron: on-resistance of the 4 um input switch over 0.44 to 0.76 V | with the boost cap one 7 x 12 um MIM plate (docs/failures/bootstrap_boost_bcs.md) and the bench's current started after the switch closes: spread 26.82 ohm at tt, 41.83 ohm at slow_cold, 18.38 ohm at fast_hot, and 15.7 to 50.9 ohm at the four crossing corners (limit 300; `signoff sim ... ron`, not yet in a CI run; with one 7 x 7 um unit and the old bench start it was 429.5 ohm at ss, -20 C, bcs caps). The whole converter at tt (convert_full, transistors) gave SFDR 58.96 dB. The sampling-network bench giving tau(v) is not built yet (signoff/pending). br at slow_cold: convert_half at slow_cold (schematic with the input hold, commit d59e47d, trtol 1, four segments run outside signoff's corner choice, benches/convert_seg.py --corners slow_cold) gave SNDR 47.170 dB, SFDR 54.44 dB (limit 45), so the held-closed tgate carries the half-rate pair output there; not a CI run |
| R4 | telescopic headroom: tail at 0 V at slow_cold; NMOS cascode out of saturation at the swing floor at fast_hot | pseudo-differential NMOS input (no tail), vcmi from a replica of the input device, regulated NMOS cascodes (ip/ota_tel.sp) | ota_margins: smallest Vds - Vdsat with outputs at +-0.16 V | 43.4 mV at tt, 11.8 mV at slow_cold, -90.5 mV at fast_hot (missed: open in signoff/pending) |
| R5 | model: finite gain divided only the v_in term | waits for the model | model known-answer test | not built yet (the model is listed in signoff/pending) |
| R6 | wake-up and power-on: CMFB state lost, valid rises while codes are wrong | OTA power-down cuts current with series devices and holds cmc at vbcm; the even CMFB keeps refreshing at half rate (rf_e); valid is held low for PON_CONV + 3 conversions after reset and WAKE_CONV after a wake (parameters of rtl/ossrac_ctrl.sv) | power-on: every convert segment starts from every node at 0 V and reads codes from valid's first rise; mode change: the power run switches full to half rate | the power run at tt (power bench) ran from power-on through the change to half rate: 1.076 mW at full rate, 0.519 mW at half rate, ratio 0.483; codes were not checked there. The half-to-full run and codes checked from the first valid conversion are open (mode_change_bench in signoff/pending) |
| R7 | slow_cold: the DAC and the code use two readings of one comparator | subadc15 latches both decisions at amp's rise; the DAC selects and d_hi/d_lo are the same latched bits | decide: 10 uV from the threshold, decision time and code/DAC agreement | t_decide 1.13 ns at tt, 1.39 ns at slow_cold, 1.12 ns at fast_hot against a 12.5 ns deadline with the split-tail comparator (0.330, 0.525, 0.275 ns in the first run); code_dac_mismatch 0 at all three (decide bench). An undecided comparator leaves its previous bit, not D = 0 (docs/interfaces.md): both code and DAC take it, and such an input is within microvolts of the threshold |
| R8 | quarter rate needs a switch between the odd caps and OTA_o | x_o in ip/pair_core.sp, open in phase 3 | settle and stab include x_o | present in every pair run (settle, convert). The floorplan's reserved site waits for the layout |
| R9 | settle stimulus too small, and amp2's worst start states not reached | settle steps at +-0.32 V; at half rate +0.20 and -0.04 V put the stage-1 residue on stage 2's decision edges (+-80 mV) | settle at tt, slow_cold, fast_hot | the stimulus is in the headers of benches/settle_full.sp and benches/settle_half.sp (six counted conversions each: full scale both ways, then residues 40 mV either side of stage 2's thresholds); both decks finish at all three corners (docs/failures/settle_states.md) |
| R10 | CI runtime | the convert record runs in segments side by side (benches/convert_seg.py); lean drivers and comparators; saved nodes only | minutes of one convert_full run at tt and of the whole CI run | docs/runtime.md: one whole-converter run at tt simulates about 0.2 us a minute (a 128-sample record would take over an hour in one run), so the record runs in four segments side by side: 37 min for convert_full at tt (SNDR 48.94 dB) with 8 cores shared, three of its segments run twice after ngspice stopped them; the whole CI run's minutes are printed at the end of .ci/run |
| R11 | stage-1 error budget summed wrongly; 66 dB everywhere not needed | A0 about 64.9 dB at tt, 63.4 dB at slow_cold (open-loop test decks of ota_tel run outside the repository) | the model's dnl rows | waits for the model (signoff/pending) |

## Review of the first circuit (R12 to R18): state of this version

Figures from `signoff sim` runs of this version (schematic unless named); runs not made say so.

| # | what answers it | run | result |
|---|---|---|---|
| R12 | OTA power-down cuts the loads through the cascodes and keeps cmc at vbcm; OTA_e's vbcm held at OTA_o's (xvbh); pdb_e changes with br; CMFB preset for about PON_CONV x 100 ns after reset (rtl/ossrac_ctrl.sv, logic bench rule 25); valid held while the stage CMs settle: PON_HOLD 9 after a full-rate preset, HALF_CONV 6 after a change to half rate (logic bench rule 26, known answers) | power at tt (benches/power.py: two runs side by side, power-on at full rate then half, and at half rate then a wake; input at least 40 mV from every comparator's threshold; stage CMs per conversion) | `signoff sim signoff/ossrac.toml power --corner tt` on this version (schematic, trtol 1): 0 wrong codes after both power-ons and both changes, p_full 1.0994 mW, p_half 0.5273 mW, ratio 0.4796 (59.7 min wall on a loaded machine, 3,302 CPU s). Against the 2 mV CM criterion the holds are short (PON_HOLD about 12, WAKE_CONV about 15, from the earlier run of docs/failures/valid_cm_settling.md), though no code moved on this input: valid_holds in signoff/pending. In the clean-clone CI run of e6e7c6f: 0 wrong codes after power-on and after both changes at tt, slow_cold and fast_hot (pon_codes and mode_change_codes met); p_full 1.0994 / 0.6934 / 1.7441 mW, ratio 0.4796 / 0.4542 / 0.4888 at tt / slow_cold / fast_hot (the rows hold tt); in the CI run of 8191f67, with the input hold: codes 0 off at all three corners, p_full 1.1000 / 0.6942 / 1.7440 mW, ratio 0.5363 / 0.5235 / 0.5319 (the half-rate power rose with the hold, signoff/pending, hold_power) |
| R13 | vbcm replica at the main branch's drains with an error amp to vcm; CM feedforward replica on the summing nodes | pair runs outside the repository; power run at tt | steady stage CMs -8 to +3 mV at tt; the chain run at every corner has not finished (pending chain_cm) |
| R14 | settle: equal warm-ups, CMs printed, edge inputs 40 mV off the thresholds, no figure on a failed measure | settle at three corners, trtol 1 (`signoff sim ... settle --corner C`, benches/settle_run.py: both runs warm up at the real tick, then the counted conversions at the real tick and 4 times (full rate) or 8 times (half rate) longer) | err_full 0.0258 / 0.0064 / 0.0194 mV at tt / slow_cold / fast_hot (met); err_half 0.204 / 2.519 / 0.145 mV (missed at slow_cold: phase-3 settling from a large start kick, not a bench effect); every decision agreed in both runs; about 7.5 CPU minutes a corner. With the half-rate phase change (pairs 2 and 3 sample from the gap tick of the pair before, rtl/ossrac_ctrl.sv): err_half 0.158 / 0.856 / 0.080 mV, err_full 0.0215 / 0.0117 / 0.0171 mV, met; at the four crossing corners settle_half 0.116 to 0.330 mV (docs/failures/settle_states.md, cause 4; docs/crossings.md). With OTA_o's input hold (d59e47d), in the clean-clone CI run of 8191f67: err_half 0.0973 / 0.619 / 0.177 mV, err_full 0.0218 / 0.0101 / 0.0196 mV (schematic). On the extracted pair (a working copy of signoff/ossrac.toml with the drawn pair, before the hold) settle_half missed at slow_cold, 3.224 mV (docs/failures/pair_extracted_settle_half.md; signoff/pending, layout_in_ossrac) |
| R15 | stab with the switches as drawn, the CMFB loop in each phase | stab at three corners | all margins met (OTA >= 90.3 deg, CMFB >= 87.9 deg); stab_bootstrapped closed |
| R16 | xmgk in bootsw/bootsw2 (gp defined at turn-off), reference decaps back; trtol 1 in every transient deck, the one stated simulator aid: at trtol 7 a sub-ADC StrongARM's regeneration, taken in one 166 ps step, threw the first Newton iterate 1.2 V below ground (PSP through OSDI has no voltage limiting); cshunt was tried and dropped (it moved the stops) | docs/failures/vrefp_timestep.md | settle finished at tt, slow_cold and fast_hot with trtol 1 (runs outside CI); trtol 0.1 moved its figures by 0.03 mV at most (slow_cold); a convert_half segment that stopped at 0.207 us with trtol 7 ran to 1.2 us with trtol 1; in the CI run of 568b4f2 with trtol 1, thresholds at fast_hot stopped at 1.21 us. subadc15's delayed strobe now goes through restoring inverters (a clock edge whatever the delay's ramp): thresholds finishes at all three corners at trtol 7 and now runs there (at trtol 1 it still stops at fast_hot, a flash strobe); the convert_full record at trtol 7 still stops (segment 0 at 5.20387 us, and a continuous run at the same time), so the co-simulated decks stay at trtol 1 (docs/failures/vrefp_timestep.md, third section from the end). Fourth attempt (iterates logged, segment 0 at trtol 7 outside the repository): the stop is the even sub-ADCs' delayed strobe switching inside a 170 to 440 ps step (at tt all twelve tails at -1.28 V at its rise, 4.70387 us; at slow_cold the strobe line sd at -1.65 V at its fall, 0.76 us); a 19 fF MIM on each tail made tt and fast_hot finish but slow_cold still stopped (4.96 us) and decide's operating point failed at slow_cold, so it was taken out; strobing the comparators from the drv output itself (no kickback delay, a diagnostic) finished at tt and slow_cold. Next: the kickback delay from a logic edge (the strobe a tick later), then every deck at trtol 7: open |
| R17 | KLU, warm-up from the preset and the CM holds, four segments, convert records at tt only in CI; `set xtrtol=7` given up (its records stopped, R16), so the records run at trtol 1 | docs/runtime.md | convert_full at tt, trtol 1, four segments: SNDR 49.075 dB, 192 CPU minutes and 68.6 min wall on a loaded machine; at trtol 7 a segment stopped (R16), so trtol 1 stays and the trtol comparison could not be made. CPU minutes and wall time of the clean-clone .ci/run in docs/runtime.md; one continuous 128-sample record at trtol 1 (15.6 us, 105 CPU minutes) gave 49.075 dB against 49.109 dB for the four-segment record of the CI run of e6e7c6f: 1 code of 128 differs by 1 LSB, within the 0.2 dB asked (docs/runtime.md) |
| R18 | OTAs reset until amplify; break-before-make (logic bench rules 22, 23) | logic bench; settle's amplify-start readings | 0 failures; OTA outputs under 1 mV at amplify start at tt and fast_hot |
