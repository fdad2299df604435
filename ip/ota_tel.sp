* ota_tel: fully differential telescopic cascode OTA, NMOS input, for the OSSRAC MDAC stages.
*
* Ports: inp inn (inputs = summing nodes), outp outn (outputs; outp rises when inp rises),
* cmc (CM control from cmfb_sc: drives the PMOS load gates; higher cmc = lower output CM),
* vbcm (out: the cmc level at which the output CM is vcm, from a half-circuit replica),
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
* - vbcm comes from a replica of one input finger, the cascode and a 1/5 PMOS load and cascode,
*   whose load gate is its own output: the load gate voltage for the nominal current.
* - Matched devices use equal finger widths (the kit's NMOS Vth depends on width).
* - Power-down (pdb low): series NMOS switches cut every NMOS branch, vbcm and cmc are pulled
*   to vdda (loads and boosters off), so both outputs are high-Z (review R6); cmfb_sc's refresh
*   keeps running against vbcm (= vdda while off).
* At tt (schematic, open-loop test and benches stab, ota_margins): A0 about 64.5 dB, f_u about
* 175 MHz with the stage load, vcmi 0.375 V, vbcm 0.728 V; 124 uA from vdda (main 107, vbcm
* replica 9.4, boosters 2 x 2.7, vbpc 2.8) plus the 10 uA ib from bias_gen; pdb low: 0.5 nA.
* Junction areas: as=ad=W*0.29u, ps=pd=2*(W+0.29u) of the total width.
.subckt ota_tel inp inn outp outn cmc vbcm vcmi ib pdb vdda vssa

* ---- main branch, 2 x 54 uA (6 fingers a side at the replica's 9.4 uA)
* power-down switch shared by both input sources: Lmin, wide, about 3 mV at 108 uA
xmts ts pdb vssa vssa sg13_lv_nmos w=20u l=0.13u as=5.8p ad=5.8p ps=40.58u pd=40.58u
* input pair: 6 fingers of the replica's 3.2 um, L=0.3 um (lowest Vthn of the short lengths,
* gm/Id about 16 at 54 uA for f_u >= 150 MHz with the stage load)
xm1 xp inp ts vssa sg13_lv_nmos w=19.2u l=0.3u ng=6 as=5.568p ad=5.568p ps=38.98u pd=38.98u
xm2 xn inn ts vssa sg13_lv_nmos w=19.2u l=0.3u ng=6 as=5.568p ad=5.568p ps=38.98u pd=38.98u
* NMOS cascodes, regulated: L=0.2 um for a high pole at x; wide for Vdsat near its floor
xm3 outn gcp xp vssa sg13_lv_nmos w=24u l=0.2u ng=6 as=6.96p ad=6.96p ps=48.58u pd=48.58u
xm4 outp gcn xn vssa sg13_lv_nmos w=24u l=0.2u ng=6 as=6.96p ad=6.96p ps=48.58u pd=48.58u
* boosters: common source, L=1 um (Vthn about 0.22 V there), weak inversion so Vgs = x = 0.25 V
xmb1 gcp xp vssa vssa sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmb2 gcn xn vssa vssa sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* booster loads: a quarter of a load finger from vbcm, about 2.5 uA each
xmb3 gcp vbcm vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmb4 gcn vbcm vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* PMOS cascodes: L=0.3 um, gm*ro about 40, this side sets A0; 6 fingers of 6 um
xm5 outn vbpc yp vdda sg13_lv_pmos w=36u l=0.3u ng=6 as=10.44p ad=10.44p ps=72.58u pd=72.58u
xm6 outp vbpc yn vdda sg13_lv_pmos w=36u l=0.3u ng=6 as=10.44p ad=10.44p ps=72.58u pd=72.58u
* PMOS loads (gate cmc): L=0.5 um for Early voltage; 6 fingers of 8 um, Vdsat about 0.14 V
xm7 yp cmc vdda vdda sg13_lv_pmos w=48u l=0.5u ng=6 as=13.92p ad=13.92p ps=96.58u pd=96.58u
xm8 yn cmc vdda vdda sg13_lv_pmos w=48u l=0.5u ng=6 as=13.92p ad=13.92p ps=96.58u pd=96.58u

* ---- vcmi: ib through one input finger, diode-connected, on a 1/10 power-down switch
* series switch from the pin (cut in power-down; about 20 mV at 10 uA)
xmi0 ib pdb vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmi1 vcmi vcmi rs vssa sg13_lv_nmos w=3.2u l=0.3u as=0.928p ad=0.928p ps=6.98u pd=6.98u
* one switch for both replicas (vcmi and vbcm, 20 uA): 1/5 of the main switch
xmi2 rs pdb vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ---- vbcm: replica of one input finger (gate vcmi) with cascode and 1/5 of the PMOS side
xmr1 rx vcmi rs vssa sg13_lv_nmos w=3.2u l=0.3u as=0.928p ad=0.928p ps=6.98u pd=6.98u
* cascode finger diode-connected to vbcm: puts rx near x (0.25 to 0.3 V) without a booster
xmr2 vbcm vbcm rx vssa sg13_lv_nmos w=4u l=0.2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmr3 vbcm vbpc ry vdda sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmr4 ry vbcm vdda vdda sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u

* ---- vbpc: PMOS cascode gate, a long weak PMOS diode fed by an NMOS sink on vcmi (about 3 uA, vbpc about 0.48 V: loads at Vsd 0.22 V)
xmc1 vbpc vbpc vdda vdda sg13_lv_pmos w=0.7u l=2u as=0.203p ad=0.203p ps=1.98u pd=1.98u
xmc2 vbpc vcmi cs vssa sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmc3 cs pdb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ---- power-down pull-ups: vbcm and cmc to vdda (loads and boosters off)
xmp1 vbcm pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp2 cmc pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends ota_tel
