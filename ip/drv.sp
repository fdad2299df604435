* drv: switch-line driver from the logic's dac_bridge to a switch line (out) and its complement
* (outb). in is a 0/vddd level. outb = in after one inverter, out = outb after a second one of
* the same size, so out trails outb by one inverter delay (about 20 ps), well under the one-tick
* non-overlap of the phases. Two inverters and no more: the converter holds about sixty of these,
* and every device costs simulation time.
* n: output inverter width multiplier (NMOS 0.5 um x n, PMOS 1.0 um x n). n = 4 drives about
* 100 fF of switch gates with an edge near 100 ps at tt (a bootsw gate input is about 15 fF).
.subckt drv in out outb vddd vssa n=4
* outb: n units, driven from the logic's bridge
xmp1 outb in vddd vddd sg13_lv_pmos w={n*1u} l=0.13u as={n*0.29p} ad={n*0.29p} ps={2*(n*1u+0.29u)} pd={2*(n*1u+0.29u)}
xmn1 outb in vssa vssa sg13_lv_nmos w={n*0.5u} l=0.13u as={n*0.145p} ad={n*0.145p} ps={2*(n*0.5u+0.29u)} pd={2*(n*0.5u+0.29u)}
* out: n units, driven from outb
xmp2 out outb vddd vddd sg13_lv_pmos w={n*1u} l=0.13u as={n*0.29p} ad={n*0.29p} ps={2*(n*1u+0.29u)} pd={2*(n*1u+0.29u)}
xmn2 out outb vssa vssa sg13_lv_nmos w={n*0.5u} l=0.13u as={n*0.145p} ad={n*0.145p} ps={2*(n*0.5u+0.29u)} pd={2*(n*0.5u+0.29u)}
* estimated wire load of each line: 20 um of Metal2 at about 0.1 fF/um, each end
cwo out vssa 2f
cwb outb vssa 2f
.ends drv
