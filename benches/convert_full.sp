convert_full: whole converter on transistors with its logic co-simulated, 10 MS/s
* Input: 0.6 Vpp differential sine (each side 0.15 V amplitude around 0.6 V, opposite phase)
* at bin 61 of a 128-sample record: fin = 61/128 x 10 MHz = 4.765625 MHz, through 1 kOhm a side.
* Master clock 160 MHz (tclk 6.25 ns). After reset the logic holds valid low for 11
* conversions (bias settling and pipeline fill); the record is the 128 conversions from valid's
* first rise (benches/convert_post.py), so the run lasts 2 + 11 + 128 + 2 conversions.
* Saved: dout0..7 and valid only.
.param tclk=6.25n
.include benches/adc_harness.inc
.option method=trap reltol=1e-3
vinp vinp_src 0 sin(0.6 0.15 4.765625Meg 0 0 0)
vinn vinn_src 0 sin(0.6 -0.15 4.765625Meg 0 0 0)
vclk clks 0 pulse(0 {vddd} {0.5*tclk} 200p 200p {0.5*tclk-200p} {tclk})
vmode mode 0 0
.save v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.control
tran 0.2n 14.3u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
