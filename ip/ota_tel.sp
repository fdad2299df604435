* ota_tel: fully differential telescopic cascode OTA, NMOS input, for the OSSRAC MDAC stages.
*
* Ports: inp inn (inputs = summing nodes), outp outn (outputs; outp rises when inp rises),
* cmc (CM control from cmfb_sc: drives the PMOS load gates; higher cmc = lower output CM),
* vbcm (out: the cmc level at which the output CM is vcm, from a half-circuit replica; high-Z
* while pdb is low, when the pair holds it at the other OTA's vbcm),
* vcm (in: the wanted output CM, 0.6 V; the replica's drain is held there),
* vcmi (out: the summing-node CM the input pair wants, from a replica of the input device),
* ib (in: ~10 uA reference current SOURCED into this pin by bias_gen; the pin sits at about
* vcmi + 20 mV), pdb (1 = on, 0 = power-down), vdda, vssa.
*
* Topology and the reasons for it:
* - Pseudo-differential input pair (sources on one power-down switch, no tail current source):
*   the swing floor 0.44 V must hold input and cascode in saturation, and with a tail the three
*   stacked NMOS need 3 x 0.13 V of Vdsat alone (review R4). The input current is set by vcmi
*   (its replica), and the summing-node CM sits at vcmi because the MDAC samples its top plates
*   there. Output CM is held by the SC CMFB on the PMOS loads.
* - NMOS cascodes are regulated (one common-source booster each): the kit's lv NMOS has an
*   intrinsic gain of only 15 to 25 at the Vds a 1.2 V telescopic allows, so an unboosted
*   telescopic gives about 50 dB; with the boosters the PMOS cascode side sets A0. The booster's
*   Vgs also sets the input drains (about 0.25 V), so no NMOS cascode bias is needed.
* - vbcm comes from a replica of one finger of the half circuit (input, regulated cascode with
*   its own booster, PMOS cascode, PMOS load) biased at the main branch's voltages (review R13):
*   its booster puts the input drain rx where the main booster puts x, and a small error amp
*   drives the load gate vbcm until the replica's drain rd sits at vcm, the main output CM. An
*   earlier replica took vbcm from its own cascode drain, so rd sat at vbcm (0.64 to 0.82 V) and
*   rx 0.13 V off x: the output CM came out -10 to +20 mV off vcm across the corners and the
*   replica cascode left saturation at fast_hot (docs/failures/ota_replica_drains.md).
* - CM feedforward (review R13): the input pair has no tail, so its current follows the summing
*   nodes' CM, which in the MDAC's amplify phase sits a few mV off vcmi (the top-plate switch's
*   charge, and the CM of the stage's input and output through Cs and Cf). An SC CMFB turns
*   every mV of cmc the loads then need into a mV of output CM (output CM - vcm = cmc - vbcm),
*   and the error passed from stage to stage (0.8 to 0.9 of the input CM error, pair runs at tt).
*   So half of each load (3 of 6 fingers) is gated by vbff from a second replica (R1) whose two
*   input fingers sit on inp and inn themselves: R1's error amp moves vbff until R1's drain is at
*   vcm, so vbff supplies the load current that the real summing-node CM asks for, and cmc (the
*   other half) stays at vbcm. R1 is two half-circuit fingers: its load is one finger on vbcm
*   and one on vbff, as the main loads are split. Its gates add about 10 fF to each summing node.
* - The vbcm replica (R0) and both error amps take vcmi through an RC (about 110 kOhm, 148 fF,
*   15 ns): vcmi is kicked by tens of mV each time a stage's top plates are put on it, and vbcm
*   followed it (-44 mV, pair run at tt) just when the CMFB's refresh caps sample it. vbcm has
*   three MIM units (222 fF) for the same reason: its loop only has to follow the corner.
* - vbpc (PMOS cascode gate) from a divider of (vdda - Vsg of a cascode-finger diode), ratio
*   0.68: it puts the load drains y midway between vdda and the swing top (vcm + 0.16 V), where
*   the load and the cascode have equal saturation margins at every corner. The earlier weak
*   long diode put y 0.11 V too low at fast_hot (review R4: xm5/xm6 at -63 mV).
* - Matched devices use equal finger widths (the kit's NMOS Vth depends on width).
* - Power-down (pdb low): series NMOS switches cut every NMOS branch (main, boosters, replicas,
*   error amp, vbpc divider); vbpc is pulled to vdda, so the PMOS cascodes cut the loads and
*   both outputs are high-Z (review R6); cmc and vbff are held at vbcm, and vbcm is held by the
*   pair at the other OTA's vbcm, so the CMFB's sense caps keep vcm - vbcm through power-down while br
*   holds the outputs at the pair's CM (review R12); cmfb_sc's refresh keeps running.
* At tt (schematic, op with the CMFB's steady state, bench ota_margins, before the feedforward
* replica): vcmi 0.376 V, vbcm 0.729 V, vbpc 0.475 V. Branch currents (design values, tt): main
* 111 uA, vbcm replica 9.3 + its booster 3.0, boosters 2 x 3.0, feedforward replica 18.6 + its
* booster 3.0, two error amps 2 x 2.4, vbpc divider 2.0: about 158 uA from vdda (134 uA before
* the feedforward replica), plus the 10 uA ib from bias_gen. Loop margins with the stage loads:
* benches/stab. Sizes in the comments: tt unless named.
* Junction areas: as=ad=W*0.29u, ps=pd=2*(W+0.29u) of the total width.
.subckt ota_tel inp inn outp outn cmc vbcm vcm vcmi ib pdb vdda vssa

* ---- main branch, 2 x 55 uA (6 fingers a side at the replica's 9.3 uA)
* power-down switch shared by both input sources and both boosters: Lmin, wide, about 3 mV
xmts ts pdb vssa vssa sg13_lv_nmos w=20u l=0.13u as=5.8p ad=5.8p ps=40.58u pd=40.58u
* input pair: 6 fingers of the replica's 3.2 um, L=0.3 um (lowest Vthn of the short lengths,
* gm/Id about 16 at 55 uA for f_u >= 150 MHz with the stage load)
xm1 xp inp ts vssa sg13_lv_nmos w=19.2u l=0.3u ng=6 as=5.568p ad=5.568p ps=38.98u pd=38.98u
xm2 xn inn ts vssa sg13_lv_nmos w=19.2u l=0.3u ng=6 as=5.568p ad=5.568p ps=38.98u pd=38.98u
* NMOS cascodes, regulated: L=0.2 um for a high pole at x; wide for Vdsat near its floor
xm3 outn gcp xp vssa sg13_lv_nmos w=24u l=0.2u ng=6 as=6.96p ad=6.96p ps=48.58u pd=48.58u
xm4 outp gcn xn vssa sg13_lv_nmos w=24u l=0.2u ng=6 as=6.96p ad=6.96p ps=48.58u pd=48.58u
* boosters: common source, L=1 um (Vthn about 0.22 V there), weak inversion so Vgs = x = 0.27 V;
* sources on ts, so power-down cuts them too
xmb1 gcp xp ts vssa sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmb2 gcn xn ts vssa sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* booster loads: a quarter of a load finger from vbcm, about 3 uA each
xmb3 gcp vbcm vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmb4 gcn vbcm vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* PMOS cascodes: L=0.3 um, gm*ro about 40, this side sets A0; 6 fingers of 6 um
xm5 outn vbpc yp vdda sg13_lv_pmos w=36u l=0.3u ng=6 as=10.44p ad=10.44p ps=72.58u pd=72.58u
xm6 outp vbpc yn vdda sg13_lv_pmos w=36u l=0.3u ng=6 as=10.44p ad=10.44p ps=72.58u pd=72.58u
* PMOS loads: L=0.5 um for Early voltage; 6 fingers of 8 um a side, Vdsat about 0.15 V; 3 on
* cmc (the SC CMFB), 3 on vbff (the feedforward replica R1)
xm7 yp cmc vdda vdda sg13_lv_pmos w=24u l=0.5u ng=3 as=6.96p ad=6.96p ps=48.58u pd=48.58u
xm8 yn cmc vdda vdda sg13_lv_pmos w=24u l=0.5u ng=3 as=6.96p ad=6.96p ps=48.58u pd=48.58u
xm7f yp vbff vdda vdda sg13_lv_pmos w=24u l=0.5u ng=3 as=6.96p ad=6.96p ps=48.58u pd=48.58u
xm8f yn vbff vdda vdda sg13_lv_pmos w=24u l=0.5u ng=3 as=6.96p ad=6.96p ps=48.58u pd=48.58u

* ---- vcmi: ib through one input finger, diode-connected, on a 1/5 power-down switch
* series switch from the pin (cut in power-down; about 20 mV at 10 uA)
xmi0 ib pdb vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmi1 vcmi vcmi rs vssa sg13_lv_nmos w=3.2u l=0.3u as=0.928p ad=0.928p ps=6.98u pd=6.98u
* one switch for both replicas and the replica booster (about 23 uA): 1/5 of the main switch
xmi2 rs pdb vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* vcmf: vcmi through an RC for the replicas and error amps (rhigh, about 110 kOhm; 2 MIM units)
xrf vcmi vcmf vssa rhigh w=0.5e-6 l=37e-6 b=0 m=1
xcf1 vcmf vssa cap_cmim w=7.0e-6 l=7.0e-6
xcf2 vcmf vssa cap_cmim w=7.0e-6 l=7.0e-6

* ---- vbcm: replica of one half-circuit finger at the main branch's voltages (R13)
* input finger (gate vcmi, as the main input's summing node)
xmr1 rx vcmf rs vssa sg13_lv_nmos w=3.2u l=0.3u as=0.928p ad=0.928p ps=6.98u pd=6.98u
* cascode finger, regulated like the main one: its booster (a main booster's copy) holds rx at x
xmr2 rd gr rx vssa sg13_lv_nmos w=4u l=0.2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmrb1 gr rx rs vssa sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmrb3 gr vbcm vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* PMOS cascode and load fingers; the load gate is vbcm
xmr3 rd vbpc ry vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmr4 ry vbcm vdda vdda sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* rd to vcm through about 20 kOhm (rppd): lowers rd's impedance from the cascodes' tens of
* MOhm, so the vbcm loop has one dominant pole (vbcm); loop gain about 32 dB, crossover 33 to
* 83 MHz, margin 67 to 78 deg (open-loop check at the three corners, schematic)
xrx rd vcm vssa rppd w=0.5e-6 l=40e-6 b=0 m=1
* error amp: NMOS pair (rd on the mirror's diode side: rd up -> vbcm up -> load current down),
* L=0.3 um in weak inversion so its tail stays above 0.1 V at slow_cold with inputs at 0.6 V;
* tail from vcmi (a 1 um finger, about 2.4 uA); the mirror at the load's current density
* (0.8 um for 1.2 uA) so the amp balances near the vbcm the replica wants
xme1 ed rd et vssa sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xme2 vbcm vcm et vssa sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xme3 et vcmf es vssa sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xme4 es pdb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xme5 ed ed vdda vdda sg13_lv_pmos w=0.8u l=0.5u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xme6 vbcm ed vdda vdda sg13_lv_pmos w=0.8u l=0.5u as=0.232p ad=0.232p ps=2.18u pd=2.18u
* vbcm decoupling, three MIM units (222 fF): the loop's dominant pole (crossover about a third
* of the 33 to 83 MHz it had with one unit, estimated from the capacitance, not rerun), and it
* keeps vbcm still against the switching kicks through the booster loads and cascode gates
xcv1 vbcm vssa cap_cmim w=7.0e-6 l=7.0e-6
xcv2 vbcm vssa cap_cmim w=7.0e-6 l=7.0e-6
xcv3 vbcm vssa cap_cmim w=7.0e-6 l=7.0e-6

* ---- vbff: feedforward replica R1 (review R13), two half-circuit fingers whose input gates are
* the summing nodes; its own power-down switch (4 um, about 3 mV at 22 uA, as the main's ts)
xmf0 fs pdb vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmf1 fx inp fs vssa sg13_lv_nmos w=3.2u l=0.3u as=0.928p ad=0.928p ps=6.98u pd=6.98u
xmf2 fx inn fs vssa sg13_lv_nmos w=3.2u l=0.3u as=0.928p ad=0.928p ps=6.98u pd=6.98u
* two cascode fingers, regulated by a copy of the main booster (fx = x)
xmf3 fd fg fx vssa sg13_lv_nmos w=8u l=0.2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmfb1 fg fx fs vssa sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmfb3 fg vbcm vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* two PMOS cascode fingers; loads: one finger on vbcm, one on vbff (the main's split)
xmf4 fd vbpc fy vdda sg13_lv_pmos w=12u l=0.3u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xmf5 fy vbcm vdda vdda sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmf6 fy vbff vdda vdda sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* fd to vcm through about 10 kOhm (rppd; twice R0's current, half its resistor), as rd
xrf2 fd vcm vssa rppd w=0.5e-6 l=20e-6 b=0 m=1
* error amp, a copy of R0's (fd up -> vbff up -> load current down); vbff carries the main's six
* vbff load fingers (about 150 fF of gate), its dominant pole
xmg1 ged fd get vssa sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmg2 vbff vcm get vssa sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmg3 get vcmf ges vssa sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmg4 ges pdb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmg5 ged ged vdda vdda sg13_lv_pmos w=0.8u l=0.5u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xmg6 vbff ged vdda vdda sg13_lv_pmos w=0.8u l=0.5u as=0.232p ad=0.232p ps=2.18u pd=2.18u

* ---- vbpc = (vdda - Vsg of xmc1) x Rc2/(Rc1 + Rc2), ratio 0.68 (rhigh, ratio-matched): y sits
* at about (vdda + vcm + 0.16 V)/2 at every corner (margins of load and cascode 57 to 77 mV at
* the swing ends: tt, slow_cold, fast_hot); xmc1 is a cascode finger at the main's current
* density (1.3 um for 2 uA), so its Vsg follows the cascodes' Vsg
xrc1 vdda na vssa rhigh w=0.5e-6 l=34e-6 b=0 m=1
xmc1 vbpc vbpc na vdda sg13_lv_pmos w=1.3u l=0.3u as=0.377p ad=0.377p ps=3.18u pd=3.18u
xrc2 vbpc cs vssa rhigh w=0.5e-6 l=72e-6 b=0 m=1
xmc3 cs pdb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ---- power-down: vbpc to vdda (cascodes cut the loads), cmc held at vbcm (R12)
xmp1 vbpc pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp2 cmc pdb vbcm vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* vbff held at vbcm too, so the vbff half of the loads wakes at its bias (R12)
xmp3 vbff pdb vbcm vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends ota_tel
