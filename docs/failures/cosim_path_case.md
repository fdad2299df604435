# Co-simulation: the logic's build not found in a run folder whose path has capitals

**Seen:** a whole-converter segment run in a folder whose path held a capital letter printed
"Unable to open input file" for the Icarus build named in the d_cosim model's sim_args, then
"mismatched XSPICE/co-simulator counts 65/0", and ran to its end with every logic output at 0 V:
no phase moved, so the run timed a converter without its clock phases.

**Cause:** ngspice lowers the case of a deck's text as it reads it, the string parameters of a
.model line included, so an absolute path with capitals names a file that does not exist.

**Fix:** benches/adc_run.py links build/logic/ossrac_cosim.vvp into each run folder and gives
d_cosim the bare name `ossrac_cosim.vvp` (each run starts in its own folder); it fails at once if
the build is missing or the harness no longer names it. benches/cosim_smoke.sp still names
`$ROOT/build/logic/ossrac_cosim.vvp`, so the project's root must have a path in lower case for
that deck (CI's clone does).
