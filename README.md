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

RESULTS_TABLE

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
| benches/ | plain ngspice decks, one a figure set; `convert_post.py` turns the converter's codes into SNDR/SFDR |
| meas/ | measurement code (code reader, spectrum), tested by tests/ |
| tests/ | pytest tests, the logic's Icarus benches (tests/logic), planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits' copy, and the pending list |
| docs/ | interfaces, the review table, design-failure notes (docs/failures), run times |
