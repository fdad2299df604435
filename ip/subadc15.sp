* subadc15: 1.5-bit sub-ADC of one pipeline stage, with the DAC selects latched once [R7]
*
* Two StrongARMs strobed by `strobe`: xh at +VR/4 (refp = thp, refn = thn) and xl at -VR/4
* (refp = thn, refn = thp). The top level ties thp = t3 (0.64 V), thn = t1 (0.56 V).
* xh.q  = input above +VR/4 -> hi;  xl.qb = input below -VR/4 -> lo.
* A StrongARM that has not decided stores q = qb = 0 (see strongarm.sp), so an undecided
* comparator reads as "not above" / "not below", i.e. D = 0 on that side, inside the redundancy.
* hi and lo are made exclusive (hx = hi & !lo, lx = lo & !hi: both high cannot happen unless an
* offset exceeds 80 mV, and then both low = D 0, as the logic also reads it), and at amp's rise
* two positive-edge flip-flops take hx and lx. Their outputs are d_hi and d_lo, held until the
* next rise of amp, and the DAC selects are made from these very bits:
*   sh = amp & d_hi,  sl = amp & d_lo,  sz = amp & !d_hi & !d_lo  (+ complements shb slb szb).
* So the code the logic captures and the reference the DAC takes are one decision [R7].
* The selects are gated with ampd, amp after a delay longer than the flip-flops' clock-to-q,
* so no select glitches with the previous decision at amp's rise.
* Select outputs: 1.6u/0.8u inverters, about 0.1 ns edges into 40 fF of switch gates at tt.
* Logic on vddd, comparators on vdda. Power-on: the flip-flops hold what the operating point
* left until the first rise of amp; decks give .ic on the slave nodes xNAME.sh1 and xNAME.sl1
* (d_hi = !sh1, d_lo = !sl1) and on the comparators (strongarm.sp) where they need a defined start.
.subckt subadc15 inp inn thp thn strobe amp d_hi d_lo sh shb sl slb sz szb vdda vssa vddd
* ---- comparators (sizes in strongarm.sp: about 7 mV offset sigma, budget 10 mV)
xh inp inn thp thn strobe hi hib vdda vssa strongarm
xl inp inn thn thp strobe lob lo vdda vssa strongarm
* wire loads: the two comparators sit side by side, outputs about 20 um long
cwhi hi vssa 1f
cwlo lo vssa 1f
* ---- exclusive bits: hx = hi & !lo = NOR(!hi, lo), lx = lo & !hi = NOR(!lo, hi); minimum gates
xmihp hin hi vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmihn hin hi vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmilp lon lo vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmiln lon lo vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmxhpa xh_s hin vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmxhpb hx lo xh_s vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmxhna hx hin vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmxhnb hx lo vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmxlpa xl_s lon vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmxlpb lx hi xl_s vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmxlna lx lon vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmxlnb lx hi vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* ---- amp buffers: ai = amp, ab = !amp for the flip-flops (each drives 8 pass-gate gates)
xmcap ab amp vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmcan ab amp vssa vssa sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmcbp ai ab vddd vddd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmcbn ai ab vssa vssa sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
* ampd: ai after four inverters of L = 0.3u (about 0.25 ns at tt), longer than the flip-flops'
* clock-to-q (about 0.1 ns), so the selects open on the new bits only
xmd1p ad1 ai vddd vddd sg13_lv_pmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmd1n ad1 ai vssa vssa sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmd2p ad2 ad1 vddd vddd sg13_lv_pmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmd2n ad2 ad1 vssa vssa sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmd3p ad3 ad2 vddd vddd sg13_lv_pmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmd3n ad3 ad2 vssa vssa sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmd4p ampd ad3 vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmd4n ampd ad3 vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* ---- flip-flop h: master transparent while amp is low, slave while amp is high
xmmhin hx ab mh1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmmhip hx ai mh1 vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmmhap mh2 mh1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmmhan mh2 mh1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* master feedback: weak inverter and pass gate, closed while amp is high
xmmhfp mh3 mh2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmmhfn mh3 mh2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmmhgn mh3 ai mh1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmmhgp mh3 ab mh1 vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmshin mh2 ai sh1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmship mh2 ab sh1 vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmshap qh sh1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmshan qh sh1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* slave feedback, closed while amp is low
xmshfp sh3 qh vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmshfn sh3 qh vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmshgn sh3 ab sh1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmshgp sh3 ai sh1 vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnhp qbh qh vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmnhn qbh qh vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* ---- flip-flop l: master transparent while amp is low, slave while amp is high
xmmlin lx ab ml1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmmlip lx ai ml1 vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmmlap ml2 ml1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmmlan ml2 ml1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* master feedback: weak inverter and pass gate, closed while amp is high
xmmlfp ml3 ml2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmmlfn ml3 ml2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmmlgn ml3 ai ml1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmmlgp ml3 ab ml1 vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmslin ml2 ai sl1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmslip ml2 ab sl1 vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmslap ql sl1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmslan ql sl1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* slave feedback, closed while amp is low
xmslfp sl3 ql vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmslfn sl3 ql vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmslgn sl3 ab sl1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmslgp sl3 ai sl1 vddd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnlp qbl ql vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmnln qbl ql vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* ---- decision outputs to the logic: d = !qb, 0.6u/0.3u (the bridge and 20 um of wire)
xmohp d_hi qbh vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmohn d_hi qbh vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmolp d_lo qbl vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmoln d_lo qbl vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
cwdh d_hi vssa 2f
cwdl d_lo vssa 2f
* ---- DAC selects: n = NAND(ampd, bits); s = !n (big), sb = !!n (big); 1.2u NAND PMOS, 0.8u NMOS
xmghpa nh ampd vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmghpb nh qh vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmghna nh ampd gh_s vssa sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmghnb gh_s qh vssa vssa sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmglpa nl ampd vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmglpb nl ql vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmglna nl ampd gl_s vssa sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmglnb gl_s ql vssa vssa sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmgzpa nz ampd vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmgzpb nz qbh vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmgzpc nz qbl vddd vddd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmgzna nz ampd gz_s1 vssa sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmgznb gz_s1 qbh gz_s2 vssa sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmgznc gz_s2 qbl vssa vssa sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
* select sh: out inverter 1.6u/0.8u into about 40 fF; complement through one minimum inverter
xmbh1p sh nh vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xmbh1n sh nh vssa vssa sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmbh2p nhi nh vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmbh2n nhi nh vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmbh3p shb nhi vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xmbh3n shb nhi vssa vssa sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
* select sl: out inverter 1.6u/0.8u into about 40 fF; complement through one minimum inverter
xmbl1p sl nl vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xmbl1n sl nl vssa vssa sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmbl2p nli nl vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmbl2n nli nl vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmbl3p slb nli vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xmbl3n slb nli vssa vssa sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
* select sz: out inverter 1.6u/0.8u into about 40 fF; complement through one minimum inverter
xmbz1p sz nz vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xmbz1n sz nz vssa vssa sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmbz2p nzi nz vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmbz2n nzi nz vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmbz3p szb nzi vddd vddd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xmbz3n szb nzi vssa vssa sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
.ends subadc15
