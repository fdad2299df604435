* Bench harness: the whole converter (ip/ossrac_adc.sp) with its logic co-simulated, for the
* convert and power decks. The deck that includes it defines the input sources vinp_src and
* vinn_src (each side, before the 1 kOhm), the mode source vmode (node mode, 0 or vddd) and the
* .param tclk (master clock period, 16 x the conversion period) and the master clock's source
* driving node clks (0/vddd, 200 ps edges).
* - supplies vdda (OTAs, bias, comparators, ladder) and vddd (drivers, latches), each its own
*   source so that the power deck reads their currents; references from 0.76/0.44/0.60 V
*   sources through 10 Ohm each (the bench's; their currents are not the IP's power)
* - master clock: from the deck's source, through 50 Ohm into the logic's input bridge, with 30 fF of wire
* - logic: build/logic/ossrac_cosim.vvp (make cosim) in Icarus through d_cosim; its input
*   vector is {cmp[14:0], mode, rst_n, clk}; its output out[64:0] (rtl/ossrac_cosim.sv) leaves in
*   three ports, out[31:0], out[63:32], out[64] (ivlng takes no port over 32 bits); d_cosim lists
*   each port most significant bit first
* - every phase line leaves through a dac_bridge with 100 ps edges (set explicitly: XSPICE
*   defaults are 1 ns) into the converter's own drv cells; dout and valid likewise, to nodes
*   dout0..7 and valid that the deck saves
* - the 15 decisions, mode, reset and clock enter through an adc_bridge with one threshold,
*   half of vddd (a band between two thresholds passes 0 -> x -> 1, two edges to Verilog)
.include ip/stage_pair.sp
.include ip/ossrac_adc.sp
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp vrp 0 0.76
rrp vrp vrefp 10
vrn vrn 0 0.44
rrn vrn vrefn 10
vcm0 vcm0 0 0.6
rcm vcm0 vcm 10
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
rclk clks clk 50
cclk clk 0 30f
vrst rst 0 pwl(0 0 {2*tclk} 0 {2*tclk+200p} {vddd})
abin [cmp14 cmp13 cmp12 cmp11 cmp10 cmp9 cmp8 cmp7 cmp6 cmp5 cmp4 cmp3 cmp2 cmp1 cmp0 mode rst clk]
+    [dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dmode drst dclk] bin
.model bin adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
adut [dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dmode drst dclk]
+    [q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q64] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ossrac_cosim.vvp"] delay=10p
abo [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64]
+    [p1_s_o p1_sa_o p1_a_o p1_rst_o p1_cm_o p1_st_o p1_s_e p1_sa_e p1_a_e p1_af_e p1_rst_e p1_cm_e p1_rf_e p1_st_e p1_x_o p1_x_e p1_f_e p1_br p2_s_o p2_sa_o p2_a_o p2_rst_o p2_cm_o p2_st_o p2_s_e p2_sa_e p2_a_e p2_af_e p2_rst_e p2_cm_e p2_rf_e p2_st_e p2_x_o p2_x_e p2_f_e p2_br p3_s_o p3_sa_o p3_a_o p3_rst_o p3_cm_o p3_st_o p3_s_e p3_sa_e p3_a_e p3_af_e p3_rst_e p3_cm_e p3_rf_e p3_st_e p3_x_o p3_x_e p3_f_e p3_br pdb_e st_f dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid] bout
.model bout dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p
xadc vinp vinn vrefp vrefn vcm vdda vddd 0
+     p1_s_o p1_sa_o p1_a_o p1_rst_o p1_cm_o p1_st_o p1_s_e p1_sa_e
+     p1_a_e p1_af_e p1_rst_e p1_cm_e p1_rf_e p1_st_e p1_x_o p1_x_e
+     p1_f_e p1_br p2_s_o p2_sa_o p2_a_o p2_rst_o p2_cm_o p2_st_o
+     p2_s_e p2_sa_e p2_a_e p2_af_e p2_rst_e p2_cm_e p2_rf_e p2_st_e
+     p2_x_o p2_x_e p2_f_e p2_br p3_s_o p3_sa_o p3_a_o p3_rst_o
+     p3_cm_o p3_st_o p3_s_e p3_sa_e p3_a_e p3_af_e p3_rst_e p3_cm_e
+     p3_rf_e p3_st_e p3_x_o p3_x_e p3_f_e p3_br pdb_e st_f
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14 ossrac_adc
