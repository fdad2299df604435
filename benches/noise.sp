* noise: input-referred noise estimate of the first two stages (schematic)
* ngspice has no periodic noise analysis and its devices are silent in transient: this is an
* ESTIMATE from .noise (default sparse solver, not KLU) of the two configurations a stage passes:
*  samp: stage-1 sampling, the input (noiseless 1 kOhm source per side, the bench's) through the
*        sampling switch onto Cs + Cf (8 units a side), top plates to vcmi through sa. Output: the
*        differential voltage held on the caps, integrated 1 kHz to 100 GHz (kT/C).
*  amp:  the amplifying configuration of stab's full-rate case (own Cs/Cf, next stage's sampling
*        caps as load, CMFB sharing). Output: the differential OTA output, integrated; this is
*        the noise the next stage samples at the end of the amplify phase.
* Stage 2 is the same pair cell with the same bias and load, so its figures equal stage 1's:
*   vn_in^2 = N_samp + N_amp/G^2 + N_samp/G^2 + N_amp/G^4, G = 2 (the 1.5-bit stage gain).
* noise_lsb = vn_in / 2.5 mV (1 LSB differential). Switches are tgate cells (bootsw has no DC
* operating point for small-signal analyses); kT/C does not depend on the switch resistance.
* rppd check: a 10 kOhm rppd on 1 pF must give kT/C (64 uV at 27 C): printed as rppd_ktc_uv.
.param lbig=1e6
vdda vdda 0 {vdd}
vcm vcm 0 dc 0.6 ac 1
vlo lo 0 0
xbg vdda 0 vdda ib1 ib2 ib3 ib4 ib5 ib6 bias_gen

.subckt bank4 t b
xu1 b t cap_cmim w=7.0e-6 l=7.0e-6
xu2 b t cap_cmim w=7.0e-6 l=7.0e-6
xu3 b t cap_cmim w=7.0e-6 l=7.0e-6
xu4 b t cap_cmim w=7.0e-6 l=7.0e-6
.ends bank4
.subckt sw a b on vdda vssa wn=0.5u wp=1u
xi1 onb on vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi2 onb on vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt a b on onb vdda vssa tgate wn={wn} wp={wp}
.ends sw
.subckt nextload o vcmi vdda vssa
xs o bo vdda vdda vssa sw wn=4u wp=8u
xcl1 bo to cap_cmim w=14.0e-6 l=14.0e-6
xcl2 bo to cap_cmim w=14.0e-6 l=14.0e-6
xsa to vcmi vdda vdda vssa sw wn=2u wp=4u
cw o vssa 20f
.ends nextload

* ================= amp: OTA amplifying its own caps (as stab, full rate)
xo  sfp sfn ofp ofn cmfa vbf vcif ib1 vdda vdda 0 ota_tel
xcm ofp ofn cmfa vcm vbf lo vdda vdda lo vdda 0 cmfb_sc
xxop tfp sfp vdda vdda 0 sw wn=4u wp=8u
xxon tfn sfn vdda vdda 0 sw wn=4u wp=8u
xcsp tfp bsp bank4
xcsn tfn bsn bank4
xdp bsp vcm vdda vdda 0 sw wn=2u wp=4u
xdn bsn vcm vdda vdda 0 sw wn=2u wp=4u
xcfp tfp bfp bank4
xcfn tfn bfn bank4
xafp bfp ofn vdda vdda 0 sw wn=4u wp=8u
xafn bfn ofp vdda vdda 0 sw wn=4u wp=8u
xsap tfp vcif lo vdda 0 sw wn=2u wp=4u
xsan tfn vcif lo vdda 0 sw wn=2u wp=4u
xlfp ofp vcif vdda 0 nextload
xlfn ofn vcif vdda 0 nextload
lfp sfp vcif {lbig}
lfn sfn vcif {lbig}
ecmf cmfd 0 vol='v(vbf)+(v(ofp)+v(ofn))/2-0.6'
lcmf cmfa cmfd {lbig}

* ================= samp: stage-1 sampling from the bench source
vinp vsp 0 dc 0.6 ac 1
vinn vsn 0 dc 0.6
rsp vsp ip 1k noisy=0
rsn vsn in 1k noisy=0
xssp ip sbp vdda vdda 0 sw wn=4u wp=8u
xssn in sbn vdda vdda 0 sw wn=4u wp=8u
xscsp stp sbp bank4
xscfp stp sbp bank4
xscsn stn sbn bank4
xscfn stn sbn bank4
xstp stp vcif vdda vdda 0 sw wn=2u wp=4u
xstn stn vcif vdda vdda 0 sw wn=2u wp=4u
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
noise v(ofp,ofn) vcm dec 20 1k 100G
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
