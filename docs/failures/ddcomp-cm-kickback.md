# Differential-difference comparators: kickback moves the threshold through the CM

Seen: benches/decide.sp and benches/flash.sp at tt (schematic). With the sub-ADC input on
0.3 pF behind 1 kOhm, conversions 3 mV outside +-80 mV read D = 0 (threshold pushed outwards by
more than 3 mV). With 0.6 pF (the real Cs + Cf of a stage) the sub-ADC reads right at +-3 mV and
+-10 uV reads "outside" (threshold pulled in by a little). The flash (three comparators on the
residue, two on each tap) reads -165 mV as above -160 mV and +165 mV as below +160 mV:
flash_errors = 2 at +-5 mV.

Cause: at the strobe the tail node falls from about 0.2 V to 0 and then dm/dp fall; the input
devices' Cgs and Cgd kick every gate down. The signal nodes and the ladder taps have different
capacitance, source resistance and number of gates on them, so their common modes drop by
different amounts during the evaluation. A differential-difference pair's threshold is
r (V_CMref - V_x) / (V_CMsig - V_x), with r the reference difference and V_x the sources plus VT:
a CM difference dV moves the threshold by about r dV / Vov, which is 0.3 to 0.8 mV per mV at
r = 80 mV and twice that at r = 160 mV (the flash). The comparator alone, on ideal sources,
has its threshold between 79 and 81 mV (build-only deck, tt).

Check of the cause: the same flash deck with 0.9 pF on each residue node (three comparators'
gates on 0.9 pF, as two on each 0.6 pF tap) reads all six steps right at +-5 mV (tt, schematic);
with 0.6 pF it fails at +-10 mV too.

Status: the sub-ADC meets its bench (threshold error of a few mV against a 50 mV budget). The
flash does not meet +-5 mV yet: open. Fixes to try, in order: balance the kick per node (capacitance
a gate equal on the residue nodes and the taps: a third comparator's dummy gates on t0/t4/t2,
and tap decoupling sized against the last OTA's output node);
smaller flash input devices with the offset taken back by a longer L; a kickback-isolating
input (cascode or a preamplifier) if those are not enough. The flash bench keeps +-5 mV.

Update (flash): ip/flash2.sp now has a dummy front end (tail, one 8u x 0.5u input device on each
of t0, t2, t4 to a shared drain with a reset PMOS), so each tap carries three kicked gates like
each residue node. benches/flash.sp at tt: flash_errors = 0 at +-5 mV, and also 0 with the steps
at +-2 mV around each threshold (same deck, steps edited; schematic). Closed for tt; the corners
are still to be run.

Update (comparator): ip/strongarm.sp now has one tail a pair, each pair a signal device and the
reference it is compared with, so a CM difference between signal and taps moves a threshold by
about 0.2 mV a mV instead of 0.3 to 1.4 (docs/failures/flash-threshold-cm.md). benches/flash.sp:
flash_errors 0 at tt, slow_cold and fast_hot (schematic). The settle runs at fast_hot described in
settle_edge_inputs.md have not been repeated with this comparator.
