OSSRAC co-simulation smoke: ossrac_ctrl in Icarus through d_cosim, 2 conversions at full rate
* The logic is the Icarus build of rtl/ossrac_cosim.sv (make cosim -> build/logic/ossrac_cosim.vvp),
* loaded by d_cosim with simulation="ivlng". d_cosim maps its node lists most significant bit
* first, port by port: inputs [cmp14 .. cmp0 mode rst_n clk]; outputs, in three ports of at most
* 32 bits (ivlng's limit), [out31 .. out0] [out63 .. out32] [out64]; node qN here is out[N].
* Master clock 160 MHz (a tick 6.25 ns), 50 Ohm source, 200 ps edges; reset released at 10 ns;
* mode 0 (full rate); every decision input low. Figures: the tick at which pair 1's lines and the
* flash strobe move, counted from s_o's first rise (= tick 1), from the 50% crossings of the
* dac_bridge outputs; the plan's table says s_o [1,8), sa_o falls at 7, a_o [9,16), st_o rises
* at 7, a_e rises at 17 (tick 1 of the next conversion), st_f rises at 7; conv_ns = 100.

* ---- bench sources: clock through 50 Ohm with the bridge's input and a short wire as load
vclk clks 0 pulse(0 {vddd} 1n 200p 200p 2.925n 6.25n)
rclk clks clk 50
xcclk clk 0 cap_cmim w=5.0e-6 l=5.0e-6
vrst rst 0 pwl(0 0 10n 0 10.2n {vddd})
vmode mode 0 0
vlow low 0 0
vhalf half 0 {0.5*vddd}

* ---- analog to digital: one threshold at vddd/2 (a band between in_low and in_high gives an
* unknown state, and 0 -> x -> 1 is two posedges in Verilog); 10 ps delays (XSPICE default 1 ns)
abin [clk rst mode low] [d_clk d_rst d_mode d_low] bin
.model bin adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p

* ---- the logic: in[17:0] = {cmp[14:0], mode, rst_n, clk}; out[64:0] as in rtl/ossrac_cosim.sv
adut [d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+     d_mode d_rst d_clk]
+    [q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9
+     q8 q7 q6 q5 q4 q3 q2 q1 q0 q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48
+     q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q64] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ossrac_cosim.vvp"] delay=10p

* ---- digital to analog for a few lines: pair 1 s_o sa_o a_o st_o a_e, st_f; 100 ps edges
about [q0 q1 q2 q5 q8 q55] [s_o1 sa_o1 a_o1 st_o1 a_e1 st_f] bout
.model bout dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p
* each line's input load at a drv cell (about 10 fF)
xc1 s_o1 0 cap_cmim w=2.6e-6 l=2.6e-6
xc2 sa_o1 0 cap_cmim w=2.6e-6 l=2.6e-6
xc3 a_o1 0 cap_cmim w=2.6e-6 l=2.6e-6
xc4 st_o1 0 cap_cmim w=2.6e-6 l=2.6e-6
xc5 a_e1 0 cap_cmim w=2.6e-6 l=2.6e-6
xc6 st_f 0 cap_cmim w=2.6e-6 l=2.6e-6

.control
tran 10p 215n
let th = v(half)[0]
meas tran t_so_r  when v(s_o1)=th rise=1
meas tran t_so_r2 when v(s_o1)=th rise=2
meas tran t_so_f  when v(s_o1)=th fall=1
meas tran t_sa_f  when v(sa_o1)=th fall=1
meas tran t_ao_r  when v(a_o1)=th rise=1
meas tran t_ao_f  when v(a_o1)=th fall=1
meas tran t_st_r  when v(st_o1)=th rise=1
meas tran t_ae_r  when v(a_e1)=th rise=2
meas tran t_sf_r  when v(st_f)=th rise=1
let tick = 6.25n
let sa_o_fall_tick = 1 + (t_sa_f - t_so_r)/tick
let s_o_fall_tick  = 1 + (t_so_f - t_so_r)/tick
let a_o_rise_tick  = 1 + (t_ao_r - t_so_r)/tick
let a_o_fall_tick  = 1 + (t_ao_f - t_so_r)/tick
let st_o_rise_tick = 1 + (t_st_r - t_so_r)/tick
let a_e_rise_tick  = 1 + (t_ae_r - t_so_r)/tick
let st_f_rise_tick = 1 + (t_sf_r - t_so_r)/tick
let conv_ns = (t_so_r2 - t_so_r)*1e9
echo "sa_o_fall_tick = $&sa_o_fall_tick"
echo "s_o_fall_tick = $&s_o_fall_tick"
echo "a_o_rise_tick = $&a_o_rise_tick"
echo "a_o_fall_tick = $&a_o_fall_tick"
echo "st_o_rise_tick = $&st_o_rise_tick"
echo "a_e_rise_tick = $&a_e_rise_tick"
echo "st_f_rise_tick = $&st_f_rise_tick"
echo "conv_ns = $&conv_ns"
.endc
.end
