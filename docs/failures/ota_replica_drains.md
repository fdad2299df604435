# ota_tel: output CM off vcm because the vbcm replica sat at other voltages (R13)

Seen: the design review's chain runs (fast_hot) gave out CM = 0.6 + 0.77 (in CM - 0.6) + 12.9 mV a
stage, and -23 mV at stage 6 at slow_cold. The OTA alone at its CMFB steady state (operating point,
cmc = vbcm + output CM - vcm, inputs at vcmi; the ota_margins servo) put the output CM at +4 mV
(tt), -10 mV (slow_cold) and +20 mV (fast_hot) from vcm.

Cause: vbcm came from a replica finger whose load gate was its own cascode drain (vbcm = rd), so
rd sat at 0.64 to 0.83 V instead of the output CM, and its NMOS cascode (no booster) put the input
finger's drain rx at 0.18 V (slow_cold) to 0.44 V (fast_hot) against 0.31 V and 0.22 V at the main
branch's x. With L = 0.3 um the input finger's current moves several per cent with that Vds, and
the replica's PMOS cascode left saturation at fast_hot (Vds - Vdsat = -90 mV). Every mV of error
in vbcm is a mV of output CM, since the SC CMFB holds cmc - vbcm = output CM - vcm.

Fix (ip/ota_tel.sp): the replica's cascode is regulated by a copy of the main booster (rx = x), and
a small error amp (NMOS pair in weak inversion, tail from vcmi, mirror at the load's current
density) drives vbcm until rd = vcm; rd goes to vcm through about 20 kOhm so the loop has one
dominant pole (vbcm, one MIM unit): loop gain about 32 dB, margin 67 to 78 deg at the three
corners (open-loop check, schematic, outside the benches). ota_tel gained a port vcm for this.
The same operating point now puts the output CM 0.1 to 0.6 mV from vcm at tt, slow_cold and
fast_hot (ota_margins with vcmo = 0.6 V). The chain's own figure (benches/chain_cm.sp) is not
measured yet: that run stops with 'timestep too small' (docs/failures/chain_cm_timestep.md).
Still open then: in transient runs of the pair the output CM sat well off vcm although the
operating point put it within 0.6 mV (benches/wake_cm.sp at tt: OTA_e +15 mV after 7 full-rate
conversions, OTA_o about +33 mV at the end of 10 half-rate conversions, both still settling).
Causes and a first fix: docs/failures/ota_switched_cm.md.
