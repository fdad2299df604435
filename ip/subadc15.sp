* subadc15: 1.5-bit sub-ADC of one pipeline stage, with the DAC selects latched once [R7] (78 devices)
*
* Two StrongARMs (strongarm.sp, 18 devices each) strobed by `strobe`: xh at +VR/4 (refp = thp,
* refn = thn) and xl at -VR/4 (refp = thn, refn = thp). The top level ties thp = t3 (0.64 V),
* thn = t1 (0.56 V). xh.q = input above +VR/4 -> hi; xl.qb = input below -VR/4 -> lo.
* Each comparator holds its decision from the strobe's rise until the next one. One that is still
* undecided (near metastability, within microvolts of its threshold) shows q = qb = 1: hi = 1 or
* lo = 1, D = +1 or -1 at the very threshold, which the redundancy takes. hi = lo = 1 would need an
* offset above 80 mV.
* Two D latches, transparent while amp is low and holding while amp is high, take hi and lo:
* the comparators decided long before amp rises (strobe at tick 7, amp at tick 9), and the
* logic's strobe stays high until amp falls, so a latch (not a flip-flop) is enough. Their stored
* nodes are d_hi and d_lo (held from amp's rise to its fall), and the DAC selects come from the
* same stored nodes:
*   shb = NAND(amp, d_hi), sh = !shb;  slb = NAND(amp, d_lo), sl = !slb;
*   szb = NAND(amp, !d_hi, !d_lo), sz = !szb.
* So the code the logic captures and the reference the DAC takes are one decision [R7]. The bits
* are already stable when amp rises (the latches were transparent), so no select glitches with
* the previous decision and no delayed amp is needed.
* Each select drives a few switch gates (10 to 40 fF): single minimum-size gates, no buffer chains.
* Logic on vddd, comparators on vdda. Power-on: the latches follow hi/lo while amp is low;
* decks give .ic on the comparator outputs hi hib lob lo where they need a defined start.
.subckt subadc15 inp inn thp thn strobe amp d_hi d_lo sh shb sl slb sz szb vdda vssa vddd
* ---- kickback delay: the strobe reaches the comparators through four inverters, the first with
* long channels, so they evaluate well after the stage's top-plate switch has opened. The logic
* raises the strobe on the same edge as sa falls (tick 7 or 15); without a delay the two drivers
* race within about 0.1 ns, and a comparator that regenerates while the top plates are still on
* vcmi kicks its input (the sampled bottom plates, through its input devices' gate charge) into
* the sample. The top-plate NMOS is off once its gate falls below about vcmi + VT, within about
* 0.1 ns of the edge; the delay is about 0.66 ns at tt from this cell's pin to sd (decide bench;
* most of it the first inverter: about 10 fF of second-inverter gate from about 20 uA), longer at
* slow_cold, and all of it counts in the decision time from the strobe at the pin. The kick after
* the top plates opened moves only the bottom plates, which their sampling switch restores before
* it opens a tick later.
xmd1 sdb strobe vddd vddd sg13_lv_pmos w=0.6u l=1.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmd2 sdb strobe vssa vssa sg13_lv_nmos w=0.3u l=1.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* restoring inverters: sdb ramps slowly (that is the delay). With one inverter after it, sd's edge
* followed the ramp (0.1 to 0.7 V in one 155 ps time step at slow_cold), so a simulator accepted
* time points with the comparators' tail devices half on, and its next Newton step, which PSP does
* not limit, threw the tails a volt below ground and then the latch (review R16,
* docs/failures/vrefp_timestep.md). Three inverters, each with gain, give sd an edge of its own,
* set by the last one and its load whatever sdb's ramp: a clock edge a StrongARM is meant to see.
* The second inverter's gate is the delay's 10 fF load and stays 4u/2u; the third drives one gate.
* Cost at tt (decide bench): 0.1 ns more delay, 0.04 ns less from sd to the decision, 42 fJ more a
* conversion (475 to 517 fJ for the whole sub-ADC).
xmd3 sdc sdb vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmd4 sdc sdb vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* third inverter: drives the last one's 6 um of gate (about 8 fF); small
xmd5 sde sdc vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmd6 sde sdc vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* last inverter: drives both comparators' tails and reset PMOS (about 30 fF)
xmd7 sd sde vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmd8 sd sde vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* ---- comparators (default sizes, strongarm.sp: 4u x 0.6u inputs, about 6 to 7.6 mV offset sigma
* over 8 draws in the thresholds bench at tt; 3 sigma of both plus the CM shift 23 mV, budget 30 mV).
* Input capacitance a side, both comparators (ac at 0.6 V, tt): 11.8 fF with the strobe low and
* 58 fF once decided (3u x 0.4u and one tail: 8.0 and 30 fF).
xh inp inn thp thn sd hi hib vdda vssa strongarm
xl inp inn thn thp sd lob lo vdda vssa strongarm
* wire loads: the two comparators sit side by side, outputs about 20 um long
cwhi hi vssa 1f
cwlo lo vssa 1f
* ---- ab = !amp for the latches' pass gates (8 fF of gates): minimum inverter
xmap ab amp vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xman ab amp vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* ---- latch h: pass gate hi -> d_hi while amp is low; nh = !d_hi; weak inverter nh -> d_hi
* holds. The comparator's set latch drives d_hi through the pass gate against this keeper, so the
* keeper is 0.15u x 2u (weaker than the latch's 0.2u x 1u pull-down and far below its set PMOS).
xmph1 hi ab d_hi vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmph2 hi amp d_hi vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* forward inverter: nh drives the keeper and the sz NAND (about 3 fF); minimum
xmih1 nh d_hi vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmih2 nh d_hi vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmkh1 d_hi nh vddd vddd sg13_lv_pmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xmkh2 d_hi nh vssa vssa sg13_lv_nmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* ---- latch l: the same for lo -> d_lo, nl = !d_lo
xmpl1 lo ab d_lo vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmpl2 lo amp d_lo vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmil1 nl d_lo vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmil2 nl d_lo vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmkl1 d_lo nl vddd vddd sg13_lv_pmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xmkl2 d_lo nl vssa vssa sg13_lv_nmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
cwdh d_hi vssa 2f
cwdl d_lo vssa 2f
* ---- DAC selects. NAND2: PMOS 0.6u, series NMOS 0.6u (a minimum inverter's strength), then a
* minimum-ratio inverter 0.8u/0.4u; about 0.1 to 0.2 ns edges into 40 fF at tt.
xmgh1 shb amp vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmgh2 shb d_hi vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmgh3 shb amp gh_s vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmgh4 gh_s d_hi vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmbh1 sh shb vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmbh2 sh shb vssa vssa sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmgl1 slb amp vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmgl2 slb d_lo vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmgl3 slb amp gl_s vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmgl4 gl_s d_lo vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmbl1 sl slb vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmbl2 sl slb vssa vssa sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
* NAND3 for szb: three series NMOS 0.9u
xmgz1 szb amp vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmgz2 szb nh vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmgz3 szb nl vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmgz4 szb amp gz_s1 vssa sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmgz5 gz_s1 nh gz_s2 vssa sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmgz6 gz_s2 nl vssa vssa sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmbz1 sz szb vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmbz2 sz szb vssa vssa sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
.ends subadc15
