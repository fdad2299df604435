# Drawn pair: DRC errors of the first assembly

**Seen:** the kit's KLayout deck (through `signoff run signoff/pair_core.toml --only drc`) on the
first drawings of layout/pair_core.py:
- M3.d (Metal3 area 0.144 um2): a channel track with a single drop is one via pad long, 0.29 x
  0.29 um (the OTA cell's tracks span their drops only, so a gate net with one device gave three).
- M4.d (Metal4 area): the Via4/Via3 stack where an array's TopMetal-fed Metal5 bus lands on its
  channel track left a bare 0.29 x 0.29 um Metal4 pad.
- TM1.b (TopMetal1 space 1.64 um): the right dummy column's TopMetal1 stub of the capacitor array
  came within 1.64 um of the CMFB cell's cap plates placed 1.6 um beside the array.
- M4.e (Metal4 space 0.24 um beside a line wider than 0.195 um over a parallel run of 1 um):
  two port runs (0.29 um wide) placed 0.22 um apart.
- Pin.f_M3 (Metal3 must enclose the pin shape): a port label put 0.3 um from the end of a track
  that was only 0.6 um long.

**Cause:** the rules' minimum areas and TopMetal1's wide spacing, which the cells alone (each
clean on its own) do not see.

**Fix:** layout/draw.py Channel.finish draws every track at least 0.6 um long; the bus landings
take a 1 x 2 Via4, so the Metal4 pad is 0.29 x 0.7 um; blocks beside an array keep 3.6 um from it;
port runs keep 0.25 um from other Metal4; labels sit at the middle of their track.
The deck then reported no violation (same command, layout of this version).
