convert_half: whole converter on transistors with its logic co-simulated, 5 MS/s (capacitor reuse)
* Input: 0.6 Vpp differential sine at bin 29 of a 64-sample record: fin = 29/64 x 5 MHz =
* 2.265625 MHz, through 1 kOhm a side. Master clock 80 MHz (tclk 12.5 ns), mode 1 from the
* start: each pair runs as a cyclic converter on its odd OTA, the even OTAs off. valid rises
* after power-on and fill (at most 12 conversions); the record is the 64 conversions from there.
* Saved: dout0..7 and valid only.
.param tclk=12.5n
.include benches/adc_harness.inc
.option method=trap reltol=1e-3
vinp vinp_src 0 sin(0.6 0.15 2.265625Meg 0 0 0)
vinn vinn_src 0 sin(0.6 -0.15 2.265625Meg 0 0 0)
vclk clks 0 pulse(0 {vddd} {0.5*tclk} 200p 200p {0.5*tclk-200p} {tclk})
vmode mode 0 {vddd}
.save v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.control
tran 0.2n 16.0u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
