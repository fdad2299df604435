# Drawn pair: a device of the netlist left undrawn, and a well tie port off its tie

**Seen:** after the OTA, CMFB and bootstrap netlists gained devices (rppd and rhigh resistors,
MIM decaps, the feedforward replica, xmgk) and layout/pair_core.py drew them, the first
`signoff run` (drc, lvs) on a private copy of the schematics without the ideal wire loads gave:
- LVS: 110 sg13_lv_pmos in the layout, 111 in the schematic; port pdb_e lacked one PMOS gate,
  vbcmo and vbcme unmatched (one PMOS source/drain short on each).
- LVS: a well of 8 PMOS bodies unconnected to vdda (CMFB_e), 17 PMOS bodies missing on vdda.
- DRC M1.d (Metal1 area) twice, at the two CMFBs.

**Cause:**
- ip/pair_core.sp had gained xvbh (OTA_e's vbcm held at OTA_o's in power-down); the top level
  draws the blocks it knows and skipped a device that none of them holds, without a word.
- The CMFB cell grew to the right for its refresh-level RC (resistor and two decaps); its well
  tie still spans only the tgate rows, but its port was given the whole new cell width, so the
  top level put the tie's via stack beside the tie, on bare Metal1: the well floated, and the
  lone Metal1 pad was under the minimum area.

**Fix:** xvbh is drawn in the br cell's well (its PMOS row); check_drawn in layout/pair_core.py
stops the script on any pair_core device that no block draws (ideal capacitors are named and
skipped: LVS refuses them). The well tie port spans the rows' width (w_tie). The next run of the
same command: DRC clean, LVS "Circuits match uniquely", 404 devices a side.
