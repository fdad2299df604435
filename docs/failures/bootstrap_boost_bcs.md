# Bootstrapped switch: too little boost with slow transistors and best-case capacitors

**Seen:** `signoff sim crossings/ossrac_crossings.toml ron --corner ss_bcs` (schematic): the row
switch_spread (on-resistance spread of the 4 um bootsw over 0.44 to 0.76 V, at most 300 ohm,
benches/ron.sp) gave 429.5 ohm at ss_bcs (ss, -20 C, 1.14 V, best-case resistors and capacitors),
812.6 to 1242.1 ohm across the five levels. At slow_cold (the same transistors and supply with
worst-case passives) it was 197.6 ohm.

**Cause:** the boost cap of ip/bootsw.sp was one 7 x 7 um MIM unit (74.6 fF typical; the kit's
cap_bcs takes its area term to 0.9x, 67 fF), and g - a = Cb / (Cb + Cp) vdda. The bench measures
the five bootsw instances xs1 to xs5 (one a level); in xs5 (a = 0.76 V) at ss_bcs g - a was
0.731 V at 90 ns, 0.64 vdda. With the VT of ss at -20 C, and the body effect that grows with a,
that overdrive left the switch near its threshold at the top of the range. Two parts of the loss:
- Charge sharing with the gate node's own capacitance Cp (the gates of the switch, mb, mcp and mgu, the drains of
  mon and mo1):
  in a sampling tick (b from 0 to a, no current, runs in /tmp outside CI, ngspice, schematic) g - a
  was 0.864 V at ss_bcs and 0.930 V at tt with one unit, which puts Cp near 21 fF (0.76 vdda at
  ss_bcs). The comment beside the cap claimed 4x Cp and 0.8 vdda; it was 3.2x to 3.5x and 0.76 to 0.78 vdda.
- The ron bench's own start: its 10 uA source sits on b while the switch is open, so the operating
  point leaves b at 5.7 V, and b is pulled down to a through the switch at turn-on. In xs5 at
  ss_bcs ct - cb fell from 0.84 V to 0.73 V over the first 10 ns on, so the bench sees about
  0.1 V less boost than a sampling tick (an apparent Cp of about 37 fF). The bench was not changed.

**Fix:** the boost cap is one MIM plate 7.0 x 12.0 um (127.5 fF typical, 115 fF at bcs), about
6x Cp: the same pitch (BOOT_PITCH 9.8 um), the boost of bootsw2 (two units over two switch gates:
g - a 0.874 to 0.889 V at ss_bcs in the same bench) with one gate. g - a in a sampling tick:
0.963 V at ss_bcs (0.845 vdda), 1.028 V at tt. A longer plate in place of a second unit side by
side: the switch row sets the pair's width, so a second unit would have added 8 x 9.8 um to it;
the longer plate adds 5 um to the height of the eight bootsw cells (layout/pair_core.py reads
the plate's length from the netlist). Sizes tried at ss_bcs (ron bench, w = 7 um): l = 7, 9, 10.5,
12, 14 um gave spreads of 429.5, 168.7, 113.8, 86.5 and 66.7 ohm.

What it costs, from the same tick runs (on 6.25 ns, off 6.25 ns, a = 0.76 V, b on 0.3 pF):
- precharge: ct - cb was back at vdda within 0.01 mV 5.75 ns after turn-off at slow_cold
  (1.1x caps), as with one unit; xm1 and mcp are unchanged;
- charge injection onto b at turn-off: 15.8 mV in place of 14.7 mV at tt (the larger overdrive
  puts more charge in the channel), 14.9 in place of 13.9 mV at slow_cold; it is common to both
  sides of a differential sample;
- area: 35 um2 more MIM a cell, eight cells in pair_core; the pair 373.5 x 144.1 um in place of
  373.5 x 139.1 um.

**Runs** (`signoff sim ... ron --corner C`, schematic), switch_spread before / after, ohm:

| corner | before | after |
|---|---|---|
| tt | 101.05 | 37.65 |
| slow_cold | 197.57 | 62.44 |
| fast_hot | 63.71 | 24.93 |
| ss_bcs (crossings) | 429.5 | 86.48 |
| ss_cold_hv (crossings) | 83.74 | 33.70 |
| ff_hot_lv (crossings) | 118.09 | 40.36 |
| ff_wcs (crossings) | 41.79 | 19.93 |

The planted fault tests/faults/bootstrap_cap_small.patch (the plate 0.7 um wide, 14 fF) on a
copy: switch_spread 31857 ohm at tt, missed.

The drawn pair with the longer plate (`make layout`, then `signoff run signoff/pair_core.toml`,
outside CI): DRC no violation, LVS 387 devices and 56 ports match, settle_full on the extracted
pair 0.194 / 0.273 / 0.084 mV at tt / slow_cold / fast_hot (at most 1 mV; recorded before this change,
not run again here: 0.256 / 0.507 / 0.099 mV), its fault layout_pattern_typo caught by LVS;
SIGNOFF PASS. With switches held closed by an ideal gate source, noise and stab at tt hardly
move: noise_lsb 0.10182 before, 0.10204 after; ota_pm_full 91.15 / 91.15 deg, cmfb_pm_full
88.98 / 89.00 deg.

**Not run:** the whole converter (convert_*, power) and the schematic settle bench with the new
cap; the other crossings benches. bootsw2 is unchanged (in the ron bench at ss_bcs, outside CI,
its spread is 95 ohm); the ron bench's start at b = 5.7 V was left as it is.

## The ron bench's start, corrected afterwards

benches/ron.sp pushed its 10 uA into b from time 0, with the switch open: the operating point
left b at 5.7 V (the open switch's leakage was the only path), and at turn-on the switch pulled b
down to a from there, draining the boost cap (above). The current now starts at 21 ns, 1 ns after
the switch closes, and b rests at a through the open switch until then. switch_spread with the
7 x 12 um plate (`signoff sim ... ron --corner C`, schematic), before / after this change, ohm:

| corner | before | after |
|---|---|---|
| tt | 37.65 | 26.82 |
| slow_cold | 62.44 | 41.83 |
| fast_hot | 24.93 | 18.38 |
| ss_cold_hv | 33.70 | 24.66 |
| ff_hot_lv | 40.36 | 28.02 |
| ss_bcs | 86.48 | 50.92 |
| ff_wcs | 19.93 | 15.70 |

The planted fault (the cap a tenth of its size, tests/faults/bootstrap_cap_small.patch) still
misses the row on a patched copy with the corrected bench: 30,686 / 30,657 / 15,392 ohm at tt /
slow_cold / fast_hot (signoff sim on the copy; signoff's faults check itself was not run after
the change). The corrected bench was not in a clean-clone CI run.
