# Drawn pair: 15 mV residue offset after extraction

**Seen:** benches/pair_settle.sp on the first extracted pair at tt: every stage-1 residue sat
about 15 mV (differential) low: 0.304 V for 0.32 V, -0.334 V for -0.32 V, 0.074 V for 0.09 V;
the schematic gave 0.3201, -0.3201 and 0.0899 V. With -0.334 V the output swing left the 0.44 V
floor and err_full_mv read 1.40 (limit 1.0).

**Cause:** the extracted netlist put 4.2 fF between tno and sa_o but 0.1 fF between tpo and sa_o
(and 3.2/0.1 fF for tne/tpe and sa_e). In the first floorplan the top-plate switch cells sat
below the channel; their port runs on Metal4 went up 40 um to the summing-node tracks at the
channel's top, 0.21 um beside the run of the sa line. When sa falls (1.2 V) about 5 fC lands on
one top plate only: 7.7 mV at the summing node, twice that at the output.

**Fix:** the top-plate switch cells (x_o, x_e, sa_o, sa_e) moved to the row above the channel,
beside the arrays and OTAs they join, so their summing-node runs are a few um long; runs of the
summing nodes keep 1.5 um from any other net's run (QUIET_SPACE), and their channel tracks have
vssa shield tracks either side. Extracted again: tno-sa_o and tpo-sa_o both under 0.2 fF, and
the settled run's residues 0.31997, -0.31994, 0.0898 and -0.0900 V at tt.
