# Comparator offsets over the mismatch budgets (latch NMOS and the shared tail)

Seen: benches/thresholds.sp, 8 fixed-seed mismatch draws at tt (schematic): flash_err_max_mv
25.8 mV at 3 sigma (limit 16) and sub_err_max_mv 34.7 mV (limit 30). A bare flash comparator
(8u x 0.5u inputs) on ideal sources, 16 draws at the +160 mV threshold: 8.4 mV sigma, twice the
3.9 mV that the four input devices alone should give; the sub-ADC comparator (3u x 0.4u) at
+80 mV: 10.1 mV.

Cause: two parts. (1) With one shared tail, at +-VR/2 the two devices whose gates sit at 0.52 V
are nearly off, so the two at 0.68 V carry the whole decision and their VT difference counts
twice. (2) The latch NMOS (0.7u x 0.2u, sigma(dVT) 10.4 mV a device) gave 3.6 mV of the
comparator's input offset; the latch PMOS 0.4 mV (16 draws each with only those devices drawn,
split-tail comparator, tt).

Fix: the split tails (flash-threshold-cm.md) put both devices of each pair in the same state at a
threshold: 5.0 mV sigma for the same 8u x 0.5u inputs; latch NMOS 1.4u x 0.5u (0.7 um2):
2.7 mV with 16u x 1u inputs and 0.5u tails (16 draws, bare comparator). Sub-ADC inputs 4u x 0.6u (2.4 um2, twice the area).
The flash kept 8u x 0.5u: larger inputs kicked the residue harder than they gained in offset
(flash-kick-area.md). thresholds, 8 draws at tt: flash 15.33 mV, sub-ADC 23.03 mV at 3 sigma.
Cost: decide at tt gives 1.13 ns (0.89 ns before; 1.39 ns at slow_cold, 1.12 ns at fast_hot,
deadline 12.5 ns) and 475 fJ a conversion for the sub-ADC (394 fJ before).
