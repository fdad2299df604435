* ossrac_adc: the whole OSSRAC converter: reference ladder, bias generator, three stage pairs
* (six 1.5-bit stages) and the 2-bit flash. The control logic lies outside (rtl/ossrac_ctrl.sv,
* co-simulated); its phase lines come in here as 0/vddd levels and leave as the 15 latched
* decisions cmp0..cmp14 (cmp[2k-2] = d_lo, cmp[2k-1] = d_hi of stage k; cmp12..14 = f0..f2).
* Stage 1 samples the input directly (no front S/H). Pair k's lines are pk_<line> in the order
* of docs/interfaces.md.
.subckt ossrac_adc vinp vinn vrefp vrefn vcm vdda vddd vssa
+ p1_s_o p1_sa_o p1_a_o p1_rst_o p1_cm_o p1_st_o p1_s_e p1_sa_e p1_a_e p1_af_e p1_rst_e p1_cm_e p1_rf_e p1_st_e p1_x_o p1_x_e p1_f_e p1_br
+ p2_s_o p2_sa_o p2_a_o p2_rst_o p2_cm_o p2_st_o p2_s_e p2_sa_e p2_a_e p2_af_e p2_rst_e p2_cm_e p2_rf_e p2_st_e p2_x_o p2_x_e p2_f_e p2_br
+ p3_s_o p3_sa_o p3_a_o p3_rst_o p3_cm_o p3_st_o p3_s_e p3_sa_e p3_a_e p3_af_e p3_rst_e p3_cm_e p3_rf_e p3_st_e p3_x_o p3_x_e p3_f_e p3_br
+ pdb_e st_f
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14
* references: ladder taps t0..t4 and decoupling; vrefp/vrefn/vcm come from the bench
xref vrefp vrefn vcm t0 t1 t2 t3 t4 vssa refnet
* bias: one reference a OTA; the even ones cut at half rate. pdb_e buffered once for all.
xd_pd pdb_e l_pdb l_pdbb vddd vssa drv n=2
xbias vdda vssa l_pdb ib1 ib2 ib3 ib4 ib5 ib6 bias_gen
* the three pairs: pair k feeds pair k+1
xp1 vinp vinn r1p r1n
+ p1_s_o p1_sa_o p1_a_o p1_rst_o p1_cm_o p1_st_o p1_s_e p1_sa_e p1_a_e p1_af_e p1_rst_e p1_cm_e p1_rf_e p1_st_e p1_x_o p1_x_e p1_f_e p1_br l_pdb
+ cmp1 cmp0 cmp3 cmp2 t1 t3 vrefp vrefn vcm ib1 ib2 vdda vddd vssa stage_pair
xp2 r1p r1n r2p r2n
+ p2_s_o p2_sa_o p2_a_o p2_rst_o p2_cm_o p2_st_o p2_s_e p2_sa_e p2_a_e p2_af_e p2_rst_e p2_cm_e p2_rf_e p2_st_e p2_x_o p2_x_e p2_f_e p2_br l_pdb
+ cmp5 cmp4 cmp7 cmp6 t1 t3 vrefp vrefn vcm ib3 ib4 vdda vddd vssa stage_pair
xp3 r2p r2n r3p r3n
+ p3_s_o p3_sa_o p3_a_o p3_rst_o p3_cm_o p3_st_o p3_s_e p3_sa_e p3_a_e p3_af_e p3_rst_e p3_cm_e p3_rf_e p3_st_e p3_x_o p3_x_e p3_f_e p3_br l_pdb
+ cmp9 cmp8 cmp11 cmp10 t1 t3 vrefp vrefn vcm ib5 ib6 vdda vddd vssa stage_pair
* the back-end flash on pair 3's output, strobed by st_f through its driver
xd_stf st_f l_stf l_stfb vddd vssa drv n=4
xflash r3p r3n t0 t1 t2 t3 t4 l_stf cmp12 cmp13 cmp14 vdda vssa flash2
.ends ossrac_adc
