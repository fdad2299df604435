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

Every figure is from the schematic (ngspice 45, the kit's PSP models, junction areas and
estimated wire loads), from `signoff sim signoff/ossrac.toml BENCH --corner CORNER`; the
model, the drawn pair and the extracted netlist are not built yet. Limits are the
specification's (signoff/ossrac.limits.toml); the project's own rows are in signoff/ossrac.toml.

| row | figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| convert_full_tt | SNDR, 10 MS/s, 128 samples at bin 61 (convert_full) | >= 45 dB | 48.94 (SFDR 58.96) | not run (pending) | not run (pending) |
| convert_half_tt | SNDR, 5 MS/s, 64 samples at bin 29 (convert_half) | >= 45 dB | 49.54 (SFDR 58.39) | not run (pending) | not run (pending) |
| ota_pm_full / ota_pm_half | OTA loop phase margin with stage loads (stab) | >= 60 deg | 109.3 / 109.3 | 78.6 / 78.6 | 98.7 / 98.7 |
| cmfb_pm_full / cmfb_pm_half | CMFB loop phase margin (stab) | >= 50 deg | 144.3 / 141.6 | 102.6 / 102.6 | 142.3 / 139.3 |
| settle_full | stage-1 residue error at the end of amplification, full-scale steps (settle) | <= 1 mV | stops in ngspice (pending); 0.089 in an earlier finished run | stops in ngspice (pending) | stops in ngspice (pending) |
| settle_half | first-pair residue error, amp1 and amp2 (settle) | <= 1 mV | stops in ngspice (pending); 3.4 in an earlier finished run | stops in ngspice (pending) | stops in ngspice (pending) |
| noise | input-referred noise, an estimate from .noise (noise) | <= 0.3 LSB | 0.107 | 0.147 | 0.124 |
| power_full | supply power at 10 MS/s (power) | <= 3.2 mW | 1.076 (half rate 0.519) | - | - |
| power_ratio | half-rate over full-rate power (power) | <= 0.6 | 0.483 | - | - |
| startup | bias start-up from 0 V, 1 us ramp (startup) | <= 5 us | 1.00 | 1.07 | 0.98 |
| startup_zero / startup_ramp | from the zero-current state / 10 ms ramp (startup_hold) | <= 5 us | 0.32 / 0 | 0.38 / 0 | 0.32 / 0 |
| ota_headroom | smallest Vds - Vdsat at +-0.16 V outputs (ota_margins) | >= 0 mV | 43.4 | 11.8 | -90.5 (missed) |
| switch_spread | input switch on-resistance spread 0.44-0.76 V (ron) | <= 300 ohm | 96.5 | 187.9 | 61.5 |
| decision_time | sub-ADC decision, 10 uV from threshold (decide) | <= 12.5 ns | 1.13 | 1.39 | 1.12 |
| subadc_threshold / flash_threshold | largest threshold error, residue CM +-10 mV, no mismatch (thresholds) | <= 30 / 16 mV | 4.53 / 2.56 | 4.51 / 4.55 | 4.55 / 4.57 |
| subadc_threshold_mismatch / flash_threshold_mismatch | the same, 3 sigma of 8 fixed-seed draws (thresholds) | <= 30 / 16 mV | 23.03 / 15.33 | - | - |
| decision_agree / flash_bits | code/DAC disagreement, flash errors at +-5 mV (decide, flash) | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| logic_bench / logic_reset | failures, unknown outputs (logic, Icarus) | 0 | 0 / 0 | - | - |

What is open, and why, is signoff/pending (CI prints it). Run times are in docs/runtime.md.

State of the whole converter on transistors: it converts at tt with its logic co-simulated
through d_cosim. `signoff sim signoff/ossrac.toml convert_full --corner tt` (schematic) gave
SNDR 48.94 dB and SFDR 58.96 dB over the 128-sample record, and convert_half (5 MS/s, the even
OTAs off, each pair cyclic on its odd OTA) SNDR 49.54 dB and SFDR 58.39 dB over 64 samples. The
full-rate spectrum, written by
scripts/spectrum_plot.py from that run's codes (`make convert` makes it again):

![full-rate spectrum at tt, transistors](docs/spectrum_full.png)

ngspice stops ('timestep too small') in some runs of this circuit at points that move with any
change of circuit or settings; the record's segments run again with other integration settings
until one finishes (benches/convert_seg.py), and settle, which is one plain deck, stops at every
corner (docs/failures/vrefp_timestep.md: the cause is not found yet).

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

## State after the corners' first repairs (schematic unless named)

Runs of `signoff sim signoff/ossrac.toml BENCH --corner C` on this version: stab (OTA margins
90.3 to 93.8 deg, CMFB 87.9 to 108.1 deg over the three corners), noise (0.095 to 0.123 LSB),
ota_margins (45.1 / 12.6 / 41.0 mV at tt / slow_cold / fast_hot: R4 closed), decide (0.89 /
1.15 / 0.84 ns, no code/DAC disagreement), ron (99.6 / 191.9 / 63.5 ohm), startup (1.00 / 1.07 /
0.98 us), the logic bench (0 failures), ota_offset (residue offset 17.0 mV at 3 sigma of 30 draws,
limit 30), capratio (stage-1 ratio step 0.132 LSB at 3 sigma of 30 draws, limit 0.14). settle
meets both rows at tt (0.0955 and 0.338 mV); slow_cold and fast_hot are open (signoff/pending).
The power run at tt (whole converter, its logic co-simulated): 1.098 mW at full rate, 0.568 mW
at half rate, ratio 0.518. The drawn pair (docs/pair_core_layout.png, `make layout`) passed DRC
and LVS, and settle_full on the extracted pair gave 0.256 / 0.507 / 0.099 mV, in a run of
signoff/pair_core.toml on these netlists outside CI. The whole .ci/run of this version was not
run; the table above is from the earlier version. What is open is in signoff/pending.

The references vrefp (0.76 V), vrefn (0.44 V) and vcm (0.60 V) come from outside the IP, each
from a source of about 10 ohm or less from DC to a few MHz (the ladder draws 20 uA, the DAC a
signal-dependent average up to about 6 uA). The DAC's fast charge steps (up to 0.28 pC a
reference at each amplify edge) come from the on-chip decaps in refnet (10 pF on vrefp and
vrefn, 5 pF on vcm); the source only has to restore them within an amplify phase (44 ns at full
rate). The benches model each reference as an ideal source through 10 ohm.
