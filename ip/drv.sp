* drv: switch-line driver from the logic's dac_bridge to a switch line (out) and its complement
* (outb). in is a 0/vddd level. out = in after two inverters, outb = in after one inverter
* of the same output size, so the complement leads by one small-inverter delay (about 15 ps),
* well under the one-tick non-overlap of the phases.
* n: output inverter width multiplier (NMOS 0.5 um x n, PMOS 1.0 um x n). n = 4 drives about
* 100 fF of switch gates with an edge near 100 ps at tt (a bootsw gate input is about 15 fF).
.subckt drv in out outb vddd vssa n=4
* first inverter: small, one unit, only loads the output inverter of out
xmp1 x in vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn1 x in vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* output inverter of out: n units
xmp2 out x vddd vddd sg13_lv_pmos w={n*1u} l=0.13u as={n*0.29p} ad={n*0.29p} ps={2*(n*1u+0.29u)} pd={2*(n*1u+0.29u)}
xmn2 out x vssa vssa sg13_lv_nmos w={n*0.5u} l=0.13u as={n*0.145p} ad={n*0.145p} ps={2*(n*0.5u+0.29u)} pd={2*(n*0.5u+0.29u)}
* output inverter of outb: n units, driven straight from in
xmp3 outb in vddd vddd sg13_lv_pmos w={n*1u} l=0.13u as={n*0.29p} ad={n*0.29p} ps={2*(n*1u+0.29u)} pd={2*(n*1u+0.29u)}
xmn3 outb in vssa vssa sg13_lv_nmos w={n*0.5u} l=0.13u as={n*0.145p} ad={n*0.145p} ps={2*(n*0.5u+0.29u)} pd={2*(n*0.5u+0.29u)}
* estimated wire load of each line: 20 um of Metal2 at about 0.1 fF/um, each end
cwo out vssa 2f
cwb outb vssa 2f
.ends drv
