# OSSRAC

OSSRAC is an 8-bit pipelined ADC IP for column-shared image-sensor readout on IHP SG13G2
(sg13_lv devices, 1.2 V). It converts at 10 MS/s at full rate and at 5 MS/s at about half the
power by capacitor reuse: at half rate each odd/even stage pair runs as a two-step cyclic
converter on its odd OTA, reusing the even stage's capacitors, sub-ADC and DAC through a third
clock phase, while the even OTA and its bias branch are off ("Design Approaches for Low-Power
Reconfigurable Analog-to-Digital Converters", 2004, section 4.3). Six 1.5-bit stages in three
pairs feed a 2-bit flash; digital correction adds the digits.

```
 vinp/vinn ─► PAIR1 ──► PAIR2 ──► PAIR3 ──► FLASH2 ─ 3b ─┐
 (1 kΩ/side)  │  ▲       │  ▲      │  ▲                    │
              2b ph      2b ph     2b ph                   ▼
 vrefp vrefn vcm ─► REFNET (rppd ladder + MIM decaps) ─► thresholds
 BIAS_GEN (rppd constant-gm, start-up) ─► ib1..ib6 (even ones off at half rate)
 clk (16 x fs) ─► ossrac_ctrl (SystemVerilog, d_cosim) ─► phases ─► drv ─► switches
                       ◄── 15 latched decisions ─┘   └─► dout[7:0], valid
 PAIRk = pair_core (2 ota_tel, 2 cmfb_sc, switches, cap_cmim arrays) + 2 subadc15 + drv cells
```

## Results

Every figure here is from the schematic (ngspice 45, the kit's PSP models, junction areas and
estimated wire loads) unless named, and each names its run. Limits are the specification's
(signoff/ossrac.limits.toml); the project's own rows are in signoff/ossrac.toml. The behavioural
model, the logic's flow and the datasheet are not built yet (signoff/pending).
Every transient deck runs with one integration setting and trtol 1, the one simulator aid
(PSP through OSDI has no voltage limiting; docs/failures/vrefp_timestep.md), except
benches/thresholds.sp, which runs at ngspice's default trtol 7: at trtol 1 it stops at fast_hot.

The table is what `signoff run signoff/ossrac.toml` printed for each row in the clean-clone CI
run of commit 568b4f2 (docs/runtime.md; the commits after it changed benches, circuits and the
logic, and their own runs are named in docs/runtime.md and docs/failures/): the worst value over the corners the row holds (tt, slow_cold, fast_hot, 1.14 to
1.26 V, -20 to 85 C), where it fell, and the range.
That run failed (SIGNOFF FAIL): power_full, power_ratio, subadc_threshold and flash_threshold
gave no value (the power run's time-out, a stop at fast_hot) and had no pending row; they are on
signoff/pending now, which was not run again.

| row | verdict | as printed |
|---|---|---|
| sndr_full | fail (pending) | there is no [[bench]] named model yet |
| sfdr_full | fail (pending) | there is no [[bench]] named model yet |
| sfdr_half | fail (pending) | there is no [[bench]] named model yet |
| dnl_full | fail (pending) | there is no [[bench]] named model yet |
| dnl_half | fail (pending) | there is no [[bench]] named model yet |
| missing_full | fail (pending) | there is no [[bench]] named model yet |
| missing_half | fail (pending) | there is no [[bench]] named model yet |
| agreement | error (pending) | 3 of 3 runs gave no value: at tt, the command of bench convert_full exited with 1: meas.codes.CodeError: time must be one increasing vector; see build/signoff/ossrac/spec ... |
| settle_full | error (pending) | 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/ossrac/spec/settle/tt/run.log |
| settle_half | error (pending) | 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/ossrac/spec/settle/tt/run.log |
| ota_pm_full | pass | 90.2563 deg (at least 60) at fast_hot; 3 values from 90.256 to 93.821 |
| ota_pm_half | pass | 91.3639 deg (at least 60) at fast_hot; 3 values from 91.364 to 96.783 |
| cmfb_pm_full | pass | 87.9108 deg (at least 50) at slow_cold; 3 values from 87.911 to 89.762 |
| cmfb_pm_half | pass | 91.4694 deg (at least 50) at fast_hot; 3 values from 91.469 to 108.14 |
| noise | pass | 0.123289 LSB rms (at most 0.3) at fast_hot; 3 values from 0.095283 to 0.12329 |
| power_full | error | 1 of 1 runs gave no value: at tt, the command of bench power had not finished after 60 minutes (patience = 3 triples every time-out); see build/signoff/ossrac/spec/power/ ... |
| power_ratio | error | 1 of 1 runs gave no value: at tt, the command of bench power had not finished after 60 minutes (patience = 3 triples every time-out); see build/signoff/ossrac/spec/power/ ... |
| startup | pass | 1.07175 us (at most 5) at slow_cold; 3 values from 0.97641 to 1.0717 |
| convert_full_tt | error (pending) | 1 of 1 runs gave no value: at tt, the command of bench convert_full exited with 1: meas.codes.CodeError: time must be one increasing vector; see build/signoff/ossrac/spec ... |
| convert_full | error (pending) | 3 of 3 runs gave no value: at tt, the command of bench convert_full exited with 1: meas.codes.CodeError: time must be one increasing vector; see build/signoff/ossrac/spec ... |
| convert_half_tt | pass | 48.506 dB (at least 45) at tt |
| convert_half | error (pending) | 2 of 3 runs gave no value: at slow_cold, the command of bench convert_half exited with 1: convert_seg: not run at the corner slow_cold: this configuration runs the record ... |
| logic_bench | pass | 0 failures (at most 0) at tt |
| logic_reset | pass | 0 outputs (at most 0) at tt |
| slack_setup_slow | fail (pending) | there is no [[bench]] named flow yet |
| slack_hold_slow | fail (pending) | there is no [[bench]] named flow yet |
| slack_setup_fast | fail (pending) | there is no [[bench]] named flow yet |
| slack_hold_fast | fail (pending) | there is no [[bench]] named flow yet |
| route | fail (pending) | there is no [[bench]] named flow yet |
| startup_zero | pass | 0.38827 us (at most 5) at slow_cold; 3 values from 0.32608 to 0.38827 |
| startup_ramp | pass | 0 us (at most 5) at tt; 3 values from 0 to 0 |
| ota_headroom | pass | 12.5703 mV (at least 0) at slow_cold; 3 values from 12.57 to 45.148 |
| switch_spread | pass | 197.57 ohm (at most 300) at slow_cold; 3 values from 63.71 to 197.57 |
| decision_time | pass | 1.41498 ns (at most 12.5) at slow_cold; 3 values from 1.137 to 1.415 |
| decision_agree | pass | 0 cases (at most 0) at tt; 3 values from 0 to 0 |
| flash_bits | pass | 0 bits (at most 0) at tt; 3 values from 0 to 0 |
| pon_codes | error (pending) | 3 of 3 runs gave no value: at tt, the command of bench power had not finished after 60 minutes (patience = 3 triples every time-out); see build/signoff/ossrac/spec/power/ ... |
| mode_change_codes | error (pending) | 3 of 3 runs gave no value: at tt, the command of bench power had not finished after 60 minutes (patience = 3 triples every time-out); see build/signoff/ossrac/spec/power/ ... |
| subadc_threshold | error | 1 of 3 runs gave no value: at fast_hot, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.21e-06, timestep = 2.5e-21: trouble with node "vrefp", tran simulation(s) ... |
| subadc_threshold_mismatch | pass | 23.02751 mV (at most 30) at tt, 3sigma of 8 samples; 2 values from -4.2661 to 23.028 |
| flash_threshold | error | 1 of 3 runs gave no value: at fast_hot, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.21e-06, timestep = 2.5e-21: trouble with node "vrefp", tran simulation(s) ... |
| flash_threshold_mismatch | pass | 15.32646 mV (at most 16) at tt, 3sigma of 8 samples; 2 values from -0.047987 to 15.326 |
| stage1_ratio_mismatch | pass | -0.1321612 LSB (at least -0.14, at most 0.14) at tt, 3sigma of 30 samples; 2 values from -0.13216 to 0.12012 |
| ota_offset_mismatch | pass | 16.99886 mV (at least -30, at most 30) at tt, 3sigma of 30 samples; 2 values from -13.026 to 16.999 |

What is open, and why, is signoff/pending (CI prints it). Run times are in docs/runtime.md.

The drawn pair (docs/pair_core_layout.png, `make layout`, 374 x 144 um) passed DRC and LVS, and
settle_full on the extracted pair gave 0.194 / 0.273 / 0.084 mV at tt / slow_cold / fast_hot, in
a run of signoff/pair_core.toml on these netlists outside CI (SIGNOFF PASS there); CI runs it
after signoff/ossrac.toml.

The full-rate spectrum below is from the convert_full record of an earlier version (before the
repairs R12 to R18; SNDR 48.94 dB, SFDR 58.96 dB at tt, schematic), written by
scripts/spectrum_plot.py from that run's codes (`make convert` makes it again):

![full-rate spectrum at tt, transistors](docs/spectrum_full.png)

## Commands

On a fresh machine of the project's kind (it brings ngspice 45 with d_cosim's Icarus bridge,
Icarus Verilog, the SG13G2 kit under `$PDK_ROOT` and the `signoff` command), each of these does
all of its own set-up (`scripts/setup.sh` installs the Debian and Python packages it imports):

    make convert    # the main job: full-rate conversion at tt on transistors; prints its SNDR and
                    # writes the spectrum to docs/spectrum_full.png
    make test       # the tests: pytest on the measurement code, then `signoff run` on every
                    # configuration in signoff/

`signoff` is a tool the project needs: the project's sign-off command, installed on the machine
(`signoff help`). Its verdict is its last line, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failing item is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block (sizes justified beside the devices) |
| rtl/ | the control logic (SystemVerilog) and its d_cosim wrapper |
| benches/ | plain ngspice decks, one a figure set; `convert_seg.py` runs the convert records in segments and turns their codes into SNDR/SFDR |
| meas/ | measurement code (code reader, spectrum), tested by tests/ |
| tests/ | pytest tests, the logic's Icarus benches (tests/logic), planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits' copy, and the pending list |
| docs/ | interfaces, the review table, design-failure notes (docs/failures), run times |

## References

The references vrefp (0.76 V), vrefn (0.44 V) and vcm (0.60 V) come from outside the IP, each
from a source of about 10 ohm or less from DC to a few MHz (the ladder draws 20 uA, the DAC a
signal-dependent average up to about 6 uA). The DAC's fast charge steps (up to 0.28 pC a
reference at each amplify edge) come from the on-chip decaps in refnet (10 pF on vrefp and
vrefn, 5 pF on vcm); the source only has to restore them within an amplify phase (44 ns at full
rate). The benches model each reference as an ideal source through 10 ohm.
