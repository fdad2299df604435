# Co-simulation: a d_cosim port wider than 32 bits

**Seen:** with the wrapper's 65-bit output vector, ngspice 45 (d_cosim, simulation="ivlng")
spun in the ivlng library's step() from the first clock edge on (a 3 ns transient did not end in
5 minutes). A bare test module showed the pattern: outputs of 32 bits or fewer work; 33 or 65 bits
hang as soon as two outputs change together; 64, 66 or 96 bits run but never update their nodes.

**Cause:** ivlng's handling of a Verilog vector port of more than one 32-bit word (seen, not
traced in its source).

**Fix:** rtl/ossrac_cosim.sv keeps the logical out[64:0] but sends it through three ports of at
most 32 bits, out_a = out[31:0], out_b = out[63:32], out_c = out[64]; the input vector has 18 bits.
d_cosim takes ports in declaration order and each port's nodes most significant bit first, so an
instance lists `[cmp14 .. cmp0 mode rst_n clk] [out31 .. out0 out63 .. out32 out64]`
(benches/cosim_smoke.sp, figures checked at tt: the lines move at the ticks of the plan).
