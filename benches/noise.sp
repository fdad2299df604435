noise: input-referred noise estimate of the first two stages, switches as drawn (schematic)
* ngspice has no periodic noise analysis and its devices are silent in transient: this is an
* ESTIMATE from .noise (default sparse solver, not KLU) of the two configurations a stage passes:
*  samp: stage-1 sampling, the input (noiseless 1 kOhm source per side, the bench's) through the
*        sampling bootsw2 (4 um, both bottom plates of a side) onto Cs + Cf (8 units a side), top
*        plates to vcmi through sa (plain NMOS 2 um, gate at vddd). Output: the differential
*        voltage held on the caps, integrated 1 kHz to 100 GHz (kT/C).
*  amp:  stab's configuration fo0 (OTA_o amplifying its own caps at D = 0, the even caps
*        sampling, CMFB sharing). Output: the differential OTA output, integrated; this is the
*        noise the next stage samples at the end of the amplify phase.
* Switches as in stab (review R15): the cells and sizes of ip/pair_core.sp, a closed bootstrapped
* switch with its en line high and its NMOS gate held by the bench at its input level + vdd
* (a noiseless source), plain NMOS at the rails.
* Stage 2 is the same pair cell with the same bias and load, so its figures equal stage 1's:
*   vn_in^2 = N_samp + N_amp/G^2 + N_samp/G^2 + N_amp/G^4, G = 2 (the 1.5-bit stage gain).
* noise_lsb = vn_in / 2.5 mV (1 LSB differential).
* rppd check: a 10 kOhm rppd on 1 pF must give kT/C (64 uV at 27 C): printed as rppd_ktc_uv.
.param lbig=1e6
.global bhi blo
vdda vdda 0 {vdd}
vcm vcm 0 dc 0.6 ac 1
vrefp vrefp 0 0.76
vrefn vrefn 0 0.44
vblo blo 0 0
vbhi bhi 0 {vddd}
xbg vdda 0 vdda ib1 ib2 ib3 ib4 ib5 ib6 bias_gen

* ---- the switches, capacitor banks and the amplifying configuration, as benches/stab.sp has them
.subckt bon a b vdda vssa w=4u
xs a b bhi blo vdda vssa bootsw w={w}
bg xs.g vssa v=v(a)+{vdd}
.ends bon

.subckt b2on a b1 b2 vdda vssa w=4u
xs a b1 b2 bhi blo vdda vssa bootsw2 w={w}
bg xs.g vssa v=v(a)+{vdd}
.ends b2on

.subckt boff a b vdda vssa w=4u
xs a b blo bhi vdda vssa bootsw w={w}
.ends boff

.subckt b2off a b1 b2 vdda vssa w=4u
xs a b1 b2 blo bhi vdda vssa bootsw2 w={w}
.ends b2off

.subckt bank4 t b
xu1 t b cap_cmim w=7.0e-6 l=7.0e-6
xu2 t b cap_cmim w=7.0e-6 l=7.0e-6
xu3 t b cap_cmim w=7.0e-6 l=7.0e-6
xu4 t b cap_cmim w=7.0e-6 l=7.0e-6
.ends bank4

.subckt stage0 tp tn bfp bfn vcm vrefp vrefn vdda vssa
xcsp tp bsp bank4
xcsn tn bsn bank4
xcfp tp bfp bank4
xcfn tn bfn bank4
cw_bsp bsp vssa 8f
cw_bsn bsn vssa 8f
cw_bfp bfp vssa 8f
cw_bfn bfn vssa 8f
xdp_h bsp bhi vrefp vrefp sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdp_l bsp blo vrefn vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdn_h bsn bhi vrefp vrefp sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdn_l bsn blo vrefn vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xd_z vcm bsp bsn vdda vssa b2on w=2u
.ends stage0

.subckt samp_on op on vx vdda vssa
xsp op bsp bfp vdda vssa b2on w=4u
xsn on bsn bfn vdda vssa b2on w=4u
xcsp tp bsp bank4
xcfp tp bfp bank4
xcsn tn bsn bank4
xcfn tn bfn bank4
xsap tp bhi vx vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsan tn bhi vx vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
cw_tp tp vssa 8f
cw_tn tn vssa 8f
cw_b1 bsp vssa 8f
cw_b2 bfp vssa 8f
cw_b3 bsn vssa 8f
cw_b4 bfn vssa 8f
.ends samp_on

.subckt otap sp sn op on vb vcmi vcm ib r rb s sb vdda vssa
xo gp gn op on cb vb vcm vcmi ib bhi vdda vssa ota_tel
xcm op on ca vcm vb r rb s sb vdda vssa cmfb_sc
lsp sp vcmi {lbig}
lsn sn vcmi {lbig}
ecm cmd 0 vol='v(vb)+(v(op)+v(on))/2-0.6'
lcm ca cmd {lbig}
vzp gp sp dc 0 ac 0
vzn gn sn dc 0 ac 0
izp 0 gp dc 0 ac 0
izn 0 gn dc 0 ac 0
vzc cb ca dc 0 ac 0
izc 0 cb dc 0 ac 0
.ends otap

.subckt cfg_fo op on tp tn bfp bfn vcmi vcm ib vdda vssa
xo sp sn op on vb vcmi vcm ib blo bhi bhi blo vdda vssa otap
xxop tp bhi sn vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xxon tn bhi sp vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
cw_sp sp vssa 8f
cw_sn sn vssa 8f
cw_tp tp vssa 4f
cw_tn tn vssa 4f
xsaop tp blo vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsaon tn blo vcmi vssa sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xxep vcmi blo sn vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xxen vcmi blo sp vssa sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xaop op bfp vdda vssa bon w=4u
xaon on bfn vdda vssa bon w=4u
xsop vcm bsx1 bfp vdda vssa b2off w=4u
xson vcm bsx2 bfn vdda vssa b2off w=4u
rsx1 bsx1 vssa 1e12
rsx2 bsx2 vssa 1e12
xrsto op on vdda vssa boff w=2u
xfep op vcm vdda vssa boff w=4u
xfen on vcm vdda vssa boff w=4u
* the even caps sampling OTA_o's output, the even sub-ADC's inputs, output wires
xse op on vcmi vdda vssa samp_on
csa1 op vssa 10f
csa2 on vssa 10f
cw_op op vssa 15f
cw_on on vssa 15f
.ends cfg_fo

* ================= amp: stab's fo0
xfo0 fo0p fo0n fo0tp fo0tn fo0bp fo0bn vci1 vcm ib1 vdda 0 cfg_fo
xfo0c fo0tp fo0tn fo0bp fo0bn vcm vrefp vrefn vdda 0 stage0
xbrp fo0p vcm blo bhi vdda 0 tgate wn=4u wp=8u
xbrn fo0n vcm blo bhi vdda 0 tgate wn=4u wp=8u

* ================= samp: stage-1 sampling from the bench source
vinp vsp 0 dc 0.6 ac 1
vinn vsn 0 dc 0.6
rsp vsp ip 1k noisy=0
rsn vsn in 1k noisy=0
xssp ip sbp sfp vdda 0 b2on w=4u
xssn in sbn sfn vdda 0 b2on w=4u
xscsp stp sbp bank4
xscfp stp sfp bank4
xscsn stn sbn bank4
xscfn stn sfn bank4
xstp stp bhi vci1 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xstn stn bhi vci1 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* noiseless probe of the differential charge voltage
esd nsd 0 vol='(v(sbp)-v(stp))-(v(sbn)-v(stn))'
rsd nsd 0 1meg noisy=0

* ================= rppd check
vrc rc0 0 dc 0 ac 1
xrck rc0 rc1 0 rppd w=0.5e-6 l=19e-6 b=0 m=1
crck rc1 0 1p

.control
op
noise v(nsd) vinp dec 20 1k 100G
setplot noise2
let nsamp = onoise_total^2
noise v(fo0p,fo0n) vcm dec 20 1k 100G
setplot noise4
let namp = onoise_total^2
noise v(rc1) vrc dec 20 1 100G
setplot noise6
let nr = onoise_total
let ktc = sqrt(1.380649e-23*(273.15+27)/1e-12)
let nruv = nr*1e6
echo "rppd_ktc_uv = $&nruv"
if nr > 0.5*ktc
  let g = 2
  let ns = noise2.nsamp
  let na = noise4.namp
  let vn = sqrt(ns + na/g^2 + ns/g^2 + na/g^4)
  let nsuv = sqrt(ns)*1e6
  let nauv = sqrt(na)*1e6
  let vnuv = vn*1e6
  echo "noise_samp_uv = $&nsuv"
  echo "noise_amp_out_uv = $&nauv"
  echo "noise_in_uv = $&vnuv"
  if vn > 0
    let lsb = vn/2.5e-3
    echo "noise_lsb = $&lsb"
  end
end
.endc
.end
