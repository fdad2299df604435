* pair_core: one odd/even pair of 1.5-bit MDAC stages with capacitor reuse (the drawn block).
* Two ota_tel, two cmfb_sc, the switches and the capacitor arrays. The technique follows
* "Design Approaches for Low-Power Reconfigurable Analog-to-Digital Converters" (2004),
* section 4.3 (capacitor reuse): at half rate the pair runs as a two-step cyclic converter on
* the odd OTA, reusing the even stage's capacitors through a third phase, while the even OTA
* is powered down.
*
* Each stage, each side: Cs = Cf = 4 units of cap_cmim 7.0 x 7.0 um (about 74 fF a unit), each
* unit its own instance (units drawn with m would share one mismatch draw). Top plates (PLUS)
* face the summing node, bottom plates (MINUS) the switched side (bottom-plate sampling).
* Vout = 2 Vin - D VR. The p-side caps' top plates sit on the OTA's inn input and their Cf
* returns to outp, so the loop is negative.
*
* Nodes: tpo*/tno* odd top plates p/n; sgo* OTA_o inputs (summing node); eop/eon OTA_o
* outputs (the even stage's input); tpe/tne even top plates = OTA_e inputs; outp/outn the
* pair output = OTA_e outputs. Reuse switches (architecture, "The pair, both modes"):
*   x_o  odd top plates <-> OTA_o inputs      (closed at full rate, open in phase 3)   [R8]
*   x_e  even summing node <-> OTA_o inputs   (phase 3 only)
*   f_e  Cf_e bottom plates <-> OTA_o outputs (phase 3 only: loop closed at OTA_o)     [R2]
*   br   OTA_o outputs <-> pair output        (half rate: carries amp2 to the next pair)
* af_e joins Cf_e's bottom plates to the pair output at full rate only.
* Every switch near 0.6 V that opens and closes each conversion is bootstrapped (bootsw, or
* bootsw2 where two switches share their driving node) [R3]; switches at the summing-node level
* vcmi (about 0.375 V, near the low rail) are plain NMOS; br, held closed for the whole half-rate
* mode, is a wide transmission gate; the DAC's vrefp switches are PMOS, its vrefn switches NMOS.
*
* Wire loads: none in this netlist (the kit's LVS takes no ideal elements). The drawn pair
* (layout/pair_core.py) extracted gives them: OTA_o outputs about 115 fF, bottom plates 70 to
* 100 fF, summing nodes 33 to 69 fF (docs/failures/pair_layout_load.md); decks that simulate this
* schematic see none.
.subckt pair_core inp inn eop eon outp outn
+ s_o s_ob sa_o sa_ob a_o a_ob rst_o rst_ob cm_o cm_ob
+ s_e s_eb sa_e sa_eb af_e af_eb rst_e rst_eb cm_e cm_eb rf_e rf_eb
+ x_o x_ob x_e x_eb f_e f_eb br brb pdb_e
+ sho shbo slo slbo szo szbo she shbe sle slbe sze szbe
+ vrefp vrefn vcm ib_o ib_e vdda vssa

* ---------------- OTAs and their CMFB
* OTA_o: always on. Its vcmi (replica of its input device) sets every top plate in sampling,
* odd and even, because in phase 3 the even caps work on OTA_o's inputs.
xota_o sgop sgon eop eon cmco vbcmo vcm vcmi ib_o vdda vdda vssa ota_tel
xcmfb_o eop eon cmco vcm vbcmo rst_o rst_ob cm_o cm_ob vdda vssa cmfb_sc
* vcmi decoupling: the replica gives vcmi from 10 uA, while every top-plate sampling draws the
* charge of the summing node's CM difference from it; 2 units (148 fF) hold it within a few mV.
xdcv1 vcmi vssa cap_cmim w=7.0e-6 l=7.0e-6
xdcv2 vcmi vssa cap_cmim w=7.0e-6 l=7.0e-6
* OTA_e: off at half rate (pdb_e low); its own vcmi replica is not used (vcmi_e stays local).
* As for OTA_o, the p-side caps' top plates (tpe) face the inn input and Cf_e returns to outp:
* negative feedback (docs/failures/even_ota_polarity.md).
xota_e tne tpe outp outn cmce vbcme vcm vcmi_e ib_e pdb_e vdda vssa ota_tel
* OTA_e's vbcm is high-Z in power-down (its replica off): held at OTA_o's vbcm, the same bias
* level, so its CMFB keeps vcm - vbcm on the sense caps through half rate [R12]; off when on
xvbh vbcme pdb_e vbcmo vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcmfb_e outp outn cmce vcm vbcme rf_e rf_eb cm_e cm_eb vdda vssa cmfb_sc

* ---------------- odd stage (samples the pair input, amplifies on OTA_o)
* Cs_o p side: 4 units
xcsop1 tpo bsop cap_cmim w=7.0e-6 l=7.0e-6
xcsop2 tpo bsop cap_cmim w=7.0e-6 l=7.0e-6
xcsop3 tpo bsop cap_cmim w=7.0e-6 l=7.0e-6
xcsop4 tpo bsop cap_cmim w=7.0e-6 l=7.0e-6
* Cf_o p side
xcfop1 tpo bfop cap_cmim w=7.0e-6 l=7.0e-6
xcfop2 tpo bfop cap_cmim w=7.0e-6 l=7.0e-6
xcfop3 tpo bfop cap_cmim w=7.0e-6 l=7.0e-6
xcfop4 tpo bfop cap_cmim w=7.0e-6 l=7.0e-6
* Cs_o n side
xcson1 tno bson cap_cmim w=7.0e-6 l=7.0e-6
xcson2 tno bson cap_cmim w=7.0e-6 l=7.0e-6
xcson3 tno bson cap_cmim w=7.0e-6 l=7.0e-6
xcson4 tno bson cap_cmim w=7.0e-6 l=7.0e-6
* Cf_o n side
xcfon1 tno bfon cap_cmim w=7.0e-6 l=7.0e-6
xcfon2 tno bfon cap_cmim w=7.0e-6 l=7.0e-6
xcfon3 tno bfon cap_cmim w=7.0e-6 l=7.0e-6
xcfon4 tno bfon cap_cmim w=7.0e-6 l=7.0e-6
* sampling: both bottom plates of a side to the input, one bootstrap a side.
* w = 4 um: about 180 ohm at tt, small beside the 1 kOhm source; tau about 0.7 ns with 0.6 pF.
xso_p inp bsop bfop s_o s_ob vdda vssa bootsw2 w=4u
xso_n inn bson bfon s_o s_ob vdda vssa bootsw2 w=4u
* advanced top-plate sampling to vcmi (0.375 V at tt, near the low rail): plain NMOS, gate at
* vddd. w = 6 um: 0.81 kOhm at slow_cold with vcmi at 0.45 V (2 um was 3.3 kOhm: stage-1 tau
* about 2.7 ns against the 2 ns budget, review "Lesser"); with the 1 kOhm source and the
* bootstrapped bottom-plate switch the stage-1 tau is now about (1 + 0.3 + 0.8) kOhm x 0.6 pF
* = 1.3 ns at slow_cold. Its channel charge (about 3 fC at tt) is three times that of 2 um,
* about 2.5 mV of common mode on 0.6 pF when it opens; it is equal on both sides, so the
* difference is only the mismatch share.
xsaop tpo sa_o vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsaon tno sa_o vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
* amplify: Cf_o bottom plates to the OTA_o outputs (in the loop: w = 4 um keeps its pole far)
xaop eop bfop a_o a_ob vdda vssa bootsw w=4u
xaon eon bfon a_o a_ob vdda vssa bootsw w=4u
* DAC: Cs_o bottom plates. p side: vrefp (D=+1) PMOS, vrefn (D=-1) NMOS; n side opposite;
* vcm (D=0) both sides on one bootstrap. 6 um PMOS and 6 um NMOS, sized at slow_cold (ngspice
* operating point, 10 mV across): PMOS 2 um 3.1 kOhm, NMOS 1 um 7.0 kOhm, 3 um 1.8 kOhm; at
* 6 um about 1.05 and 1.2 kOhm, R_on Cs = 0.3 to 0.35 ns against the OTA's settling in the loop.
* Their channel charge goes to the bottom plates while a reference drives them (turn-on) or after
* the next stage has sampled (turn-off at amplify's end): it does not reach the residue.
* The vrefp PMOS sit in an n-well of their own tied to vrefp (bulk = source): no body effect, and
* with the well at vdda ngspice stopped at vrefp ('timestep too small') once the switch carried
* no current (docs/failures/vrefp_timestep.md).
xdpo_h bsop shbo vrefp vrefp sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdpo_l bsop slo vrefn vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdno_h bson slbo vrefp vrefp sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdno_l bson sho vrefn vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdo_z vcm bsop bson szo szbo vdda vssa bootsw2 w=2u
* x_o: odd top plates to OTA_o inputs (p-side caps to inn = sgon). Both sides sit at vcmi, so a
* plain NMOS with its gate at vddd serves; it must be static: x_o is held closed through the whole
* full-rate mode, where a bootstrapped switch would never recharge its boost cap (see
* docs/failures/bootsw_held_on.md). w = 4 um: about 300 ohm in the loop, pole above 1 GHz.
xxop tpo x_o sgon vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xxon tno x_o sgop vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* OTA_o reset: outputs shorted while its feedback is open [R1]
xrsto eop eon rst_o rst_ob vdda vssa bootsw w=2u
* Input hold (half rate): in the gap tick before phase 3 x_o and x_e are both open and OTA_o's
* inputs floated; their CM fell at x_o's turn-off and ran OTA_o's output CM up to 0.85 V, which
* phase 3 then had to pull back (docs/failures/settle_states.md, causes 2 and 4). Two NMOS in
* series a side hold them at vcmi while x_ob and rst_o are both high: only the gap tick (x_ob is
* low all through full rate, so the hold never closes there). The x_ob device faces the summing
* node: at full rate its gate stays low and the switching rst_o gate reaches only the inner node;
* at half rate rst_o falls at amp1's start with the x_ob device open. At the gap tick's end
* rst_o falls on the edge where x_e rises (same driver): both are NMOS gates over vcmi (0.32 to
* 0.43 V), the lines cross near 0.75 V, and rst_o is under 0.9 V 9 to 23 ps before x_e is over it
* (fast_hot, slow_cold); at the tick's start and at x_o's closing, rst_o rises 21 to 101 ps after
* x_o or x_ob fell (docs/failures/settle_states.md, cause 4).
* w = 1 um each: from xsa's 0.81 kOhm at 6 um (slow_cold), about 5 kOhm a device, 10 kOhm in
* series; with about 0.15 pF on sgo (input pair's gates and wire) about 1.5 ns against the 12.5 ns
* tick. The device off at full rate adds about 1 fF of junction and overlap to the summing node.
xhnx sgon x_ob hn vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xhnr hn rst_o vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xhpx sgop x_ob hp vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xhpr hp rst_o vcmi vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ---------------- even stage (samples OTA_o's output, amplifies on OTA_e or, in phase 3, OTA_o)
xcsep1 tpe bsep cap_cmim w=7.0e-6 l=7.0e-6
xcsep2 tpe bsep cap_cmim w=7.0e-6 l=7.0e-6
xcsep3 tpe bsep cap_cmim w=7.0e-6 l=7.0e-6
xcsep4 tpe bsep cap_cmim w=7.0e-6 l=7.0e-6
xcfep1 tpe bfep cap_cmim w=7.0e-6 l=7.0e-6
xcfep2 tpe bfep cap_cmim w=7.0e-6 l=7.0e-6
xcfep3 tpe bfep cap_cmim w=7.0e-6 l=7.0e-6
xcfep4 tpe bfep cap_cmim w=7.0e-6 l=7.0e-6
xcsen1 tne bsen cap_cmim w=7.0e-6 l=7.0e-6
xcsen2 tne bsen cap_cmim w=7.0e-6 l=7.0e-6
xcsen3 tne bsen cap_cmim w=7.0e-6 l=7.0e-6
xcsen4 tne bsen cap_cmim w=7.0e-6 l=7.0e-6
xcfen1 tne bfen cap_cmim w=7.0e-6 l=7.0e-6
xcfen2 tne bfen cap_cmim w=7.0e-6 l=7.0e-6
xcfen3 tne bfen cap_cmim w=7.0e-6 l=7.0e-6
xcfen4 tne bfen cap_cmim w=7.0e-6 l=7.0e-6
* sampling OTA_o's output
xse_p eop bsep bfep s_e s_eb vdda vssa bootsw2 w=4u
xse_n eon bsen bfen s_e s_eb vdda vssa bootsw2 w=4u
xsaep tpe sa_e vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsaen tne sa_e vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
* full-rate feedback: Cf_e bottom plates to the pair output (OTA_e)
xafp outp bfep af_e af_eb vdda vssa bootsw w=4u
xafn outn bfen af_e af_eb vdda vssa bootsw w=4u
* DAC of Cs_e
xdpe_h bsep shbe vrefp vrefp sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdpe_l bsep sle vrefn vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdne_h bsen slbe vrefp vrefp sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdne_l bsen she vrefn vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xde_z vcm bsep bsen sze szbe vdda vssa bootsw2 w=2u
* OTA_e reset (full rate)
xrste outp outn rst_e rst_eb vdda vssa bootsw w=2u
* phase 3 (half rate): even summing node to OTA_o inputs (x_e, at vcmi: plain NMOS as x_o),
* Cf_e to OTA_o outputs (f_e), OTA_o to the pair output (br).
* x_e: w = 4 um, about 300 ohm: R_on C about 0.1 ns at tt (review R2 asks <= 0.3 ns at slow_cold)
xxep tpe x_e sgon vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xxen tne x_e sgop vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xfep eop bfep f_e f_eb vdda vssa bootsw w=4u
xfen eon bfen f_e f_eb vdda vssa bootsw w=4u
* br is held closed through the whole half-rate mode, so it cannot be bootstrapped (no off
* phase to recharge a boost cap): a wide transmission gate (4 um / 8 um). It lies outside the
* loop [R2]; it only carries amp2 to the next pair's sampling caps. At 0.6 V a tgate is weak at
* slow_cold (R3): that case is open (signoff/pending).
xbrp eop outp br brb vdda vssa tgate wn=4u wp=8u
xbrn eon outn br brb vdda vssa tgate wn=4u wp=8u

.ends pair_core
