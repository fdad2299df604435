ota_offset: input offset of ota_tel (review R18), for the mismatch draws
* Operating point of ota_tel with its summing-node CM at vcmi (as sampled) and cmc at the SC
* CMFB's steady state vbcm + (output CM - vcm), as in benches/ota_margins.sp; a bench servo moves
* the input difference (loop gain about 1e3 x A0, bounded to +-50 mV) until the output difference
* is zero. The input difference it needs is minus the OTA's input-referred offset. The bias
* current comes from bias_gen.
* Where the offset matters: an MDAC amplifies it by 1 + Cf/Cs = 2 into its residue, which the next
* stage's redundancy must hold along with the sub-ADC's threshold error (the plan's 1.5-bit
* budget: 50 mV of the 80 mV); R18's open-loop drift is gone since each OTA stays reset until
* its amplify phase (rtl/ossrac_ctrl.sv).
* Figures (schematic; with mismatch each run is one draw):
*   vos_mv       input-referred offset, signed (outp - outn zero at inp - inn = -vos)
*   res_off_mv   the residue offset it gives, 2 vos
vdda vdda 0 {vdd}
xbg vdda 0 vdda ib1 ib2 ib3 ib4 ib5 ib6 bias_gen
vcm vcm 0 0.6
xo inp inn outp outn cmc vbcm vcm vcmi ib1 vdda vdda 0 ota_tel
ecmc cmc 0 vol='v(vbcm)+(v(outp)+v(outn))/2-0.6'
bsv vd 0 v=0.05*tanh(2e4*(0-(v(outp)-v(outn))))
eip inp 0 vol='v(vcmi)+v(vd)/2'
ein inn 0 vol='v(vcmi)-v(vd)/2'
cl1 outp 0 0.6p
cl2 outn 0 0.6p
.control
op
let dout = v(outp)-v(outn)
echo "op: outp - outn = $&dout V, output CM $&v(outp) $&v(outn)"
if abs(dout) > 1m
  echo "output difference not servoed to zero: no figure printed"
  quit 1
end
let vos_mv = -1e3*v(vd)
let res_off_mv = 2*vos_mv
print vos_mv res_off_mv
.endc
.end
