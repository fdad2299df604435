* ota_margins: OTA saturation margins at the swing ends (review R4)
* Operating point of ota_tel in its amplifying configuration with the outputs at the ends of the
* residue swing, +-0.16 V per side around 0.6 V: outp = 0.76, outn = 0.44 and the reverse
* (differential +-0.32 V). Prints the smallest Vds - Vdsat (PSP's vdss) over the OTA's devices as
* margin_min_mv, each op point's as margin_mv_out+-0.32, and the device that sets it.
* Devices judged: the signal path (input pair, cascodes, boosters and their loads, PMOS cascodes
* and loads), the bias replicas (vcmi, the vbcm replica with its booster, the vbcm error amp, the
* vbpc diode, the feedforward replica with its booster and error amp); the power-down switches
* (linear region by design, 3 to 20 mV across them) and the power-down pull-ups and holds (off)
* are not.
* The op is set by a bench servo only: the summing-node CM is vcmi (as sampled), the input
* difference is servoed (loop gain about 1e3 x A0, bounded to +-50 mV so that the op cannot settle
* in a railed state) until the output difference is the target, and cmc is the SC CMFB's steady
* state vbcm + (output CM - vcmo), where vcmo is the output CM the six-stage chain really gives
* at this corner (review R13: benches/chain_cm.sp, its worst stage, cm_dev_max_mv with its sign):
* the swing ends are vcmo +- 0.16 V. The bias current comes from bias_gen.
* Output CM from the chain, chosen here by the corner's vdd: not yet taken, since the chain's run
* stops with 'timestep too small' (docs/failures/chain_cm_timestep.md): 0 mV at every corner for
* now (the OTA alone at its CMFB steady state, with the feedforward replica, sits 1.7 mV off vcm
* at fast_hot).
.param vtgt=0.32
.param vcmo={vdd < 1.17 ? 0.6+0.0 : (vdd > 1.23 ? 0.6+0.0 : 0.6+0.0)}
vdda vdda 0 {vdd}
vlo lo 0 0
vcm vcm 0 0.6
xbg vdda 0 vdda ib1 ib2 ib3 ib4 ib5 ib6 bias_gen
xo inp inn outp outn cmc vbcm vcm vcmi ib1 vdda vdda 0 ota_tel
ecmc cmc 0 vol='v(vbcm)+(v(outp)+v(outn))/2-vcmo'
vtg tg 0 {vtgt}
bsv vd 0 v=0.05*tanh(2e4*(v(tg)-(v(outp)-v(outn))))
eip inp 0 vol='v(vcmi)+v(vd)/2'
ein inn 0 vol='v(vcmi)-v(vd)/2'
cl1 outp 0 0.6p
cl2 outn 0 0.6p
.control
let worst = 1
let ok = 1
foreach tgt 0.32 -0.32
  alter vtg dc=$tgt
  op
  let dout = v(outp)-v(outn)
  echo "op: outp - outn = $&dout V"
  let vdmv = v(vd)*1e3
  echo "    input difference $&vdmv mV"
  let ocm = (v(outp)+v(outn))/2
  echo "    output CM $&ocm V"
  if abs(dout - $tgt) > 1m
    let ok = 0
    echo "    target not reached: no margin printed"
  end
  let mn = 1
  let m = @n.xo.xm1.nsg13_lv_nmos[vds] - @n.xo.xm1.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xm1 $&m V"
  end
  let m = @n.xo.xm2.nsg13_lv_nmos[vds] - @n.xo.xm2.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xm2 $&m V"
  end
  let m = @n.xo.xm3.nsg13_lv_nmos[vds] - @n.xo.xm3.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xm3 $&m V"
  end
  let m = @n.xo.xm4.nsg13_lv_nmos[vds] - @n.xo.xm4.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xm4 $&m V"
  end
  let m = @n.xo.xmb1.nsg13_lv_nmos[vds] - @n.xo.xmb1.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmb1 $&m V"
  end
  let m = @n.xo.xmb2.nsg13_lv_nmos[vds] - @n.xo.xmb2.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmb2 $&m V"
  end
  let m = @n.xo.xmi1.nsg13_lv_nmos[vds] - @n.xo.xmi1.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmi1 $&m V"
  end
  let m = @n.xo.xmr1.nsg13_lv_nmos[vds] - @n.xo.xmr1.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmr1 $&m V"
  end
  let m = @n.xo.xmr2.nsg13_lv_nmos[vds] - @n.xo.xmr2.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmr2 $&m V"
  end
  let m = @n.xo.xmrb1.nsg13_lv_nmos[vds] - @n.xo.xmrb1.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmrb1 $&m V"
  end
  let m = @n.xo.xme1.nsg13_lv_nmos[vds] - @n.xo.xme1.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xme1 $&m V"
  end
  let m = @n.xo.xme2.nsg13_lv_nmos[vds] - @n.xo.xme2.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xme2 $&m V"
  end
  let m = @n.xo.xme3.nsg13_lv_nmos[vds] - @n.xo.xme3.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xme3 $&m V"
  end
  let m = @n.xo.xm5.nsg13_lv_pmos[vds] - @n.xo.xm5.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xm5 $&m V"
  end
  let m = @n.xo.xm6.nsg13_lv_pmos[vds] - @n.xo.xm6.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xm6 $&m V"
  end
  let m = @n.xo.xm7.nsg13_lv_pmos[vds] - @n.xo.xm7.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xm7 $&m V"
  end
  let m = @n.xo.xm8.nsg13_lv_pmos[vds] - @n.xo.xm8.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xm8 $&m V"
  end
  let m = @n.xo.xmb3.nsg13_lv_pmos[vds] - @n.xo.xmb3.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmb3 $&m V"
  end
  let m = @n.xo.xmb4.nsg13_lv_pmos[vds] - @n.xo.xmb4.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmb4 $&m V"
  end
  let m = @n.xo.xmr3.nsg13_lv_pmos[vds] - @n.xo.xmr3.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmr3 $&m V"
  end
  let m = @n.xo.xmr4.nsg13_lv_pmos[vds] - @n.xo.xmr4.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmr4 $&m V"
  end
  let m = @n.xo.xmrb3.nsg13_lv_pmos[vds] - @n.xo.xmrb3.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmrb3 $&m V"
  end
  let m = @n.xo.xme5.nsg13_lv_pmos[vds] - @n.xo.xme5.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xme5 $&m V"
  end
  let m = @n.xo.xme6.nsg13_lv_pmos[vds] - @n.xo.xme6.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xme6 $&m V"
  end
  let m = @n.xo.xmc1.nsg13_lv_pmos[vds] - @n.xo.xmc1.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmc1 $&m V"
  end
  let m = @n.xo.xm7f.nsg13_lv_pmos[vds] - @n.xo.xm7f.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xm7f $&m V"
  end
  let m = @n.xo.xm8f.nsg13_lv_pmos[vds] - @n.xo.xm8f.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xm8f $&m V"
  end
  let m = @n.xo.xmf1.nsg13_lv_nmos[vds] - @n.xo.xmf1.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmf1 $&m V"
  end
  let m = @n.xo.xmf2.nsg13_lv_nmos[vds] - @n.xo.xmf2.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmf2 $&m V"
  end
  let m = @n.xo.xmf3.nsg13_lv_nmos[vds] - @n.xo.xmf3.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmf3 $&m V"
  end
  let m = @n.xo.xmfb1.nsg13_lv_nmos[vds] - @n.xo.xmfb1.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmfb1 $&m V"
  end
  let m = @n.xo.xmfb3.nsg13_lv_pmos[vds] - @n.xo.xmfb3.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmfb3 $&m V"
  end
  let m = @n.xo.xmf4.nsg13_lv_pmos[vds] - @n.xo.xmf4.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmf4 $&m V"
  end
  let m = @n.xo.xmf5.nsg13_lv_pmos[vds] - @n.xo.xmf5.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmf5 $&m V"
  end
  let m = @n.xo.xmf6.nsg13_lv_pmos[vds] - @n.xo.xmf6.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmf6 $&m V"
  end
  let m = @n.xo.xmg1.nsg13_lv_nmos[vds] - @n.xo.xmg1.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmg1 $&m V"
  end
  let m = @n.xo.xmg2.nsg13_lv_nmos[vds] - @n.xo.xmg2.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmg2 $&m V"
  end
  let m = @n.xo.xmg3.nsg13_lv_nmos[vds] - @n.xo.xmg3.nsg13_lv_nmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmg3 $&m V"
  end
  let m = @n.xo.xmg5.nsg13_lv_pmos[vds] - @n.xo.xmg5.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmg5 $&m V"
  end
  let m = @n.xo.xmg6.nsg13_lv_pmos[vds] - @n.xo.xmg6.nsg13_lv_pmos[vdss]
  if m < mn
    let mn = m
    echo "  lowest so far: xmg6 $&m V"
  end
  let mnmv = mn*1e3
  if ok = 1
    echo "margin_mv_out$tgt = $&mnmv"
  end
  if mn < worst
    let worst = mn
  end
end
let wmv = worst*1e3
if ok = 1
  echo "margin_min_mv = $&wmv"
end
.endc
.end
