# settle_half missed at slow_cold on the extracted pair (phase-3 load)

**Seen:** signoff/ossrac.toml with pair_core's layout (a `[[cell]]` entry as in signoff/pair_core.toml,
in a working copy; not committed, since with it the whole-converter runs would cost about 1.39 times
as much CPU, docs/runtime.md, and CI's convert_full would reach its time-out) (the extracted pair, Magic, capacitance
only, 3,883 fF of wiring, in the settle bench's stage_pair), `signoff sim signoff/ossrac.toml
settle --corner C` on the tree of 63fe2ff with only the configuration changed (mV; limit 1):

| corner | err_full_mv (stage 2) | err_half_mv | cm_diff_mv | schematic err_full / err_half | ngspice CPU s, extracted (full + half) |
|---|---|---|---|---|---|
| tt | 0.2433 (0.0859) | 0.6579 | 16.59 | 0.0215 / 0.1582 | 353 + 486 |
| slow_cold | 0.6258 (0.4195) | **3.224** | 22.76 | 0.0117 / 0.856 | 397 + 524 |
| fast_hot | 0.0525 (0.1784) | 0.2919 | 14.01 | 0.0171 / 0.0798 | 381 + 527 |

(schematic: docs/failures/settle_states.md, the last table; at slow_cold err_half_mv 0.856
again from a copy of the half-rate deck on the schematic netlist, below.) At slow_cold every phase-3 reading (the pair
output when the next pair's top plates open) of the real-time run is smaller in magnitude than
the settled one: 1.34 3.22 3.22 1.74 2.57 1.82 mV for conversions 0 to 5 (schematic 0.18 0.36
0.81 0.81 0.74 0.86); the amp1 readings 0.04 to 1.04 mV (schematic within 0.1 mV).

CMs (V, slow_cold, real-time run / settled run), extracted against schematic:
- half rate, OTA_o output at the end of amp1: 0.607 to 0.610 / 0.610 to 0.626, schematic 0.598
  to 0.599 / 0.596 to 0.601; the pair output at the end of phase 3: 0.612 to 0.618 / 0.613 to
  0.627, schematic 0.589 to 0.592 / 0.596 to 0.601. So 10 to 27 mV high, as in
  signoff/pair_core.toml's bench (docs/failures/pair_layout_load.md).
- full rate, OTA_o output at the end of amp1 (real time): 0.644 falling to 0.630 over the six
  counted conversions (tt 0.641 to 0.626, fast_hot 0.633 to 0.626), schematic at slow_cold 0.603 to 0.601:
  still settling after the deck's 8 warm-up conversions; the settled run's CM differs by up to
  23 mV at the first counted conversion (schematic 1.0 mV), where err_full_mv has its worst
  reading (0.63 mV; the others 0.05 to 0.13 mV). So the full-rate deck compares unequal CM
  states on the extracted pair (R14), as signoff/pair_core.toml's bench found (it takes 18
  warm-up conversions); the row is met, and the deck was not changed.

**Cause:** the wiring on OTA_o's phase-3 load, no one net. A copy of the composed half-rate deck
at slow_cold (both runs each time), with the extracted pair's wiring capacitors dropped from the
nets named (every capacitor that touches them, coupling included):

| dropped | fF | err_half_mv | amp2 errors, conversions 0 to 5 |
|---|---|---|---|
| nothing (as extracted) | 0 | 3.224 | 1.34 3.22 3.22 1.74 2.57 1.82 |
| every wiring capacitor | 3,883 | 1.152 | 0.09 0.25 0.97 1.11 0.89 1.15 |
| summing nodes and top plates (sgop/n, tpe/tne, tpo/tno) | 313 | 2.126 | 0.47 1.19 2.13 1.26 1.81 1.44 |
| OTA_o outputs, pair output, even bottom plates | 641 | 1.255 | 0.03 0.75 1.26 0.74 1.02 0.84 |
| pair output only (outp/outn, behind br) | 177 | 2.151 | 0.66 2.15 2.01 1.09 1.61 1.11 |
| OTA_o outputs only (eop/eon) | 219 | 2.654 | 0.85 2.24 2.65 1.37 2.05 1.57 |
| even bottom plates only (bsep/n, bfep/n) | 304 | 2.566 | 0.82 2.00 2.57 1.64 2.23 1.64 |
| schematic netlist (same deck and corner) | - | 0.856 | 0.18 0.36 0.81 0.81 0.74 0.86 |
| nothing dropped, OTA_o's inputs held at vcmi in the gap tick (input_hold: two 1 um NMOS a side, gates x_ob and rst_o, added to the extracted netlist with no wiring of their own) | 0 | 3.207 | 1.10 3.21 2.91 1.12 1.44 1.28 |

Phase 3 runs OTA_o through f_e and x_e into the even caps and, through br (a tgate, weak at 0.6 V
at slow_cold: docs/failures/settle_states.md, cause 4), into the pair output and the next pair's
sampling caps. Every group of the wiring on that path slows it (OTA_o's outputs 0.6 mV, the even
bottom plates 0.7 mV, the pair output behind br 1.1 mV, the summing nodes 1.1 mV of the 3.2),
and they do not add. The extracted pair with no wiring at all still reads 1.15 mV against the
schematic's 0.86 (its devices carry the drawn junction areas; what moves the rest was not
traced). The input hold does not help here.

**Fix:** none yet; it stands open in signoff/pending (layout_in_ossrac). Where to look: a
faster phase 3 at slow_cold (br, OTA_o's phase-3 current), less wiring on eop/eon and outp/outn
(pair_layout_load.md's open points), or the phase-3 time; each moves the circuit or the drawn
pair and was not tried.

**Runs:** `signoff sim signoff/ossrac.toml settle --corner C` with that entry
(tt, slow_cold, fast_hot, one after another, 3 to 6 other ngspice runs on the machine); the
split from copies of the slow_cold half-rate deck outside the repository, one ngspice run each
(505 to 638 CPU s extracted, 373 CPU s schematic; the schematic full-rate deck 298 CPU s).
