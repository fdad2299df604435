* stage_pair: pair_core with its two sub-ADCs and the drivers of its phase lines.
* The phase inputs (s_o ... br) are 0/vddd levels from the logic's dac_bridge; each passes a drv
* cell that gives the switch line and its complement. The sub-ADCs latch their decisions at the
* rise of their stage's amplify line and drive the DAC switches from those latched bits [R7];
* d_hi/d_lo go back to the logic.
* Lines and their use: docs/interfaces.md. The strobes take a larger driver (n = 4): each strobe
* runs the sub-ADC's delay inverter. The comparators' kickback comes after the top-plate switch
* has opened through the sub-ADC's own kickback delay (about 0.55 ns at tt, 0.6 ns at slow_cold,
* ip/subadc15.sp), not through this driver.
.subckt stage_pair inp inn outp outn
+ s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e x_o x_e f_e br pdb_e
+ dho dlo dhe dle t1 t3 vrefp vrefn vcm ib_o ib_e vdda vddd vssa
* drivers: n = 2 for switch lines (a few bootstrap gates, under 40 fF), 4 for strobes
xd_so s_o l_so l_sob vddd vssa drv n=2
xd_sao sa_o l_sao l_saob vddd vssa drv n=2
xd_ao a_o l_ao l_aob vddd vssa drv n=2
xd_rsto rst_o l_rsto l_rstob vddd vssa drv n=2
xd_cmo cm_o l_cmo l_cmob vddd vssa drv n=2
xd_sto st_o l_sto l_stob vddd vssa drv n=4
xd_se s_e l_se l_seb vddd vssa drv n=2
xd_sae sa_e l_sae l_saeb vddd vssa drv n=2
xd_ae a_e l_ae l_aeb vddd vssa drv n=2
xd_afe af_e l_afe l_afeb vddd vssa drv n=2
xd_rste rst_e l_rste l_rsteb vddd vssa drv n=2
xd_cme cm_e l_cme l_cmeb vddd vssa drv n=2
xd_rfe rf_e l_rfe l_rfeb vddd vssa drv n=2
xd_ste st_e l_ste l_steb vddd vssa drv n=4
xd_xo x_o l_xo l_xob vddd vssa drv n=2
xd_xe x_e l_xe l_xeb vddd vssa drv n=2
xd_fe f_e l_fe l_feb vddd vssa drv n=2
xd_br br l_br l_brb vddd vssa drv n=2
* the pair
xcore inp inn eop eon outp outn
+ l_so l_sob l_sao l_saob l_ao l_aob l_rsto l_rstob l_cmo l_cmob
+ l_se l_seb l_sae l_saeb l_afe l_afeb l_rste l_rsteb l_cme l_cmeb l_rfe l_rfeb
+ l_xo l_xob l_xe l_xeb l_fe l_feb l_br l_brb pdb_e
+ sho shbo slo slbo szo szbo she shbe sle slbe sze szbe
+ vrefp vrefn vcm ib_o ib_e vdda vssa pair_core
* sub-ADCs: the odd one reads the pair input, the even one OTA_o's output; thresholds t3/t1
* (+-VR/4 = +-80 mV differential)
xsubo inp inn t3 t1 l_sto l_ao dho dlo sho shbo slo slbo szo szbo vdda vssa vddd subadc15
xsube eop eon t3 t1 l_ste l_ae dhe dle she shbe sle slbe sze szbe vdda vssa vddd subadc15
.ends stage_pair
