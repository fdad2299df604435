# Co-simulation: the master clock counted twice per edge

**Seen:** a counter clocked through d_cosim (Icarus, simulation="ivlng") advanced by two on every
rising clock edge (its lowest bit never moved), with `adc_bridge in_low=0.4*vddd in_high=0.6*vddd`.

**Cause:** an adc_bridge gives the unknown state while its input is between in_low and in_high.
The clock's 200 ps edge therefore reaches the Verilog as 0 -> x -> 1, and in Verilog both 0 -> x
and x -> 1 are posedges: every flop on clk fires twice.

**Fix:** the bridges that feed the logic use one threshold, `in_low = in_high = 0.5*vddd`
(benches/cosim_smoke.sp), so a digital input goes 0 -> 1 directly. Every co-simulated deck must
do the same for clk, rst_n and the decision bits.
