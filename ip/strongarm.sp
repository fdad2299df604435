* strongarm: differential-difference StrongARM comparator with a ratioed set latch (18 devices)
*
* Decides the sign of (inp - inn) - (refp - refn) = (inp - refp) - (inn - refn) at clk's rise;
* q high when positive. Four equal NMOS input devices on one pair of drain nodes (inp and refn
* pull dm, inn and refp pull dp), in two pairs with a tail each: pair a compares inp with refp,
* pair b inn with refn. At a threshold each pair's two gates are at one voltage, and the short
* tails hold each pair's current nearly constant, so a CM difference between the signal and the
* ladder moves the threshold by about 0.2 mV a mV (one shared tail: 1.4 mV a mV at +-160 mV,
* docs/failures/flash-threshold-cm.md). clk drives the tails and the reset PMOS directly (the
* strobe comes from a drv buffer): no clock chain. clk should be a clock edge, not a slow ramp:
* between strobes each tail rests near vin - VT, held only by the input pair in subthreshold, and
* a simulator time step that spans the discharge of its small capacitance through xmt, xmt half on,
* threw the tails about a volt below ground in the next Newton iterate (PSP has no voltage limiting
* through OSDI), then the latch to tens of volts (docs/failures/vrefp_timestep.md). subadc15
* restores its delayed strobe with inverters for this; the flash takes a drv edge directly. A
* sharp edge does not remove such iterates (the note's last section): it removed the stops seen.
*
* Output latch: two cross-coupled weak inverters (q, qb) and one set PMOS a side, gate on the
* StrongARM output: om falls on a positive decision and pulls q up, op on a negative one pulls
* qb up; the weak inverters then drive the other side low. While clk is low (om = op = vdda) the
* set PMOS are off and the inverters hold the decision until the next evaluation.
* A comparator that is still near metastability keeps showing its previous bit until om and op
* part (like any set/reset latch); the StrongARM decides within about 1.1 ns at tt except within microvolts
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
* four devices add up to 2 sigma(dVT) at the input). Defaults 4u x 0.6u (2.4 um2): about 5 mV from
* the inputs, the sub-ADC's (3 sigma of two comparators plus the CM shift within 30 mV; 3u x 0.4u
* gave 8.3 mV of offset sigma with this latch, 16 draws at +80 mV, tt). The flash uses 8u x 0.5u
* (flash2.sp). Offset referred to the input: inputs and latch NMOS about equal (below).
.subckt strongarm inp inn refp refn clk q qb vdda vssa win=4u lin=0.6u

* ---- StrongARM core (12 devices)
* tails: one a pair, 1u at Lmin each (velocity saturated when on: each pair's current nearly fixed
* whatever its CM). +160 mV moved 0.22 mV a mV of CM with 1u, 0.28 with 2u, 0.2 with 0.5u (which
* was slower), 0.68 with 1u x 1u (ohmic); ideal sources, tt. The tail currents cancel in dm - dp,
* so the tails' mismatch only scales the CM shift: Lmin costs no offset.
xmta taila clk vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmtb tailb clk vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* input devices: four equal devices, win x lin (offset: see the parameters above)
xm1 dm inp taila vssa sg13_lv_nmos w={win} l={lin} as={win*0.29u} ad={win*0.29u} ps={2*(win+0.29u)} pd={2*(win+0.29u)}
xm4 dp refp taila vssa sg13_lv_nmos w={win} l={lin} as={win*0.29u} ad={win*0.29u} ps={2*(win+0.29u)} pd={2*(win+0.29u)}
xm2 dp inn tailb vssa sg13_lv_nmos w={win} l={lin} as={win*0.29u} ad={win*0.29u} ps={2*(win+0.29u)} pd={2*(win+0.29u)}
xm3 dm refn tailb vssa sg13_lv_nmos w={win} l={lin} as={win*0.29u} ad={win*0.29u} ps={2*(win+0.29u)} pd={2*(win+0.29u)}
* latch NMOS: 1.4u x 0.5u (0.7 um2, sigma(dVT) 4.7 mV a device): 0.7u x 0.2u gave 3.6 mV of a flash
* comparator's 5.0 mV input offset sigma, the inputs 3.4 (16 draws each part alone, tt); 5x area
* for about 1.6 mV; their larger gate load slows regeneration, inside the 12.5 ns deadline
xm5 om op dm vssa sg13_lv_nmos w=1.4u l=0.5u as=0.406p ad=0.406p ps=3.38u pd=3.38u
xm6 op om dp vssa sg13_lv_nmos w=1.4u l=0.5u as=0.406p ad=0.406p ps=3.38u pd=3.38u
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
