* strongarm: differential-difference StrongARM comparator with a ratioed set latch (17 devices)
*
* Decides the sign of (inp - inn) - (refp - refn) at clk's rise; q high when positive.
* Two equal NMOS input pairs share one tail and one pair of drain nodes: inp and refn pull dm,
* inn and refp pull dp, so the threshold is refp - refn as long as the signal and the reference
* sit at the same common mode (a CM difference moves the threshold, see the datasheet and
* docs/failures/ddcomp-cm-kickback.md). clk drives the tail and the reset PMOS directly (the
* strobe comes from a drv buffer): no clock chain.
*
* Output latch: two cross-coupled weak inverters (q, qb) and one set PMOS a side, gate on the
* StrongARM output: om falls on a positive decision and pulls q up, op on a negative one pulls
* qb up; the weak inverters then drive the other side low. While clk is low (om = op = vdda) the
* set PMOS are off and the inverters hold the decision until the next evaluation.
* A comparator that is still near metastability keeps showing its previous bit until om and op
* part (like any set/reset latch); the StrongARM decides within 0.5 ns at tt except within microvolts
* of its threshold, and there either bit is inside the redundancy. The sub-ADC latches this output
* once at amp's rise and takes both the code and the DAC selects from that one latched bit, so a
* late or missing decision cannot make them disagree [R7] (see docs/failures/strongarm-memory.md).
* The set PMOS gates are the only load on om/op, equal on both sides. Their gate capacitance still
* depends on the latch state (channel to a high or a low drain while om/op dip): with 0.8u this
* pushed the next decision towards the opposite bit by more than 3 mV (decide bench, tt); at 0.4u
* it is below the bench's 3 mV steps.
* Power-on: the latch holds what the operating point left until the first decision; decks give
* .ic on the nets at q and qb where a defined start is needed.
*
* Parameters: win, lin: input device size (offset: sigma(dVT) = 3.9 mV um / sqrt(W L) a device,
* four devices add up to 2 sigma(dVT) at the input). Defaults 3u x 0.4u: about 7 mV from the
* input pairs (sub-ADC, budget 10 mV); the flash uses 8u x 0.5u (about 3.9 mV, budget 5 mV).
.subckt strongarm inp inn refp refn clk q qb vdda vssa win=3u lin=0.4u

* ---- StrongARM core (11 devices)
* tail: 2u at Lmin, in triode when on; sets the integration current
xmt tail clk vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* input pairs: signal (inp, inn) and reference (refn, refp), four equal devices (offset, above)
xm1 dm inp tail vssa sg13_lv_nmos w={win} l={lin} as={win*0.29u} ad={win*0.29u} ps={2*(win+0.29u)} pd={2*(win+0.29u)}
xm2 dp inn tail vssa sg13_lv_nmos w={win} l={lin} as={win*0.29u} ad={win*0.29u} ps={2*(win+0.29u)} pd={2*(win+0.29u)}
xm3 dm refn tail vssa sg13_lv_nmos w={win} l={lin} as={win*0.29u} ad={win*0.29u} ps={2*(win+0.29u)} pd={2*(win+0.29u)}
xm4 dp refp tail vssa sg13_lv_nmos w={win} l={lin} as={win*0.29u} ad={win*0.29u} ps={2*(win+0.29u)} pd={2*(win+0.29u)}
* latch NMOS: 0.7u x 0.2u; L above min to cut their VT mismatch (divided by the pre-gain)
xm5 om op dm vssa sg13_lv_nmos w=0.7u l=0.2u as=0.203p ad=0.203p ps=1.98u pd=1.98u
xm6 op om dp vssa sg13_lv_nmos w=0.7u l=0.2u as=0.203p ad=0.203p ps=1.98u pd=1.98u
* latch PMOS: 0.7u x 0.2u, regeneration to vdda; small, the decision energy is mostly CV^2 here
xm7 om op vdda vdda sg13_lv_pmos w=0.7u l=0.2u as=0.203p ad=0.203p ps=1.98u pd=1.98u
xm8 op om vdda vdda sg13_lv_pmos w=0.7u l=0.2u as=0.203p ad=0.203p ps=1.98u pd=1.98u
* reset PMOS on om/op only: 0.6u resets 6 fF in about 0.1 ns. dm/dp are recharged through the
* latch NMOS (gates at vdda in reset) to vdda - VT, equally on both sides: no state kept there.
xm9 om clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xm10 op clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* ---- ratioed set latch (4 devices + 2 set PMOS)
* set PMOS: 0.4u x 0.13u, on hard when its om/op falls to 0 (several times the hold pull-down,
* also at slow_cold); small, so the latch state hardly loads om/op (above)
xms1 q om vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xms2 qb op vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
* hold inverters: pull-down 0.2u x 1u (weak: the set PMOS must win it; 0.3u x 0.5u lost at
* slow_cold, docs/failures/strongarm-set-latch-ratio.md); it pulls the loser's output down in about
* 1 ns into 10 fF, well inside the 12 ns from strobe to amp. Pull-up minimum.
xmh1 q qb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmh2 q qb vssa vssa sg13_lv_nmos w=0.2u l=1u as=0.058p ad=0.058p ps=0.98u pd=0.98u
xmh3 qb q vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmh4 qb q vssa vssa sg13_lv_nmos w=0.2u l=1u as=0.058p ad=0.058p ps=0.98u pd=0.98u
.ends strongarm
