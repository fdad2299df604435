# OSSRAC block interfaces

The ports, levels and phase lines that the blocks in ip/, the logic in rtl/ and the benches in
benches/ agree on. The plan they follow is the architecture (blocks, phases, budgets); where a port
differs from the plan, the reason is given here.

## Supplies and levels
- vdda (analog), vddd (switch drivers and comparator latches), one ground vssa. vddd = vdd at every
  corner. No second ground: two grounds that both tap the substrate are one net anyway.
- vrefp 0.76 V, vrefn 0.44 V, vcm 0.60 V from the bench through 10 Ohm each. VR = 0.32 V,
  full scale +-0.32 V differential, 1 LSB = 2.5 mV.
- Input (vinp, vinn): differential, from a source through 1 kOhm a side in the converter and pair
  benches (the records' sine is 0.6 Vpp). Its common mode must equal vcm (0.6 V), the level at
  which every bench drives it and every figure here was measured: the sampled charge carries it
  into amplify, onto the OTAs' summing nodes and input pairs. At 0.7 V the first stage's residue
  is wrong at slow_cold (drawn pair, extracted, full rate; a run outside CI, which also held it
  within 1.5 mV at 0.5 V); no other level was run.
- Ladder taps from refnet: t0 0.52, t1 0.56, t2 0.60, t3 0.64, t4 0.68 V.
- Bias: bias_gen's ib1..ib6 each carry one ~10 uA reference to one OTA (ib1 pair-1 odd, ib2 pair-1
  even, ib3 pair-2 odd, ...); the even ones (ib2, ib4, ib6) are cut when pdb_e is low.
  Direction: see ip/bias_gen.sp and ip/ota_tel.sp (both written together).

## Subcircuits (one a file, ip/NAME.sp, `.subckt NAME` with these ports in this order)
| cell | ports |
|---|---|
| bias_gen | vdda vssa pdb_e ib1 ib2 ib3 ib4 ib5 ib6 |
| ota_tel | inp inn outp outn cmc vbcm vcm vcmi ib pdb vdda vssa |
| cmfb_sc | outp outn cmc vcm vbcm ph_r ph_rb ph_s ph_sb vdda vssa |
| tgate | a b en enb vdda vssa (params wn wp) |
| bootsw | a b en enb vdda vssa (param w: switch width); a is the driving side, whose level the gate tracks; only for switches that open every conversion (a switch held closed never recharges its boost cap) |
| bootsw2 | a b1 b2 en enb vdda vssa (param w): two bootstrapped switches from one driving node a |
| strongarm | inp inn refp refn clk q qb vdda vssa |
| subadc15 | inp inn thp thn strobe amp d_hi d_lo sh shb sl slb sz szb vdda vssa vddd |
| flash2 | inp inn t0 t1 t2 t3 t4 strobe f0 f1 f2 vdda vssa |
| refnet | vrefp vrefn vcm t0 t1 t2 t3 t4 vssa |
| drv | in out outb vddd vssa (param n: output stage size) |
| pair_core | see ip/pair_core.sp |
| stage_pair | see ip/stage_pair.sp |
| ossrac_adc | see ip/ossrac_adc.sp |

- ota_tel: `pdb` high = on. Low: current cut by series devices (vbpc to vdda, so the PMOS cascodes cut the loads), outputs high-Z, cmc held at vbcm; vbcm is then high-Z and pair_core holds OTA_e's at OTA_o's (xvbh) [R12]. `vcm` (0.6 V) sets the replica's drain, the wanted output CM [R13].
  `vcmi` is the summing-node common mode wanted by this OTA's input pair (replica of the input
  device), `vbcm` the value cmc should sit at when the output CM equals vcm (replica).
  cmc is driven by cmfb_sc.
- cmfb_sc: ph_r refresh (refresh caps to vcm and vbcm), ph_s share (refresh caps across the sense
  caps); ph_r and ph_s never overlap; *b are the complements from drv.
- strongarm: decides the sign of (inp - inn) - (refp - refn) at clk's rise; q high when
  positive; q/qb hold the last decision while clk is low (set latch). A comparator still undecided
  when its amp line rises leaves the previous bit; code and DAC still take the same latched bit
  (R7), and such an input lies within microvolts of the threshold, inside the redundancy.
- subadc15: two strongarms, +VR/4 (refp = thp = t3, refn = thn = t1) and -VR/4 (swapped), strobed
  by `strobe`. At `amp`'s rise their outputs are latched: d_hi (input above +VR/4), d_lo (below
  -VR/4); both low = D 0; held until the next rise of amp. The DAC selects are those latched bits
  gated with amp: sh = amp & d_hi, sl = amp & d_lo, sz = amp & !d_hi & !d_lo, with complements
  shb slb szb. So the code and the DAC use one decision [R7].
- flash2: thresholds +VR/2 (t4 - t0), 0 (t2 - t2), -VR/2 (t0 - t4); f2 f1 f0 thermometer
  (f2 = above +VR/2), held from the strobe's rise until the next.

## Stage MDAC (each stage, differential)
Vout = 2 Vin - D VR, D in {-1, 0, +1}; Cs = Cf = 4 units of cap_cmim 7.0 x 7.0 um per side.
Sampling: bottom plates of Cs and Cf to the stage input (s), top plates to vcmi (sa, falls one tick
before s). The settling figures (benches/settle_full.sp, settle_half.sp, pair_settle.sp) compare
the residue at the instant the next stage samples it, the fall of that stage's sa line, one tick
before the amplify line falls (sa_e at tick 15, a_o at 16 at full rate; pair 1 at half rate 10 and
11). In that last tick no stage samples the output, and the next sub-ADC's strobe and top-plate
switch move it. Amplify (a): Cf bottom to the OTA output, Cs bottom to vrefp (D = +1 on the p side),
vcm (D = 0) or vrefn (D = -1); the n side takes the opposite reference.

## Phase lines (logic -> dac_bridge -> drv -> switch gates)
The clock, reset, mode and decision inputs enter the logic through adc_bridges with one threshold,
in_low = in_high = vddd/2 (benches/adc_harness.inc). With two thresholds an edge can reach the
logic as two posedges (0 -> x -> 1), and flops fire twice (docs/failures/cosim_clock_double_edge.md).
Per pair k = 1, 2, 3 (in the logic's output vector in this order, 18 lines a pair):
| line | meaning |
|---|---|
| s_o | odd caps' bottom plates sample the pair input; at half rate pairs 2 and 3 start a tick before their slot, in the gap tick of the pair before, whose outputs rst_o then shorts (the caps leave the previous sample's charge there, not at that pair's phase 3) |
| sa_o | odd caps' top plates to vcmi (advanced sample: falls one tick before s_o; starts with s_o) |
| a_o | odd caps amplify on OTA_o (DAC switches of Cs_o, Cf_o bottom to OTA_o output) |
| rst_o | OTA_o outputs shorted (and its CMFB refresh): from the odd sampling slot's start until amp1 starts (the gap tick included), and the gap tick between amp1 and phase 3 at half rate, so no OTA is open loop without reset in the tick before an amplify phase [R1, R18] |
| cm_o | OTA_o's CMFB share phase: inside OTA_o's amplify slots, a tick clear of rst_o (refresh and share never meet on an edge) |
| st_o | odd sub-ADC strobe (rises with sa_o's fall) |
| s_e | even caps' bottom plates sample OTA_o's output |
| sa_e | even caps' top plates to vcmi (advanced) |
| a_e | even caps amplify (DAC switches of Cs_e), on whichever OTA |
| af_e | Cf_e bottom to the pair output node: a_e at full rate, low at half rate, where f_e closes the loop at OTA_o [R2] |
| rst_e | OTA_e outputs shorted: its sampling slot and the gap tick before a_e at full rate, [9,1) [R18]; low at half rate (the pair output is then driven by OTA_o through br) |
| cm_e | OTA_e's CMFB share phase, [2,8) at full rate, a tick clear of rf_e; low at half rate |
| rf_e | OTA_e's CMFB refresh: rst_e at full rate, held high at half rate, so the refresh keeps running while OTA_e is off |
| st_e | even sub-ADC strobe |
| x_o | odd top plates to OTA_o input: closed at full rate; at half rate open from the gap tick before phase 3 to a tick after it, so it opens a tick before x_e closes and closes a tick after x_e opens [R8]; its complement x_ob and rst_o, both high only in that gap tick, close OTA_o's input hold to vcmi (pair_core) |
| x_e | even summing node to OTA_o input: closed in phase 3 at half rate |
| f_e | Cf_e bottom to OTA_o output: closed in phase 3 at half rate [R2] |
| br | OTA_o output to the pair output node: closed at half rate |
Then globally: pdb_e (even OTAs and their bias on; low at half rate; it changes at the conversion
boundary where the mode changes, the edge at which br opens or closes [R12]) and st_f (flash strobe).
The odd CMFB's refresh is rst_o. cm_o, cm_e, rf_e and af_e are lines the plan's list did not have:
the CMFB needs its share phase, the even CMFB must keep refreshing while its OTA is off, and the
Cf_e-to-output switch must be open in phase 3 (else the loop closes behind br, R2).
CMFB preset after reset [R12]: for the first PON_CONV conversions every CMFB's refresh and share
lines are high together (rst_o with cm_o, rf_e with cm_e; rst_e with them at full rate), so each
sense cap sits between vcm and vbcm through the refresh caps' switches while the bias settles;
the windows above follow from the next conversion boundary.
valid after reset and mode changes [R6, R12]: low until the stage CMs have settled and the
pipeline has filled: after a preset ending at full rate PON_HOLD + 3 conversions (9 + 3), after one
ending at half rate 2, after a change to full rate WAKE_CONV + 3 (4 + 3), after a change to half
rate HALF_CONV + 2 (6 + 2); parameters of rtl/ossrac_ctrl.sv set from the power run at tt
(docs/failures/valid_cm_settling.md).

Decisions into the logic, cmp[14:0]: cmp[2k-2] = d_lo, cmp[2k-1] = d_hi of stage k (k = 1..6),
cmp[12] = f0, cmp[13] = f1, cmp[14] = f2.
