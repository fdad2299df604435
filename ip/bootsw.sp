* bootsw: bootstrapped NMOS switch (constant gate overdrive) for the input sampling and every
* switch near 0.6 V (review R3: at 1.14 V and -20 C a transmission gate barely conducts there).
* a: the driving side, whose voltage the gate tracks; b: the switched load. en/enb from a drv.
* Off (en low): cb is grounded and ct charged to vdda, so the boost cap holds vdda; g is grounded.
* On (en high): gp is pulled to cb, mon joins ct to g, g lifts mb, which joins cb to a,
* so g = va + vdda (less charge sharing with g's own capacitance). No oxide sees more than vdda
* across gate and channel; mon, mcp and mgu sit in the floating well ct.
* w: switch width. Cb: one MIM plate 7.0 x 12.0 um (128 fF typical, 115 fF at the kit's bcs
* corner, 0.9x), about 6x the gate node's own capacitance Cp (about 21 fF for w = 4 um: the gates
* of the switch, mb, mcp and mgu, the drains of mon and mo1), so g - a = Cb/(Cb + Cp) vdda, 0.85 vdda
* (ngspice, schematic, docs/failures/bootstrap_boost_bcs.md). One 7 x 7 um unit (75 fF) gave
* 0.76 vdda at ss, -20 C, bcs caps, and switch_spread 429.5 ohm there (limit 300).
.subckt bootsw a b en enb vdda vssa w=4u
* the switch: Lmin for the least charge injection per conductance
xmsw a g b vssa sg13_lv_nmos w={w} l=0.13u as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)}
* boost capacitor, MIM: the top plate (first terminal) is ct. 7 um wide as the unit (the cell's
* pitch), 12 um long: the boost of bootsw2 (two units over two switch gates) with one gate, and
* switch_spread 86 ohm at ss_bcs; the cell grows 5 um taller, the pair no wider
xcb ct cb cap_cmim w=7.0e-6 l=12.0e-6
* off: cb to ground, ct to vdda: they restore the charge Cp took (Cb loses about 0.15 vdda) well
* within one tick (6.25 ns at full rate: ct - cb back to vdda within 1 mV at slow_cold)
xm1 cb enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* off: ct to vdda, PMOS gated by g (low when off, ct when on), body on ct
xmcp ct g vdda ct sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* on: ct to g through a PMOS whose gate gp follows cb, so |Vgs| = vdda at most
xmon g gp ct ct sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
* gp up to ct while off (gated by g), down to cb while on (gated by en)
xmgu gp g ct ct sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgd gp en cb vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* gp up at turn-off, as soon as enb rises: otherwise gp floats from en's fall (mgd off) until
* g has fallen a VT below ct (mgu on), held only by mon's gate capacitance, and mon keeps ct
* joined to g against mo1/mo2 meanwhile. With gp floating, ngspice's Newton iteration threw
* the cell's nodes to tens of volts at a turn-off and the run stopped ('timestep too small',
* review R16, docs/failures/vrefp_timestep.md). It takes gp to vdda - VT, mgu then to ct.
* Off while the switch is on (gate 0, gp at va, no oxide above vdda) and when off (gp = vdda).
* Minimum width: it meets mgd for one drv inverter delay (about 20 ps) at turn-off.
xmgk gp enb vdda vssa sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* on: cb to the input a, gated by g (bootstrapped itself)
xmb cb g a vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* off: g to ground through a cascode held at vdda, so no drain sees more than vdda
xmo1 g vdda gx vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmo2 gx enb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends bootsw
