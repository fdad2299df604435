* tgate: CMOS transmission gate for nodes near a rail (reference and supply-side switches).
* a b: the switched nodes; en/enb: gate drive from a drv cell (0/vddd); sized by parameters.
* Junction areas: one finger, diffusion 0.29 um long on each side of the gate.
* For switches near 0.6 V use bootsw: there Vthn + |Vthp| approaches the supply (review R3).
.subckt tgate a b en enb vdda vssa wn=1u wp=2u
* NMOS half: Lmin for the lowest on-resistance per gate capacitance.
xmn a en b vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.29u} ad={wn*0.29u} ps={2*(wn+0.29u)} pd={2*(wn+0.29u)}
* PMOS half: twice the NMOS width for about equal conductance (hole mobility about half).
xmp a enb b vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*(wp+0.29u)} pd={2*(wp+0.29u)}
.ends tgate
