* strongarm: differential-difference StrongARM comparator with a clocked output latch
*
* Decides the sign of (inp - inn) - (refp - refn) at clk's rise; q high when positive.
* Two equal NMOS input pairs share one tail and one pair of drain nodes: inp and refn pull dm,
* inn and refp pull dp, so the threshold is refp - refn as long as the signal and the reference
* sit at the same common mode (a CM difference moves the threshold, see the datasheet).
*
* Output: q and qb come from two static D latches, transparent while clk is high and holding
* while clk is low. At clk's rise the latches open while the StrongARM is still in reset (both
* outputs high), so q = qb = 0 until the decision: a comparator that has not decided when clk
* falls stores q = qb = 0 (no decision), never the previous one [R7]. The StrongARM's own clock
* ck is clk after four inverters, so the latches open before evaluation starts and close before
* the reset reaches them (hold margin of two inverter delays and the buffer inverter).
* Power-on: the latches hold whatever the operating point left until the first rise of clk;
* decks give .ic on xNAME.xq and xNAME.xb (q = !xq, qb = !xb) where a defined start is needed.
*
* Parameters: win, lin: input device size (offset: sigma(dVT) = 3.9 mV um / sqrt(W L) a device,
* four devices add up to 2 sigma(dVT) at the input). Defaults 3u x 0.4u: about 7 mV from the
* input pairs (sub-ADC, budget 10 mV); the flash uses 8u x 0.5u (about 3.9 mV, budget 5 mV).
.subckt strongarm inp inn refp refn clk q qb vdda vssa win=3u lin=0.4u

* ---- clock chain: c1 = !clk, c2 = clk (latch clocks), ck = clk after four inverters
* (StrongARM clock). Small: the chain is a third of the energy of a decision.
* c1, c2: minimum inverters; each drives eight pass-gate gates (about 3 fF)
xmc1p c1 clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmc1n c1 clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmc2p c2 c1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmc2n c2 c1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* c3: minimum, drives the last inverter (about 2 fF)
xmc3p c3 c2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmc3n c3 c2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* ck: drives the tail (2u) and four reset PMOS (4 x 0.4u), about 5 fF, edge about 70 ps
xmc4p ck c3 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmc4n ck c3 vssa vssa sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* ---- StrongARM core
* tail: 2u at Lmin, in triode when on; sets the integration current
xmt tail ck vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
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
* reset PMOS: precharge om, op, dm, dp to vdda while ck is low; 0.4u resets 6 fF in about 0.1 ns
xm9 om ck vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xm10 op ck vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xm11 dm ck vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xm12 dp ck vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* ---- output latches (one a side, equal loads on om and op)
* om falls on a positive decision: q = !om. op falls on a negative one: qb = !op.
* Two buffer inverters a side (om -> am1 -> am2) isolate the StrongARM from the latch: at clk's
* rise the latch is cleared through its pass gate, and that step kicks the node in front of it;
* with one buffer the kick reached om/op through the buffer's Miller capacitance as a few mV
* that repeated the last decision (docs/failures/strongarm-memory.md). First buffer: 0.4u/0.4u,
* threshold near 0.5 V, below the common-mode dip of om/op before regeneration, and under 1 fF
* on om/op; second: minimum.
xmam1 am1 om vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmam2 am1 om vssa vssa sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmam3 am2 am1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmam4 am2 am1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmap1 ap1 op vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmap2 ap1 op vssa vssa sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmap3 ap2 ap1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmap4 ap2 ap1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* pass gate am2 -> xq while clk is high; minimum devices (one inverter gate behind)
xmtq1 am2 c2 xq vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmtq2 am2 c1 xq vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* output inverter xq -> q (q = !om): 0.6u/0.3u drives about 10 fF in about 0.1 ns
xmoq1 q xq vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmoq2 q xq vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* feedback: weak inverter q -> yq and pass gate yq -> xq while clk is low (holds the decision)
xmfq1 yq q vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmfq2 yq q vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgq1 yq c1 xq vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgq2 yq c2 xq vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* the same for op -> qb
xmtb1 ap2 c2 xb vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmtb2 ap2 c1 xb vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmob1 qb xb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmob2 qb xb vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmfb1 yb qb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmfb2 yb qb vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgb1 yb c1 xb vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgb2 yb c2 xb vdda sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends strongarm
