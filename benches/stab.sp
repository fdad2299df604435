stab: OTA and CMFB loop margins with stage loads, switches as drawn at their on levels
* Loop gain by Middlebrook's double injection (voltage run + current run; exact for any loading):
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -vA/vB, Ti = iA/iB, B the amplifier side of the break, A
* the feedback side. Two breaks: the OTA's gates (differential injection: the OTA loop) and the
* OTA's cmc pin (the CMFB's own loop: output CM -> sense caps -> cmc -> PMOS loads -> output).
* Switches (review R15): the cells and sizes of ip/pair_core.sp and benches/nextload.inc, each
* held at its level by the bench: a closed bootstrapped switch (bootsw, bootsw2) with its en line
* high and its NMOS gate held by the bench at its boosted level, its input level + vdd; plain
* NMOS and tgates with their gates at the rails; open switches as drawn with their gates off.
* The pair's wire-load estimates are kept (8 fF summing and bottom-plate nodes, 4 fF odd top
* plates, 15 fF outputs); a sub-ADC's comparator inputs are 10 fF a side (two 3 x 0.4 um gates).
* The sizes below are copied from ip/pair_core.sp and benches/nextload.inc (top-plate NMOS and DAC
* switches 6 um, as sized for slow_cold); the wire loads are the pair's earlier estimates (the
* extracted pair's are larger: docs/failures/pair_layout_load.md).
* Configurations (each its own copy):
*  fo0, fo1  full rate, OTA_o amplifying its own caps (x_o closed, a_o, DAC D = 0 through the vcm
*            bootsw2, D = +1 through the vrefp PMOS and the vrefn NMOS), loaded by the even caps
*            sampling (s_e, sa_e) and the even sub-ADC; CMFB_o sharing.
*  fe0, fe1  full rate, OTA_e amplifying the even caps (af_e; DAC D = 0 / +1), loaded by the next
*            pair's sampling network (benches/nextload.inc, sampling); CMFB_e sharing.
*  h1        half rate, amp1: as fo0, with br closed to the pair output node (OTA_e powered down,
*            its CMFB refreshing, its vbcm held at OTA_o's as pair_core holds it) and the next
*            pair's sampling network there, open (pair 2 does not sample in S1).
*  h30, h31  half rate, phase 3: OTA_o amplifying the even caps through x_e and f_e (D = 0 / +1),
*            x_o open with the odd caps behind it, br closed, the next pair sampling.
*  rf        full rate, CMFB refresh: OTA_o in reset (rst_o shorts its outputs), its inputs at
*            vcmi through x_o and sa_o, the refresh caps on vcm and vbcm, the even caps not
*            sampling; the CMFB is the only CM loop.
*  rh        half rate, CMFB refresh: as rf with br closed to the pair output node (OTA_e off).
* Figures (degrees; a cmc loop that stays below 0 dB has no crossover: it prints its largest |T|
* as cmfb_tmax_db_CFG and gives no margin):
*   ota_pm_full_deg   worst OTA margin of fo0 fo1 fe0 fe1
*   ota_pm_half_deg   worst of h1 h30 h31 (amp1 at half rate is h1)
*   cmfb_pm_full_deg  worst cmc-loop margin of rf, fo0, fe0 (those that cross 0 dB)
*   cmfb_pm_half_deg  worst of rh, h1, h30 (those that cross 0 dB)
*   each configuration's figure is printed too (ota_pm_CFG_deg, cmfb_pm_CFG_deg)
* DC: summing nodes held at vcmi and each CMFB's cmc at its SC steady state (vbcm + output CM -
* vcm) by 1e6 H inductors, open at every analysed frequency (large-L trick for DC only).
.param lbig=1e6
* DC paths of 1 TOhm from every node (the powered-down OTA's inner nodes, open switches' plates
* have none): open at every analysed frequency
.option rshunt=1e12
.global bhi blo
vdda vdda 0 {vdd}
vcm vcm 0 0.6
vrefp vrefp 0 0.76
vrefn vrefn 0 0.44
vblo blo 0 0
vbhi bhi 0 {vddd}
xbg1 vdda 0 vdda ib1 ib2 ib3 ib4 ib5 ib6 bias_gen
xbg2 vdda 0 vdda ic1 ic2 ic3 ic4 ic5 ic6 bias_gen
xbg3 vdda 0 vdda id1 id2 id3 id4 id5 id6 bias_gen

* ---- switches held at a level
* bootsw / bootsw2 closed: en high, the switch gate held at the boosted level a + vdd
.subckt bon a b vdda vssa w=4u
xs a b bhi blo vdda vssa bootsw w={w}
bg xs.g vssa v=v(a)+{vdd}
.ends bon
.subckt b2on a b1 b2 vdda vssa w=4u
xs a b1 b2 bhi blo vdda vssa bootsw2 w={w}
bg xs.g vssa v=v(a)+{vdd}
.ends b2on
* open: en low (the cell holds its gate at ground itself)
.subckt boff a b vdda vssa w=4u
xs a b blo bhi vdda vssa bootsw w={w}
.ends boff
.subckt b2off a b1 b2 vdda vssa w=4u
xs a b1 b2 blo bhi vdda vssa bootsw2 w={w}
.ends b2off
* four matched units, separate instances (top plate t first)
.subckt bank4 t b
xu1 t b cap_cmim w=7.0e-6 l=7.0e-6
xu2 t b cap_cmim w=7.0e-6 l=7.0e-6
xu3 t b cap_cmim w=7.0e-6 l=7.0e-6
xu4 t b cap_cmim w=7.0e-6 l=7.0e-6
.ends bank4
* one stage's capacitors and DAC as pair_core draws them: top plates tp/tn, Cf bottom plates
* bfp/bfn. stage0: D = 0 (both Cs bottoms to vcm through one bootsw2, 2 um); stage1: D = +1 (p side
* to vrefp through its PMOS, n side to vrefn through its NMOS)
.subckt stage0 tp tn bfp bfn vcm vrefp vrefn vdda vssa
xcsp tp bsp bank4
xcsn tn bsn bank4
xcfp tp bfp bank4
xcfn tn bfn bank4
cw_bsp bsp vssa 8f
cw_bsn bsn vssa 8f
cw_bfp bfp vssa 8f
cw_bfn bfn vssa 8f
xdp_h bsp bhi vrefp vrefp sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdp_l bsp blo vrefn vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdn_h bsn bhi vrefp vrefp sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdn_l bsn blo vrefn vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xd_z vcm bsp bsn vdda vssa b2on w=2u
.ends stage0
.subckt stage1 tp tn bfp bfn vcm vrefp vrefn vdda vssa
xcsp tp bsp bank4
xcsn tn bsn bank4
xcfp tp bfp bank4
xcfn tn bfn bank4
cw_bsp bsp vssa 8f
cw_bsn bsn vssa 8f
cw_bfp bfp vssa 8f
cw_bfn bfn vssa 8f
xdp_h bsp blo vrefp vrefp sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdp_l bsp blo vrefn vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdn_h bsn bhi vrefp vrefp sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdn_l bsn bhi vrefn vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xd_z vcm bsp bsn vdda vssa b2off w=2u
.ends stage1
* the even caps sampling node op/on (both bottom plates of a side on one bootsw2 4 um), top
* plates to vcmi through sa (plain NMOS 2 um), as pair_core's even stage; or open (the even caps
* on their own, a DC path of 1 TOhm on each floating plate, open at every analysed frequency)
.subckt samp_on op on vx vdda vssa
xsp op bsp bfp vdda vssa b2on w=4u
xsn on bsn bfn vdda vssa b2on w=4u
xcsp tp bsp bank4
xcfp tp bfp bank4
xcsn tn bsn bank4
xcfn tn bfn bank4
xsap tp bhi vx vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsan tn bhi vx vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
cw_tp tp vssa 8f
cw_tn tn vssa 8f
cw_b1 bsp vssa 8f
cw_b2 bfp vssa 8f
cw_b3 bsn vssa 8f
cw_b4 bfn vssa 8f
.ends samp_on
.subckt samp_off op on vx vdda vssa
xsp op bsp bfp vdda vssa b2off w=4u
xsn on bsn bfn vdda vssa b2off w=4u
xcsp tp bsp bank4
xcfp tp bfp bank4
xcsn tn bsn bank4
xcfn tn bfn bank4
xsap tp blo vx vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsan tn blo vx vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
cw_tp tp vssa 8f
cw_tn tn vssa 8f
cw_b1 bsp vssa 8f
cw_b2 bfp vssa 8f
cw_b3 bsn vssa 8f
cw_b4 bfn vssa 8f
r1 tp vssa 1e12
r2 tn vssa 1e12
r3 bsp vssa 1e12
r4 bfp vssa 1e12
r5 bsn vssa 1e12
r6 bfn vssa 1e12
.ends samp_off
* the next pair's sampling network as benches/nextload.inc draws it, sampling or open: its top
* plates to vcmx through a bootsw2 (2 um), 10 fF a side there, 20 fF of sub-ADC input and wire
* a side on the pair output
.subckt next_on inp inn vcmx vdda vssa
xsp inp bsp bfp vdda vssa b2on w=4u
xsn inn bsn bfn vdda vssa b2on w=4u
xsa vcmx tp tn vdda vssa b2on w=2u
xcs1 tp bsp bank4
xcf1 tp bfp bank4
xcs2 tn bsn bank4
xcf2 tn bfn bank4
ctp tp vssa 10f
ctn tn vssa 10f
ccp inp vssa 20f
ccn inn vssa 20f
.ends next_on
.subckt next_off inp inn vcmx vdda vssa
xsp inp bsp bfp vdda vssa b2off w=4u
xsn inn bsn bfn vdda vssa b2off w=4u
xsa vcmx tp tn vdda vssa b2off w=2u
xcs1 tp bsp bank4
xcf1 tp bfp bank4
xcs2 tn bsn bank4
xcf2 tn bfn bank4
ctp tp vssa 10f
ctn tn vssa 10f
ccp inp vssa 20f
ccn inn vssa 20f
r1 tp vssa 1e12
r2 tn vssa 1e12
r3 bsp vssa 1e12
r4 bfp vssa 1e12
r5 bsn vssa 1e12
r6 bfn vssa 1e12
.ends next_off
* the pair output node with OTA_e powered down (half rate): OTA_e's outputs, its CMFB refreshing
* (rf_e held high, cm_e low), its vbcm held at OTA_o's (vbo) by pair_core's PMOS, af_e and rst_e
* open, its inputs on the even summing node (ep/en)
.subckt podown op on ep en vbo vcm ib vdda vssa
xe en ep op on cme vbe vcm vcie ib blo vdda vssa ota_tel
xecm op on cme vcm vbe bhi blo blo bhi vdda vssa cmfb_sc
xvbh vbe blo vbo vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrste op on vdda vssa boff w=2u
cw_op op vssa 15f
cw_on on vssa 15f
.ends podown
* an OTA with its CMFB and the loop probes: gates gp/gn (OTA side) and sp/sn (network side), cmc
* pin cb (OTA side) and ca (CMFB side); DC holds: s to vcmi, ca to the SC steady state. The
* CMFB's phases: ph_r/ph_s given as the line levels r/rb and s/sb.
.subckt otap sp sn op on vb vcmi vcm ib r rb s sb vdda vssa
xo gp gn op on cb vb vcm vcmi ib bhi vdda vssa ota_tel
xcm op on ca vcm vb r rb s sb vdda vssa cmfb_sc
lsp sp vcmi {lbig}
lsn sn vcmi {lbig}
ecm cmd 0 vol='v(vb)+(v(op)+v(on))/2-0.6'
lcm ca cmd {lbig}
vzp gp sp dc 0 ac 0
vzn gn sn dc 0 ac 0
izp 0 gp dc 0 ac 0
izn 0 gn dc 0 ac 0
vzc cb ca dc 0 ac 0
izc 0 cb dc 0 ac 0
.ends otap

* ================= fo0, fo1: full rate, OTA_o amplifying its own caps (D = 0, D = +1)
* x_o closed: odd top plates t to the summing node s (p-side caps to inn = sn); sa_o open, x_e
* open (the even summing node at vcmi); a_o closed (Cf bottoms to the outputs, p-side Cf to
* outp), s_o open (the pair input at vcm); rst_o, f_e and br open (their far sides at vcm)
.subckt cfg_fo op on tp tn bfp bfn vcmi vcm ib vdda vssa
xo sp sn op on vb vcmi vcm ib blo bhi bhi blo vdda vssa otap
xxop tp bhi sn vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xxon tn bhi sp vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
cw_sp sp vssa 8f
cw_sn sn vssa 8f
cw_tp tp vssa 4f
cw_tn tn vssa 4f
xsaop tp blo vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsaon tn blo vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xxep vcmi blo sn vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xxen vcmi blo sp vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xaop op bfp vdda vssa bon w=4u
xaon on bfn vdda vssa bon w=4u
xsop vcm bsx1 bfp vdda vssa b2off w=4u
xson vcm bsx2 bfn vdda vssa b2off w=4u
rsx1 bsx1 vssa 1e12
rsx2 bsx2 vssa 1e12
xrsto op on vdda vssa boff w=2u
xfep op vcm vdda vssa boff w=4u
xfen on vcm vdda vssa boff w=4u
* the even caps sampling OTA_o's output, the even sub-ADC's inputs, output wires
xse op on vcmi vdda vssa samp_on
csa1 op vssa 10f
csa2 on vssa 10f
cw_op op vssa 15f
cw_on on vssa 15f
.ends cfg_fo
xfo0 fo0p fo0n fo0tp fo0tn fo0bp fo0bn vci1 vcm ib1 vdda 0 cfg_fo
xfo0c fo0tp fo0tn fo0bp fo0bn vcm vrefp vrefn vdda 0 stage0
xfo0b fo0p fo0n vcm vcm vdda 0 tgoff2
xfo1 fo1p fo1n fo1tp fo1tn fo1bp fo1bn vci2 vcm ib2 vdda 0 cfg_fo
xfo1c fo1tp fo1tn fo1bp fo1bn vcm vrefp vrefn vdda 0 stage1
xfo1b fo1p fo1n vcm vcm vdda 0 tgoff2
* br open at full rate: a tgate pair with its far side at vcm
.subckt tgoff2 op on fp fn vdda vssa
xbrp op fp blo bhi vdda vssa tgate wn=4u wp=8u
xbrn on fn blo bhi vdda vssa tgate wn=4u wp=8u
.ends tgoff2

* ================= fe0, fe1: full rate, OTA_e amplifying the even caps (D = 0, D = +1)
* the even top plates are OTA_e's inputs (p-side caps tpe to inn); sa_e open, x_e open (to
* OTA_o's inputs, at vcmi); af_e closed (Cf_e bottoms to the pair output), s_e open (OTA_o's
* output, in reset at vcm), f_e open, rst_e open, br open; the next pair sampling
.subckt cfg_fe op on tp tn bfp bfn vcmi vcm ib vdda vssa
xo tn tp op on vb vcmi vcm ib blo bhi bhi blo vdda vssa otap
cw_tp tp vssa 8f
cw_tn tn vssa 8f
xsaep tp blo vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsaen tn blo vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xxep tp blo vcmi vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xxen tn blo vcmi vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xafp op bfp vdda vssa bon w=4u
xafn on bfn vdda vssa bon w=4u
xsep vcm bsx1 bfp vdda vssa b2off w=4u
xsen vcm bsx2 bfn vdda vssa b2off w=4u
rsx1 bsx1 vssa 1e12
rsx2 bsx2 vssa 1e12
xfep vcm bfp vdda vssa boff w=4u
xfen vcm bfn vdda vssa boff w=4u
xrste op on vdda vssa boff w=2u
xbr vcm vcm op on vdda vssa tgoff2
xnl op on vcm vdda vssa next_on
cw_op op vssa 15f
cw_on on vssa 15f
.ends cfg_fe
xfe0 fe0p fe0n fe0tp fe0tn fe0bp fe0bn vci3 vcm ib3 vdda 0 cfg_fe
xfe0c fe0tp fe0tn fe0bp fe0bn vcm vrefp vrefn vdda 0 stage0
xfe1 fe1p fe1n fe1tp fe1tn fe1bp fe1bn vci4 vcm ib4 vdda 0 cfg_fe
xfe1c fe1tp fe1tn fe1bp fe1bn vcm vrefp vrefn vdda 0 stage1

* ================= h1: half rate amp1: fo0 with br closed to the pair output node
xh1 h1p h1n h1tp h1tn h1bp h1bn vci5 vcm ib5 vdda 0 cfg_fo
xh1c h1tp h1tn h1bp h1bn vcm vrefp vrefn vdda 0 stage0
xh1b h1p h1n h1op h1on vdda 0 tgon2
.subckt tgon2 op on fp fn vdda vssa
xbrp op fp bhi blo vdda vssa tgate wn=4u wp=8u
xbrn on fn bhi blo vdda vssa tgate wn=4u wp=8u
.ends tgon2
* the pair output node: OTA_e off on it (its inputs on the even top plates, which sample
* OTA_o's output in S1 through sa_e: at vcmi), and the next pair's sampling network, open
xh1e h1op h1on vci5 vci5 xh1.vb vcm id2 vdda 0 podown
xh1n h1op h1on vcm vdda 0 next_off

* ================= h30, h31: half rate, phase 3 (D = 0, D = +1)
* OTA_o's summing node s to the even top plates through x_e (p-side even caps tpe to inn = sn);
* the odd top plates behind x_o (open), their caps floating; f_e closed (Cf_e bottoms to OTA_o's
* output), af_e open (to the pair output), s_e open, sa_e open, a_o open; br closed; OTA_e off on
* the even summing node and the pair output node; the next pair sampling the pair output
.subckt cfg_h3 op on tpe tne bfp bfn pop pon vcmi vcm vrefp vrefn ib ibe vdda vssa
xo sp sn op on vb vcmi vcm ib blo bhi bhi blo vdda vssa otap
cw_sp sp vssa 8f
cw_sn sn vssa 8f
xxep tpe bhi sn vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xxen tne bhi sp vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
cw_tpe tpe vssa 8f
cw_tne tne vssa 8f
xsaep tpe blo vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsaen tne blo vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xfep op bfp vdda vssa bon w=4u
xfen on bfn vdda vssa bon w=4u
xafp pop bfp vdda vssa boff w=4u
xafn pon bfn vdda vssa boff w=4u
xsep op bsx1 bfp vdda vssa b2off w=4u
xsen on bsx2 bfn vdda vssa b2off w=4u
rsx1 bsx1 vssa 1e12
rsx2 bsx2 vssa 1e12
* odd side: x_o open, the odd caps behind it (a_o, s_o, sa_o open: floating, 1 TOhm DC paths)
xxop tpo blo sn vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xxon tno blo sp vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xoc tpo tno bop bon vcm vrefp vrefn vdda vssa stage0
xaop op bop vdda vssa boff w=4u
xaon on bon vdda vssa boff w=4u
xsaop tpo blo vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsaon tno blo vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
cw_tpo tpo vssa 4f
cw_tno tno vssa 4f
r1 tpo vssa 1e12
r2 tno vssa 1e12
xrsto op on vdda vssa boff w=2u
csa1 op vssa 10f
csa2 on vssa 10f
cw_op op vssa 15f
cw_on on vssa 15f
* br closed to the pair output node; OTA_e off there; the next pair sampling
xbr op on pop pon vdda vssa tgon2
xpe pop pon tpe tne vb vcm ibe vdda vssa podown
xnl pop pon vcm vdda vssa next_on
.ends cfg_h3
xh30 h30p h30n h30tp h30tn h30bp h30bn h30op h30on vci6 vcm vrefp vrefn ib6 id2 vdda 0 cfg_h3
xh30c h30tp h30tn h30bp h30bn vcm vrefp vrefn vdda 0 stage0
xh31 h31p h31n h31tp h31tn h31bp h31bn h31op h31on vcj1 vcm vrefp vrefn ic1 id2 vdda 0 cfg_h3
xh31c h31tp h31tn h31bp h31bn vcm vrefp vrefn vdda 0 stage1

* ================= rf, rh: CMFB refresh, OTA_o in reset (full rate; half rate with br closed)
* rst_o closed (outputs shorted), x_o and sa_o closed (inputs at vcmi through the odd top plates),
* s_o closed (the caps' bottom plates on the pair input, the bench's vcm through 1 kOhm), a_o
* open, the even caps not sampling (s_e open), f_e open; refresh caps on vcm and vbcm
.subckt cfg_r op on vcmi vcm vrefp vrefn ib vdda vssa
xo sp sn op on vb vcmi vcm ib bhi blo blo bhi vdda vssa otap
xxop tp bhi sn vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xxon tn bhi sp vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
cw_sp sp vssa 8f
cw_sn sn vssa 8f
cw_tp tp vssa 4f
cw_tn tn vssa 4f
xsaop tp bhi vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsaon tn bhi vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xoc tp tn bfp bfn vcm vrefp vrefn vdda vssa stage0
rin1 vcm pin1 1k
rin2 vcm pin2 1k
xsop pin1 bsx1 bfp vdda vssa b2on w=4u
xson pin2 bsx2 bfn vdda vssa b2on w=4u
rsx1 bsx1 vssa 1e12
rsx2 bsx2 vssa 1e12
xaop op bfp vdda vssa boff w=4u
xaon on bfn vdda vssa boff w=4u
xrsto op on vdda vssa bon w=2u
xfep op vcm vdda vssa boff w=4u
xfen on vcm vdda vssa boff w=4u
xse op on vcmi vdda vssa samp_off
csa1 op vssa 10f
csa2 on vssa 10f
cw_op op vssa 15f
cw_on on vssa 15f
.ends cfg_r
xrf rfp rfn vcj2 vcm vrefp vrefn ic2 vdda 0 cfg_r
xrfb rfp rfn vcm vcm vdda 0 tgoff2
xrh rhp rhn vcj3 vcm vrefp vrefn id1 vdda 0 cfg_r
xrhb rhp rhn rhop rhon vdda 0 tgon2
xrhe rhop rhon vcj3 vcj3 xrh.vb vcm id2 vdda 0 podown
xrhn rhop rhon vcm vdda 0 next_off

.control
option noinit
op
echo "op: fo0 out CM = $&v(fo0p) $&v(fo0n), fo0 vbcm = $&v(xfo0.vb), rf out = $&v(rfp), h30 out = $&v(h30p) $&v(h30n), h30 pair out = $&v(h30op)"
* run 1: voltage injection at the gates (differential)
alter v.xfo0.xo.vzp acmag=0.5
alter v.xfo0.xo.vzn acmag=0.5
alter v.xfo0.xo.vzn acphase=180
alter v.xfo1.xo.vzp acmag=0.5
alter v.xfo1.xo.vzn acmag=0.5
alter v.xfo1.xo.vzn acphase=180
alter v.xfe0.xo.vzp acmag=0.5
alter v.xfe0.xo.vzn acmag=0.5
alter v.xfe0.xo.vzn acphase=180
alter v.xfe1.xo.vzp acmag=0.5
alter v.xfe1.xo.vzn acmag=0.5
alter v.xfe1.xo.vzn acphase=180
alter v.xh1.xo.vzp acmag=0.5
alter v.xh1.xo.vzn acmag=0.5
alter v.xh1.xo.vzn acphase=180
alter v.xh30.xo.vzp acmag=0.5
alter v.xh30.xo.vzn acmag=0.5
alter v.xh30.xo.vzn acphase=180
alter v.xh31.xo.vzp acmag=0.5
alter v.xh31.xo.vzn acmag=0.5
alter v.xh31.xo.vzn acphase=180
ac dec 40 1k 10G
let vb = v(xfo0.xo.gp)-v(xfo0.xo.gn)
let tvd_fo0 = -(vb - 1)/vb
let vb = v(xfo1.xo.gp)-v(xfo1.xo.gn)
let tvd_fo1 = -(vb - 1)/vb
let vb = v(xfe0.xo.gp)-v(xfe0.xo.gn)
let tvd_fe0 = -(vb - 1)/vb
let vb = v(xfe1.xo.gp)-v(xfe1.xo.gn)
let tvd_fe1 = -(vb - 1)/vb
let vb = v(xh1.xo.gp)-v(xh1.xo.gn)
let tvd_h1 = -(vb - 1)/vb
let vb = v(xh30.xo.gp)-v(xh30.xo.gn)
let tvd_h30 = -(vb - 1)/vb
let vb = v(xh31.xo.gp)-v(xh31.xo.gn)
let tvd_h31 = -(vb - 1)/vb
* run 2: current injection at the gates (differential)
alter v.xfo0.xo.vzp acmag=0
alter v.xfo0.xo.vzn acmag=0
alter i.xfo0.xo.izp acmag=0.5
alter i.xfo0.xo.izn acmag=0.5
alter i.xfo0.xo.izn acphase=180
alter v.xfo1.xo.vzp acmag=0
alter v.xfo1.xo.vzn acmag=0
alter i.xfo1.xo.izp acmag=0.5
alter i.xfo1.xo.izn acmag=0.5
alter i.xfo1.xo.izn acphase=180
alter v.xfe0.xo.vzp acmag=0
alter v.xfe0.xo.vzn acmag=0
alter i.xfe0.xo.izp acmag=0.5
alter i.xfe0.xo.izn acmag=0.5
alter i.xfe0.xo.izn acphase=180
alter v.xfe1.xo.vzp acmag=0
alter v.xfe1.xo.vzn acmag=0
alter i.xfe1.xo.izp acmag=0.5
alter i.xfe1.xo.izn acmag=0.5
alter i.xfe1.xo.izn acphase=180
alter v.xh1.xo.vzp acmag=0
alter v.xh1.xo.vzn acmag=0
alter i.xh1.xo.izp acmag=0.5
alter i.xh1.xo.izn acmag=0.5
alter i.xh1.xo.izn acphase=180
alter v.xh30.xo.vzp acmag=0
alter v.xh30.xo.vzn acmag=0
alter i.xh30.xo.izp acmag=0.5
alter i.xh30.xo.izn acmag=0.5
alter i.xh30.xo.izn acphase=180
alter v.xh31.xo.vzp acmag=0
alter v.xh31.xo.vzn acmag=0
alter i.xh31.xo.izp acmag=0.5
alter i.xh31.xo.izn acmag=0.5
alter i.xh31.xo.izn acphase=180
ac dec 40 1k 10G
let iy = i(v.xfo0.xo.vzp)-i(v.xfo0.xo.vzn)
let tid_fo0 = iy/(1-iy)
let iy = i(v.xfo1.xo.vzp)-i(v.xfo1.xo.vzn)
let tid_fo1 = iy/(1-iy)
let iy = i(v.xfe0.xo.vzp)-i(v.xfe0.xo.vzn)
let tid_fe0 = iy/(1-iy)
let iy = i(v.xfe1.xo.vzp)-i(v.xfe1.xo.vzn)
let tid_fe1 = iy/(1-iy)
let iy = i(v.xh1.xo.vzp)-i(v.xh1.xo.vzn)
let tid_h1 = iy/(1-iy)
let iy = i(v.xh30.xo.vzp)-i(v.xh30.xo.vzn)
let tid_h30 = iy/(1-iy)
let iy = i(v.xh31.xo.vzp)-i(v.xh31.xo.vzn)
let tid_h31 = iy/(1-iy)
* run 3: voltage injection at cmc
alter i.xfo0.xo.izp acmag=0
alter i.xfo0.xo.izn acmag=0
alter i.xfo1.xo.izp acmag=0
alter i.xfo1.xo.izn acmag=0
alter i.xfe0.xo.izp acmag=0
alter i.xfe0.xo.izn acmag=0
alter i.xfe1.xo.izp acmag=0
alter i.xfe1.xo.izn acmag=0
alter i.xh1.xo.izp acmag=0
alter i.xh1.xo.izn acmag=0
alter i.xh30.xo.izp acmag=0
alter i.xh30.xo.izn acmag=0
alter i.xh31.xo.izp acmag=0
alter i.xh31.xo.izn acmag=0
alter v.xrf.xo.vzc acmag=1
alter v.xfo0.xo.vzc acmag=1
alter v.xfe0.xo.vzc acmag=1
alter v.xrh.xo.vzc acmag=1
alter v.xh1.xo.vzc acmag=1
alter v.xh30.xo.vzc acmag=1
ac dec 40 1k 10G
let vb = v(xrf.xo.cb)
let tvc_rf = -(vb - 1)/vb
let vb = v(xfo0.xo.cb)
let tvc_fo0 = -(vb - 1)/vb
let vb = v(xfe0.xo.cb)
let tvc_fe0 = -(vb - 1)/vb
let vb = v(xrh.xo.cb)
let tvc_rh = -(vb - 1)/vb
let vb = v(xh1.xo.cb)
let tvc_h1 = -(vb - 1)/vb
let vb = v(xh30.xo.cb)
let tvc_h30 = -(vb - 1)/vb
* run 4: current injection at cmc
alter v.xrf.xo.vzc acmag=0
alter i.xrf.xo.izc acmag=1
alter v.xfo0.xo.vzc acmag=0
alter i.xfo0.xo.izc acmag=1
alter v.xfe0.xo.vzc acmag=0
alter i.xfe0.xo.izc acmag=1
alter v.xrh.xo.vzc acmag=0
alter i.xrh.xo.izc acmag=1
alter v.xh1.xo.vzc acmag=0
alter i.xh1.xo.izc acmag=1
alter v.xh30.xo.vzc acmag=0
alter i.xh30.xo.izc acmag=1
ac dec 40 1k 10G
let iy = i(v.xrf.xo.vzc)
let tic_rf = iy/(1-iy)
let iy = i(v.xfo0.xo.vzc)
let tic_fo0 = iy/(1-iy)
let iy = i(v.xfe0.xo.vzc)
let tic_fe0 = iy/(1-iy)
let iy = i(v.xrh.xo.vzc)
let tic_rh = iy/(1-iy)
let iy = i(v.xh1.xo.vzc)
let tic_h1 = iy/(1-iy)
let iy = i(v.xh30.xo.vzc)
let tic_h30 = iy/(1-iy)
* margins: T = (Tv Ti - 1)/(Tv + Ti + 2); the crossover is the first fall through 0 dB
let bad = 0
let pmf = 1e3
let pmh = 1e3
let cpf = 1e3
let cph = 1e3
let ncf = 0
let nch = 0
let t = (ac1.tvd_fo0*ac2.tid_fo0 - 1)/(ac1.tvd_fo0 + ac2.tid_fo0 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop fo0 (OTA): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "ota_pm_fo0_deg = $&pm"
  if pm < pmf
    let pmf = pm
  end
else
  let bad = 1
  echo "loop fo0 (OTA): no crossover found (T0 = $&t0 dB): no margin"
end
let t = (ac1.tvd_fo1*ac2.tid_fo1 - 1)/(ac1.tvd_fo1 + ac2.tid_fo1 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop fo1 (OTA): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "ota_pm_fo1_deg = $&pm"
  if pm < pmf
    let pmf = pm
  end
else
  let bad = 1
  echo "loop fo1 (OTA): no crossover found (T0 = $&t0 dB): no margin"
end
let t = (ac1.tvd_fe0*ac2.tid_fe0 - 1)/(ac1.tvd_fe0 + ac2.tid_fe0 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop fe0 (OTA): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "ota_pm_fe0_deg = $&pm"
  if pm < pmf
    let pmf = pm
  end
else
  let bad = 1
  echo "loop fe0 (OTA): no crossover found (T0 = $&t0 dB): no margin"
end
let t = (ac1.tvd_fe1*ac2.tid_fe1 - 1)/(ac1.tvd_fe1 + ac2.tid_fe1 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop fe1 (OTA): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "ota_pm_fe1_deg = $&pm"
  if pm < pmf
    let pmf = pm
  end
else
  let bad = 1
  echo "loop fe1 (OTA): no crossover found (T0 = $&t0 dB): no margin"
end
let t = (ac1.tvd_h1*ac2.tid_h1 - 1)/(ac1.tvd_h1 + ac2.tid_h1 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop h1 (OTA): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "ota_pm_h1_deg = $&pm"
  if pm < pmh
    let pmh = pm
  end
else
  let bad = 1
  echo "loop h1 (OTA): no crossover found (T0 = $&t0 dB): no margin"
end
let t = (ac1.tvd_h30*ac2.tid_h30 - 1)/(ac1.tvd_h30 + ac2.tid_h30 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop h30 (OTA): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "ota_pm_h30_deg = $&pm"
  if pm < pmh
    let pmh = pm
  end
else
  let bad = 1
  echo "loop h30 (OTA): no crossover found (T0 = $&t0 dB): no margin"
end
let t = (ac1.tvd_h31*ac2.tid_h31 - 1)/(ac1.tvd_h31 + ac2.tid_h31 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop h31 (OTA): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "ota_pm_h31_deg = $&pm"
  if pm < pmh
    let pmh = pm
  end
else
  let bad = 1
  echo "loop h31 (OTA): no crossover found (T0 = $&t0 dB): no margin"
end
let t = (ac3.tvc_rf*ac4.tic_rf - 1)/(ac3.tvc_rf + ac4.tic_rf + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop rf (CMFB at cmc): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "cmfb_pm_rf_deg = $&pm"
  let ncf = ncf + 1
  if pm < cpf
    let cpf = pm
  end
else
  echo "loop rf (CMFB at cmc): below 0 dB at every frequency or no crossover, no margin"
  echo "cmfb_tmax_db_rf = $&tmx"
end
let t = (ac3.tvc_fo0*ac4.tic_fo0 - 1)/(ac3.tvc_fo0 + ac4.tic_fo0 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop fo0 (CMFB at cmc): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "cmfb_pm_fo0_deg = $&pm"
  let ncf = ncf + 1
  if pm < cpf
    let cpf = pm
  end
else
  echo "loop fo0 (CMFB at cmc): below 0 dB at every frequency or no crossover, no margin"
  echo "cmfb_tmax_db_fo0 = $&tmx"
end
let t = (ac3.tvc_fe0*ac4.tic_fe0 - 1)/(ac3.tvc_fe0 + ac4.tic_fe0 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop fe0 (CMFB at cmc): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "cmfb_pm_fe0_deg = $&pm"
  let ncf = ncf + 1
  if pm < cpf
    let cpf = pm
  end
else
  echo "loop fe0 (CMFB at cmc): below 0 dB at every frequency or no crossover, no margin"
  echo "cmfb_tmax_db_fe0 = $&tmx"
end
let t = (ac3.tvc_rh*ac4.tic_rh - 1)/(ac3.tvc_rh + ac4.tic_rh + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop rh (CMFB at cmc): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "cmfb_pm_rh_deg = $&pm"
  let nch = nch + 1
  if pm < cph
    let cph = pm
  end
else
  echo "loop rh (CMFB at cmc): below 0 dB at every frequency or no crossover, no margin"
  echo "cmfb_tmax_db_rh = $&tmx"
end
let t = (ac3.tvc_h1*ac4.tic_h1 - 1)/(ac3.tvc_h1 + ac4.tic_h1 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop h1 (CMFB at cmc): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "cmfb_pm_h1_deg = $&pm"
  let nch = nch + 1
  if pm < cph
    let cph = pm
  end
else
  echo "loop h1 (CMFB at cmc): below 0 dB at every frequency or no crossover, no margin"
  echo "cmfb_tmax_db_h1 = $&tmx"
end
let t = (ac3.tvc_h30*ac4.tic_h30 - 1)/(ac3.tvc_h30 + ac4.tic_h30 + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let t0 = db(tm[0])
let tmx = db(vecmax(tm))
let fc = -1
let phc = 1e3
if tm[0] > 1
  meas ac fc when tm=1 fall=1
  if fc > 0
    meas ac phc find tp at=fc
  end
end
if fc > 0 and abs(phc) < 720
  let pm = 180 + phc
  let fcm = fc/1e6
  echo "loop h30 (CMFB at cmc): T0 = $&t0 dB, crossover $&fcm MHz"
  echo "cmfb_pm_h30_deg = $&pm"
  let nch = nch + 1
  if pm < cph
    let cph = pm
  end
else
  echo "loop h30 (CMFB at cmc): below 0 dB at every frequency or no crossover, no margin"
  echo "cmfb_tmax_db_h30 = $&tmx"
end
if bad = 0
  echo "ota_pm_full_deg = $&pmf"
  echo "ota_pm_half_deg = $&pmh"
end
if ncf > 0
  echo "cmfb_pm_full_deg = $&cpf"
end
if nch > 0
  echo "cmfb_pm_half_deg = $&cph"
end
.endc
.end
