capratio: stage-1 gain from its capacitor ratio, the kit's cap_cmim statistics
* The 16 units of one stage as ip/pair_core.sp has them: Cs and Cf a side, 4 units of cap_cmim
* 7.0 x 7.0 um each, every unit its own instance (its own mismatch draw). Each group is driven
* on its bottom plate by 1 V at 1 MHz while its top plate is held at 0 V through a 0 V source;
* the source's current gives the group's capacitance (the 55 mOhm series resistance of the
* kit's model moves it by 1e-10 of itself at 1 MHz).
* The stage's gain is 1 + Cs/Cf a side (Vout = (1 + Cs/Cf) Vin - (Cs/Cf) D VR); the back end takes
* it as 2, so a ratio error e = Cs/Cf - 1 (both halves averaged, as the differential residue
* does) makes a step of e VR/2 at each stage-1 decision edge (VR = 0.32 V differential),
* input-referred; in LSB (2.5 mV): 64 e.
* Figures (schematic; with mismatch each run is one draw):
*   cs_p_ff cf_p_ff cs_n_ff cf_n_ff  each group's capacitance (for the model)
*   gain_err_pct                     (1 + Cs/Cf)/2 - 1 of the differential residue, in %
*   step_err_lsb                     64 e, the decision-edge step, in LSB (signed)
vb b 0 dc 0 ac 1
* p side: Cs (4 units), Cf (4 units)
xcsp1 tsp b cap_cmim w=7.0e-6 l=7.0e-6
xcsp2 tsp b cap_cmim w=7.0e-6 l=7.0e-6
xcsp3 tsp b cap_cmim w=7.0e-6 l=7.0e-6
xcsp4 tsp b cap_cmim w=7.0e-6 l=7.0e-6
xcfp1 tfp b cap_cmim w=7.0e-6 l=7.0e-6
xcfp2 tfp b cap_cmim w=7.0e-6 l=7.0e-6
xcfp3 tfp b cap_cmim w=7.0e-6 l=7.0e-6
xcfp4 tfp b cap_cmim w=7.0e-6 l=7.0e-6
* n side
xcsn1 tsn b cap_cmim w=7.0e-6 l=7.0e-6
xcsn2 tsn b cap_cmim w=7.0e-6 l=7.0e-6
xcsn3 tsn b cap_cmim w=7.0e-6 l=7.0e-6
xcsn4 tsn b cap_cmim w=7.0e-6 l=7.0e-6
xcfn1 tfn b cap_cmim w=7.0e-6 l=7.0e-6
xcfn2 tfn b cap_cmim w=7.0e-6 l=7.0e-6
xcfn3 tfn b cap_cmim w=7.0e-6 l=7.0e-6
xcfn4 tfn b cap_cmim w=7.0e-6 l=7.0e-6
* top plates held at 0 V through ammeters
vsp tsp 0 0
vfp tfp 0 0
vsn tsn 0 0
vfn tfn 0 0
.control
ac lin 1 1meg 1meg
let w = 2*3.14159265358979*1e6
let cs_p_ff = 1e15*mag(i(vsp))/w
let cf_p_ff = 1e15*mag(i(vfp))/w
let cs_n_ff = 1e15*mag(i(vsn))/w
let cf_n_ff = 1e15*mag(i(vfn))/w
let ratio_err = 0.5*(cs_p_ff/cf_p_ff + cs_n_ff/cf_n_ff) - 1
let gain_err_pct = 100*ratio_err/2
let step_err_lsb = 64*ratio_err
print cs_p_ff cf_p_ff cs_n_ff cf_n_ff gain_err_pct step_err_lsb
.endc
.end
