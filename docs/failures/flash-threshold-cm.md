# Flash thresholds moved with the residue CM (shared comparator tail)

Seen: benches/thresholds.sp (residue CM 10 mV above and below the ladder's 0.60 V, no mismatch,
schematic): flash_err_max_mv 16.57 at tt and 16.58 at fast_hot against 16 mV; the +-160 mV
thresholds read -146.6/+143.4 mV with the CM up and -174.6/+171.4 mV with it down. The sub-ADC's
+-80 mV moved by 7 mV each way (12.5 mV at tt, met). A bare flash comparator on ideal sources
(8u x 0.5u inputs, tt) moved its +160 mV threshold to 145.4 and 172.9 mV: 1.4 mV a mV of CM.

Cause: the four input devices of ip/strongarm.sp shared one 2u tail, so they shared one source
node. A device's current then depends on its own gate voltage alone, and the threshold is
r gm(V_CMref) / gm(V_CMsig): a CM difference dV moves it by about r dV / Vov, with an effective
Vov near 0.11 V. Splitting the tail between the signal pair and the reference pair (1u each) cut
this to 0.33 mV a mV, but then the tails' own mismatch scales the reference (r times the tail
current ratio), and a longer tail (1u x 1u, more ohmic) was worse (0.68 mV a mV): what helps is a
short tail near velocity saturation, which sets its pair's current whatever the pair's CM.

Fix: one tail a pair, each pair a signal device and the reference it is compared with (inp with
refp on tail a, inn with refn on tail b). At a threshold both gates of each pair sit at one
voltage; with nearly fixed pair currents the pairs' gm no longer follow the CM, and the tail
currents cancel in dm - dp, so the tails' mismatch multiplies only the CM shift. Bare comparator,
ideal sources, tt: 0.22 mV a mV with 1u tails (0.2 with 0.5u), +160 mV at 156.8/161.3 mV.
Kept 1u x 0.13u tails (0.5u: 1.21 ns in decide at tt, 1u: 1.13 ns; most of the rise from
0.89 ns is the larger latch NMOS, comparator-offset-latch.md). thresholds at tt with the cells as
landed: flash_err_max_mv 2.56, sub_err_max_mv 4.53 (the CM now moves each threshold by about
2 mV each way, flash and sub-ADC alike).
