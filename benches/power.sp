power: supply power of the whole converter at 10 MS/s and at 5 MS/s, one run
* The converter with its logic (benches/adc_harness.inc) converts the 0.6 Vpp sine at 4.77 MHz.
* Full rate (160 MHz master clock) from reset; the supply power is averaged over conversions
* 14 to 21 (8 conversions, after power-on and fill). At 2.3 us the mode input asks for half
* rate and the bench's master clock drops to 80 MHz; the half-rate power is averaged over 8
* conversions from 3.5 us (about 5 conversions after the change, even OTAs off).
* Power = vdd I(vdda) + vddd I(vddd): the converter's two supplies. The references' and the
* clock's sources are the bench's and are not counted.
.param tclk=6.25n
.include benches/adc_harness.inc
.option method=gear reltol=1e-3 ramptime=200n
vinp vinp_src 0 sin(0.6 0.15 4.765625Meg 0 0 0)
vinn vinn_src 0 sin(0.6 -0.15 4.765625Meg 0 0 0)
vmode mode 0 pwl(0 0 2.3u 0 2.3002u {vddd})
* the master clock: 160 MHz, then 80 MHz from 2.3 us, chosen in the bench's source
vc1 c1 0 pulse(0 {vddd} 3.125n 200p 200p 2.925n 6.25n)
vc2 c2 0 pulse(0 {vddd} 2.30625u 200p 200p 6.05n 12.5n)
bclk clks 0 v = time < 2.3u ? v(c1) : v(c2)
.save v(valid) v(vdda) v(vddd) i(vdda) i(vddd)
.control
tran 0.2n 5.15u 0 2n uic
let pw = -(i(vdda)*v(vdda) + i(vddd)*v(vddd))*1000
meas tran pf avg pw from=1.4u to=2.2u
meas tran ph avg pw from=3.5u to=5.1u
let pr = ph/pf
echo "p_full_mw = $&pf"
echo "p_half_mw = $&ph"
echo "p_ratio = $&pr"
.endc
.end
