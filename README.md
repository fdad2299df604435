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
benches/thresholds.sp, which runs at ngspice's default trtol 7: at trtol 1 it stops at fast_hot. Two settings
are an open problem, not a cure (signoff/pending, two_settings; R16).

The table is what `signoff run signoff/ossrac.toml` printed for each row in the clean-clone CI
run of commit 8191f67 (docs/runtime.md): the worst value over the corners the row holds (tt,
slow_cold, fast_hot, 1.14 to 1.26 V, -20 to 85 C), where it fell, and the range. That run ended
SIGNOFF OPEN (every failing row is on signoff/pending), and `signoff run signoff/pair_core.toml`
SIGNOFF PASS. Every figure in it is from the schematic; the drawn pair is judged extracted only
by signoff/pair_core.toml (below; signoff/pending, layout_in_ossrac, says why). The
whole-converter records (convert_*) ran at tt only; convert_half at slow_cold, run outside CI on
the same circuit, gave 47.170 dB (docs/runtime.md). With the drawn pair, convert_half fails at
slow_cold: 42.52 dB, SFDR 49.1 dB (extracted pair_core in all three pairs, a run outside CI;
signoff/pending, layout_in_ossrac).

| row | verdict | as printed |
|---|---|---|
| sndr_full | fail (pending) | there is no [[bench]] named model yet |
| sfdr_full | fail (pending) | there is no [[bench]] named model yet |
| sfdr_half | fail (pending) | there is no [[bench]] named model yet |
| dnl_full | fail (pending) | there is no [[bench]] named model yet |
| dnl_half | fail (pending) | there is no [[bench]] named model yet |
| missing_full | fail (pending) | there is no [[bench]] named model yet |
| missing_half | fail (pending) | there is no [[bench]] named model yet |
| agreement | fail (pending) | 3 of 3 runs gave no value: at tt, no line 'agree_db = number' was printed (only: sndr_db, sfdr_db, codes_min, codes_max); see build/signoff/ossrac/spec/convert_full/tt/command.log |
| settle_full | pass | 0.0218 mV (at most 1) at tt; 3 values from 0.0101 to 0.0218 |
| settle_half | pass | 0.619 mV (at most 1) at slow_cold; 3 values from 0.09728 to 0.619 |
| ota_pm_full | pass | 90.2601 deg (at least 60) at fast_hot; 3 values from 90.26 to 93.824 |
| ota_pm_half | pass | 91.3663 deg (at least 60) at fast_hot; 3 values from 91.366 to 96.784 |
| cmfb_pm_full | pass | 87.9202 deg (at least 50) at slow_cold; 3 values from 87.92 to 89.778 |
| cmfb_pm_half | pass | 91.4713 deg (at least 50) at fast_hot; 3 values from 91.471 to 108.14 |
| noise | pass | 0.123504 LSB rms (at most 0.3) at fast_hot; 3 values from 0.095555 to 0.1235 |
| power_full | pass | 1.1 mW (at most 3.2) at tt |
| power_ratio | pass | 0.5363 ratio (at most 0.6) at tt |
| startup | pass | 1.07175 us (at most 5) at slow_cold; 3 values from 0.97641 to 1.0717 |
| convert_full_tt | pass | 49.15 dB (at least 45) at tt |
| convert_full | error (pending) | 2 of 3 runs gave no value: at slow_cold, the command of bench convert_full exited with 1: convert_seg: not run at the corner slow_cold: this configuration runs the record at tt  ... |
| convert_half_tt | pass | 48.055 dB (at least 45) at tt |
| convert_half | error (pending) | 2 of 3 runs gave no value: at slow_cold, the command of bench convert_half exited with 1: convert_seg: not run at the corner slow_cold: this configuration runs the record at tt  ... |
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
| switch_spread | pass | 41.83 ohm (at most 300) at slow_cold; 3 values from 18.38 to 41.83 |
| decision_time | pass | 1.49914 ns (at most 12.5) at slow_cold; 3 values from 1.1964 to 1.4991 |
| decision_agree | pass | 0 cases (at most 0) at tt; 3 values from 0 to 0 |
| flash_bits | pass | 0 bits (at most 0) at tt; 3 values from 0 to 0 |
| pon_codes | pass | 0 codes (at most 0) at tt; 3 values from 0 to 0 |
| mode_change_codes | pass | 0 codes (at most 0) at tt; 3 values from 0 to 0 |
| subadc_threshold | pass | 6.5418 mV (at most 30) at fast_hot; 3 values from 2.5233 to 6.5418 |
| subadc_threshold_mismatch | pass | 21.07274 mV (at most 30) at tt, 3sigma of 8 samples; 2 values from -2.2729 to 21.073 |
| flash_threshold | pass | 4.5704 mV (at most 16) at fast_hot; 3 values from 2.5644 to 4.5704 |
| flash_threshold_mismatch | fail (pending) | 16.84042 mV (at most 16) at tt, 3sigma of 8 samples; 2 values from -1.3427 to 16.84, 1 outside |
| stage1_ratio_mismatch | pass | -0.1321612 LSB (at least -0.14, at most 0.14) at tt, 3sigma of 30 samples; 2 values from -0.13216 to 0.12012 |
| ota_offset_mismatch | pass | 16.99886 mV (at least -30, at most 30) at tt, 3sigma of 30 samples; 2 values from -13.026 to 16.999 |

What is open, and why, is signoff/pending (CI prints it). Run times are in docs/runtime.md.

The drawn pair (docs/pair_core_layout.png, `make layout`, 374 x 144 um), with OTA_o's half-rate
input hold (four NMOS holding its inputs at vcmi in the gap tick before phase 3,
docs/failures/settle_states.md, cause 4), passed DRC, LVS and settle_full on the extracted pair in
the same CI run (signoff/pair_core.toml, SIGNOFF PASS: 0.2739 mV at slow_cold, from 0.0947 to
0.2739 mV over the three corners; limit 1 mV); CI runs it beside signoff/ossrac.toml.
Since the run before (commit e6e7c6f) the hold took settle_half from 0.856 to 0.619 mV at
slow_cold (fast_hot 0.0798 to 0.177 mV, still met), and power_ratio rose from 0.4796 to 0.5363
at tt (half-rate power 0.527 to 0.590 mW, full rate 1.0994 to 1.1000 mW), a change whose cause
was not traced: over the last three half-rate conversions of the two CI runs' tt power run the
extra vdda power is spread over every tick (+0.01 to +0.19 mW a tick), not in the hold's gap tick
alone (signoff/pending, hold_power).

The full-rate spectrum below is from the convert_full record of the CI run of 8191f67 (SNDR
49.150 dB, SFDR 58.588 dB at tt, schematic, four segments at trtol 1), written by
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

## References and input

The references vrefp (0.76 V), vrefn (0.44 V) and vcm (0.60 V) come from outside the IP, each
from a source of about 10 ohm or less from DC to a few MHz (the ladder draws 20 uA, the DAC a
signal-dependent average up to about 6 uA). The DAC's fast charge steps (up to 0.28 pC a
reference at each amplify edge) come from the on-chip decaps in refnet (10 pF on vrefp and
vrefn, 5 pF on vcm); the source only has to restore them within an amplify phase (44 ns at full
rate). The benches model each reference as an ideal source through 10 ohm.
The input's common mode must equal vcm (0.6 V), the level of every figure here; the logic's
inputs in co-simulation need one-threshold bridges (docs/interfaces.md).
