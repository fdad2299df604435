# Drawn pair: LVS refuses the schematic's estimated wire loads

**Seen:** `signoff run signoff/pair_core.toml --only lvs` fails before matching: "the schematic
holds ideal elements, which can't be drawn: xcmfb_o/cwc, xcmfb_e/cwc, cw_sgop, cw_sgon, cw_tpo
and 15 more".

**Cause:** ip/pair_core.sp carries the schematic's estimated wire loads as ideal capacitors
(cw_*: summing nodes 8 fF, odd top plates 4 fF, bottom plates 8 fF, outputs 15 fF), and
ip/cmfb_sc.sp one more (cwc, 6 fF on cmc). A drawn block loses its estimated wire loads: the
extraction replaces them.

**Fix (in part):** those capacitors leave the drawn block's schematic. cwc has left
ip/cmfb_sc.sp. With copies of the six schematics that drop only those lines (outside the
repository), LVS matched: 321 devices and 178 nets, "Circuits match uniquely", DRC clean (that
layout version); with the netlists of the replica and RC change and the cw_* lines dropped from a
copy of ip/pair_core.sp, 404 devices a side, "Circuits match uniquely". Open: the 18 cw_* lines
of ip/pair_core.sp; until they leave it, signoff/pair_core.toml's lvs, pex and settle_full cannot
pass on the tree (`make layout` names them and draws the rest).
