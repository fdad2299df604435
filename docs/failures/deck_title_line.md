# benches: first comment line is not the title

Seen: startup and startup_hold failed with "Unable to find definition of model: startup".
Cause: the title was written after comment lines; ngspice takes the first line as the title,
so the later title line was read as an instance.
Fix: the first line of each deck is its title comment.
