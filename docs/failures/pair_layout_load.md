# Drawn pair: settle_full missed at slow_cold after extraction (wire load)

**Seen:** benches/pair_settle.sp on the extracted pair (signoff sim ... settle, netlists of the
last commit): schematic at slow_cold err_full_mv 0.309; the first extracted floorplans 1.55
(slow_cold) and 0.032 (tt), 0.30 (fast_hot). Each time the worst conversion was the -0.32 V residue.

**Cause:** wire capacitance on OTA_o's loads, about ten times the schematic's estimates. In the
first floorplans (Magic, capacitance only, per side): OTA_o outputs 200 to 260 fF (estimate
15 fF), the even bottom plates it drives while the even stage samples 100 to 130 fF each
(estimate 8 fF), the odd summing node 50 + 60 fF (estimate 8 + 4 fF). The causes were in the
drawing: every port's channel track ran to the left end of the block for its label; the CMFB sat
beyond the odd array, 100 um from OTA_o; the bottom-plate tracks of the two sides lay side by
side (23 fF between bfep and bsen); switch cells below the channel ran their ports 40 um up
through the channel at 0.5 um pitch; summing-node tracks had vssa shields 0.21 um away.

**Fix (so far):** labels on each track where it runs, and ports that join one block labelled on
that block (the channel lost 31 tracks, 15 um); CMFBs in the switch row under their OTAs; the
even bottom-plate switches under the even array; tracks ordered by who uses them (summing nodes
and the upper row's nets at the channel's top, the OTA outputs, the switch lines, the inputs and
bottom plates at its bottom); empty tracks between the two sides' tracks; shields one empty track
away from the summing nodes; port runs 0.8 um apart where the block leaves room. Extracted
(same netlists): OTA_o outputs about 100 fF, even bottom plates 82 to 92 fF, odd summing node
33 + 50 fF. err_full_mv at slow_cold (extracted): 1.084 before the last two steps (the empty
tracks beside the summing nodes, which took sgop from 55 to 33 fF, and the phase-3 switches
moved next to the even sampling switches), 0.918 after them (limit 1.0). Still open: the
margin is 8 %; the arrays' own wiring (Metal4 exit lines under each column, TopMetal1 straps)
holds much of what is left on the bottom plates and top plates, and the block is 319 x 132 um
against the plan's 160 x 140 um.

## Second pass: the replica OTA, the CMFB's RC, and a CM that the layout moves

**Seen** (netlists with the feedforward replica, the vcmf and vbf RCs and xmgk; cw_* dropped
from a private copy of ip/pair_core.sp; `signoff run` on that copy, Magic capacitance only):
- The OTA grew from 50 x 33 um to 84 x 75 um (its bias and replica devices in the same two rows,
  five resistors in 10 um segments and five MIM units above), the CMFB from 29 to 59 um wide
  (its RC beside the tgates); the block from 319 x 132 to 374 x 139 um (plan 160 x 140).
- Summing node sgop 49 fF with the feedforward replica's input fingers at the end of the NMOS
  row; 45 fF with them next to the main devices.
- OTA_o outputs 112 to 118 fF; even bottom plates 91 to 101 fF; odd top plates 51 / 59 fF.
- The three mid jumpers of the OTA 0.5 um apart put 8.5 fF between eop and the input drain xn;
  1 um apart, 7.5 fF (the rest is in the channels).
- OTA_o's output CM in the real-time run: 0.62 V at tt (schematic 0.601 V); in the stalled
  reference it moved 5 to 15 mV further during the stall (cm_gap_mv 10.8 tt, 14.8 slow_cold,
  5.2 fast_hot; schematic tt 0.56). err_full_mv 0.26 / 0.51 / 0.10 mV (tt, slow_cold, fast_hot).
- With only the CMFB's middle tracks reordered (vbf moved off outn), err_full_mv rose to 0.55 /
  1.37 / 0.13, the real-time CM to 0.65 V at tt, still falling over the measured conversions, and
  cm_gap_mv to 16.9 / 28.4 / 6.1.

**Cause:** the OTA and CMFB grew with their netlists; the new bias nodes (vbff, vbf, vcmf, cmc)
are high-impedance and lie on 0.5 um pitch tracks beside other nets (cmc-vbpc 19.7 fF,
vbff-ged 36.5 fF, vbcmo-eon 10.8 against vbcmo-eop 4.8 fF, extracted). The CM loop (CMFB
refresh, replica R1) sees those couplings: the extracted pair's CM sits 20 mV or more above vcm
and is still moving at the end of an amplify phase.

**Fix (so far):** the replica's input fingers next to the main input pair; mid jumpers 1 um
apart; the CMFB's first measured track order kept; the vcmi decaps moved to the row above (the
block 20 um narrower). **Open:** the CM offset and drift of the extracted pair (shields or
spacing for cmc, vbff, vbf, vbcm, and a look at the CM loop with the extracted loads); the area.
