* cmfb_sc: switched-capacitor common-mode feedback for ota_tel.
*
* Ports: outp outn (OTA outputs, sensed), cmc (drives ota_tel's cmc pin = the gates of its PMOS
* loads: cmc up = load current down = output CM down), vcm (wanted output CM, 0.6 V), vbcm (from
* ota_tel: the cmc level at which the output CM is vcm), ph_r/ph_rb (refresh, with complement),
* ph_s/ph_sb (share, with complement), vdda vssa. ph_r and ph_s never overlap.
*
* Sense caps cs1/cs2 (one unit, 74 fF, outputs to cmc) hold vcm - vbcm, so cmc = vbcm + (output
* CM - vcm). In ph_r the refresh caps cr1/cr2 (a quarter unit, 3.5 x 3.5 um, 19 fF) are charged to
* vcm (output side) and vbcm (cmc side); in ph_s they are put across the sense caps. The sense
* cap is as small as the CM loop allows: cmc also carries the PMOS load gates (about 0.3 pF), so
* the divider Cs/(Cs + Cgate) is about 0.3; a larger sense cap would load the outputs more.
* The refresh caps move the sense caps' charge by Cr/(Cr+Cs) = 0.2 a cycle: small enough that
* the ripple on cmc from a residue step is a few mV, fast enough for a few-cycle recovery.
* Switches: tgate, small (wn=0.5u wp=1u): they only charge 19 fF within a tick; every node here
* is between 0.44 and 0.76 V, where a tgate stays on at tt (at slow_cold see the stab bench).
* The refresh keeps running while the OTA is powered down (the pair holds ph_r high there).
* The refresh caps' cmc-side level is vbcm through an RC (rhigh about 220 kOhm, 148 fF, 33 ns):
* the refresh ends as the amplify phase starts, when the switching kicks vbcm by a few mV (pair
* run at tt: -2.7 mV at the refresh's end, against its level at the end of amplify), and every
* mV taken there is a mV of output CM. At steady state the refresh caps move no net charge, so
* the resistor carries none and the level is vbcm's average.
.subckt cmfb_sc outp outn cmc vcm vbcm ph_r ph_rb ph_s ph_sb vdda vssa
* sense caps: one unit each, MIM top plate (first terminal) on the output
xcs1 outp cmc cap_cmim w=7.0e-6 l=7.0e-6
xcs2 outn cmc cap_cmim w=7.0e-6 l=7.0e-6
* refresh caps: top plate a1/a2 (output side), bottom plate b1/b2 (cmc side)
xcr1 a1 b1 cap_cmim w=3.5e-6 l=3.5e-6
xcr2 a2 b2 cap_cmim w=3.5e-6 l=3.5e-6
xrf vbcm vbf vssa rhigh w=0.5e-6 l=74e-6 b=0 m=1
xcf1 vbf vssa cap_cmim w=7.0e-6 l=7.0e-6
xcf2 vbf vssa cap_cmim w=7.0e-6 l=7.0e-6
* refresh phase: a to vcm, b to vbf (vbcm filtered)
xr1 a1 vcm ph_r ph_rb vdda vssa tgate wn=0.5u wp=1u
xr2 a2 vcm ph_r ph_rb vdda vssa tgate wn=0.5u wp=1u
xr3 b1 vbf ph_r ph_rb vdda vssa tgate wn=0.5u wp=1u
xr4 b2 vbf ph_r ph_rb vdda vssa tgate wn=0.5u wp=1u
* share phase: a to the output, b to cmc
xs1 a1 outp ph_s ph_sb vdda vssa tgate wn=0.5u wp=1u
xs2 a2 outn ph_s ph_sb vdda vssa tgate wn=0.5u wp=1u
xs3 b1 cmc ph_s ph_sb vdda vssa tgate wn=0.5u wp=1u
xs4 b2 cmc ph_s ph_sb vdda vssa tgate wn=0.5u wp=1u
.ends cmfb_sc
