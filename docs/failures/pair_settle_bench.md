# pair_settle: stops at vrefp, and a reference taken before the CM had settled

**Seen (benches/pair_settle.sp, first versions):**
- Schematic at tt, largest step 20 ns in the stretched run: 'timestep too small' at vrefp at
  11.04 us of the stretched run (in a quiet part of a tick, with the p-side bottom plates sampled
  at 0.76 V = vrefp). With 2 ns in both runs the same deck finished (err_full_mv 0.0062).
- Extracted pair at tt, reltol 1e-3: the real-time run stopped at 0.245 us, 'timestep too small'
  at vrefp. `.option rshunt=1e10` let it finish but shifted the stretched run's output CM by
  34 mV against the real one (1e10 Ohm from every node leaks the floating plates over 20-times
  longer ticks), so it is no aid here. reltol 1e-4 finished at tt and fast_hot; at slow_cold the
  stretched run still stopped (8.1 us) with the ladder (ip/refnet.sp) on the references.
- With six warm-up conversions the OTA outputs' CM was 0.53 to 0.57 V through the measured
  conversions at tt (each CMFB takes about a tenth of the CM error a conversion), so the -0.32 V
  residue put one output near 0.38 V, under the 0.44 V swing floor. Presetting cmc with .ic to
  tt's vbcm made it worse (CM 0.44 V at tt, 0.42 V at slow_cold).

**Cause:** the stops are the open 'timestep too small' at vrefp of docs/failures/vrefp_timestep.md
(not found); the CM is the CMFB's slow convergence from the all-zero start, a bench matter.

**Fix (bench):** one setting for both runs: gear, reltol 1e-4, largest step 2 ns; the ladder left
out (the pair takes only vrefp, vrefn and vcm; the taps feed the sub-ADCs, not in this bench);
bench decaps of 0.6 pF on vrefp, vrefn and vcm; 18 warm-up conversions in both runs. Then at tt
(extracted) the output CM was 0.599 to 0.606 V in both runs (cm_gap_mv 0.64) and both runs
finished; at slow_cold (extracted) CM 0.583 to 0.590 V, cm_gap_mv 0.97, both runs finished.
A later slow_cold run (another layout version) stopped in its stretched run at 22.0 us (vrefp,
5 ns after the DAC switches open at tick 16, a bottom plate left floating at vrefp for a
stretched tick); the next layout version finished. gmin 1e-10 against the default 1e-12 on one
layout at slow_cold printed the same figures to every digit (err_full_mv 1.0842): no aid is
kept, but this stop can come back with any change of the circuit.

## The stretched reference was not an equal state at fast_hot

**Seen:** benches/pair_settle.sp on the extracted pair (first layout), fast_hot: OTA_o's output
CM 0.631 V in the real-time run and 0.590 V in the reference run at the same instants
(cm_gap_mv 41.5); at tt 0.64 mV, at slow_cold 0.97 mV.

**Cause:** the reference stretched every tick 20 times, warm-up included: 50 us of run against
2.5 us, and at 85 C the floating plates and held nodes leak over the long ticks, so the
reference started each measured conversion from another state (design review R14).

**Fix (bench):** the reference is the same run as the real one, with the clock stalled just
before each measured instant: the run is stopped 3 ns before it, every stimulus source (the
phase lines' pulses, the DAC selects' and the inputs' PWLs) is delayed by 25 ns four times
(`alter`, then `resume`), so the amplify phase being measured lasts about 0.1 us longer while
everything before it is as in the real run. No line moves during the 31 ns before either
measured instant, so each source holds its value through the stall. cm_gap_mv is printed as
before; the reference run must reach its end, or no figure is printed.
First versions of this reference: `@$src[pulse]` read a variable's list index, not the source
(the name must be written `@{$src}[pulse]`); and vectors made before a run are not seen in the
run's own plot once it has started (tran2), so the check that the run reached its end read an
absent vector: ngspice warned and signoff voided all three runs. The run's vectors are now made
after its first stop. On the extracted pair (this layout version) the reference gave cm_gap_mv
10.8 (tt), 14.8 (slow_cold), 5.2 (fast_hot), schematic tt 0.56: the extracted pair's output CM
still moves during a longer amplify phase (docs/failures/pair_layout_load.md).
