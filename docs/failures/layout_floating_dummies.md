# Drawn pair: dummy units and array shields left floating

**Seen:** in the first extraction of the drawn pair (`signoff extract`, Magic, capacitance only),
unnamed nets net_*_m4 coupled 2 to 4 fF to single bottom plates and top plates of the arrays.
LVS still matched: a dummy cap with both plates on one floating net is a shorted dummy, which LVS
drops.

**Cause:** each column of an array has a Metal4 line under it that joins the dummies' plates at
its ends; only the first column's line and the sheet under the buses were taken down to vssa, so
the lines of the other columns, and the dummies on them, floated.

**Fix:** every column's line runs down to the channel's first vssa track (join_array in
layout/pair_core.py); the extracted netlist of the next run had no net outside the schematic's.
