# Run times (review R10)

Measured on this project's 8-core machine, ngspice 45 with one thread a run, schematic netlists.
Each line names the run; none of these is a CI run.

| run | simulated | wall time | notes |
|---|---|---|---|
| short benches (stab, startup, startup_hold, noise, ota_margins, ron, decide, flash, logic) at one corner | - | 5 to 30 s each | `signoff sim ... --corner C` |
| settle, one corner (benches/settle_run.py: the full-rate and the half-rate pair as two decks side by side, each a real-time run and a run with the counted conversions' ticks 4 times longer, warm-up at the real tick in both) | full 1.45 + 3.40 us, half 2.0 + 5.6 us | 4.1 min at tt, 4.0 and 4.6 min at slow_cold (two runs), 3.8 min at fast_hot (`signoff sim`, with 3 to 5 other ngspice runs on the machine); the wall time is the longer deck's CPU time | ngspice CPU s (full + half deck): 244 + 218 at tt, 237 + 239 and 274 + 262 at slow_cold, 226 + 206 at fast_hot, about 7.5 CPU minutes a corner; time points: full 7,000 + 10,200, half 6,500 + 10,800. The one-deck bench before (both pairs, stretch 20) took 16 to 19 CPU minutes a corner and reached signoff's 30-minute time-out in the CI run of 568b4f2 |
| one pair (stage_pair, about 450 transistors) with its phases from pulse sources | 0.3 us | 45 to 110 s, with tmax 2 ns to 0.2 ns, reltol 1e-3 | 6 to 13 time points a ns |
| whole converter with its logic (about 1,400 transistors), first run at tt, one ngspice run | 0.96 us before it stopped | 4.75 min | about 5 min a simulated us: a 128-sample record (14.3 us) would take over an hour in one run |
| convert_full at tt in 4 segments side by side (benches/convert_seg.py), 47 conversions each | 4.7 us each | 31 min for the bench, 84 core-minutes, with about 10 runs sharing 8 cores | the run before the even-OTA polarity fix; two segments stopped early |
| one convert_full segment at tt after the fix, gear, reltol 1e-3, largest step 2 ns | 4.7 us | about 27 min with about 11 runs sharing 8 cores | finished; the other three segments of that run stopped |
| convert_full at tt, after the fix, with each stopped segment run again (benches/convert_seg.py) | 4 x 4.7 us, three segments twice | 37 min for the bench, with 8 to 9 runs sharing 8 cores | finished: SNDR 48.94 dB, SFDR 58.96 dB |
| power at tt, `signoff sim signoff/ossrac.toml power --corner tt` (benches/power.py: two runs side by side, full: power-on at full rate then half; half: power-on at half rate then full; NS = 3, trtol 1) | 5.9 us and 4.2 us | 35.5 min for the bench; ngspice CPU about 2,125 s (run full, 360 core-s a us) and 1,303 s (run half, 310 core-s a us), 3,432 s in all, with 5 to 7 other ngspice runs sharing 8 cores | finished: 1.0969 mW, 0.5585 mW, ratio 0.5092, 0 codes off (docs/failures/valid_cm_settling.md) |
| convert_full at tt, commit 1beafc2, `signoff sim signoff/ossrac.toml convert_full --corner tt` (four segments side by side, trtol 1) | 4 x about 6 us | 68.6 min for the bench (its time-out is 90 min), 11,515 CPU s (192 CPU minutes), with 4 to 16 other ngspice runs on the 8 cores | finished: SNDR 49.075 dB, SFDR 57.82 dB |
| the same from a copy at trtol 7 (`set xtrtol=7`) | 4 x about 6 us | 50.3 min, 6,967 CPU s | segment 0 stopped at 5.20387 us ('timestep too small'); a continuous run of the same stimulus stopped at the same time (1,516 CPU s) (docs/failures/vrefp_timestep.md) |
| settle, one corner, after the half-rate phase change (`signoff sim ... settle --corner C`) | as above | - | ngspice CPU s (full + half deck): 277 + 365 at slow_cold, 278 + 367 at tt, 283 + 367 at fast_hot, with 8 to 20 other ngspice runs on the machine |
| thresholds at trtol 7, one corner without samples (`--samples 0`) | 25.45 us | under 17 min wall each at fast_hot and slow_cold, with about 12 other runs | finished at both (at trtol 1 it stops at fast_hot at 1.21 us); at tt with its 8 samples, 9 runs, all finished |
| convert_full at tt as one continuous run (--segments 1, trtol 1, commit 753999d: the full-rate circuit and logic of e6e7c6f, whose changes after it act at half rate or in benches only) | 15.6 us | 2 h 52 min wall, of which about 32 min held stopped (SIGSTOP) to leave the cores to a CI run; 6,320.7 CPU s (105 CPU minutes) | finished: SNDR 49.075 dB, SFDR 57.82 dB. Against the four-segment record of the CI run of e6e7c6f (49.109 dB, SFDR 58.30 dB): 1 code of 128 differs, by 1 LSB, 0.034 dB of SNDR; against the four-segment record of 1beafc2 (old bootstrap cap): no code differs. The segmented record equals the continuous one within the 0.2 dB asked (review R17) |
| convert_half at slow_cold, commit d59e47d (schematic, input hold), `python3 benches/convert_seg.py --mode half --count 64 --bin 29 --segments 4 --corners slow_cold` with signoff's slow_cold header and netlist (signoff's configuration runs the records at tt only) | 4 x 5.5 us | 34.1 min for the bench, 7,450 CPU s (ngspice 1,844 to 1,888 s a segment), with 4 to 10 other ngspice runs on the 8 cores | finished: SNDR 47.170 dB, SFDR 54.44 dB, codes 7 to 248 |

## One full-rate segment at tt, before and after each change (review R17)

A benchmark, not a timed test: the same deck each time, benches/convert_seg.py's full-rate
segment (input at bin 61, phase 0) simulated for 1.5 us from power-on at tt, one ngspice run on
one thread with nothing else changed; the figure is ngspice's own CPU time (user time of the run,
from /usr/bin/time -v; system time under 1 s), divided by the simulated time. Runs made outside
the repository on snapshots of the cells' netlist.

| circuit | integration | solver | result | CPU s | core-s a simulated us | time points |
|---|---|---|---|---|---|---|
| commit 0ffc392 (before the R16 fix) | gear, reltol 1e-3, trtol 1 (ngspice's default with XSPICE devices) | Sparse | finished | 604.5 | 403 | 16,493 |
| commit 0ffc392 | as above, `set xtrtol=7` | Sparse | stopped at 211 ns ('timestep too small') | - | - | - |
| commit 0ffc392 | as above, `set xtrtol=7` | KLU | stopped at 711 ns (singular matrix at xadc.xp1.xcore.bfop, then 'timestep too small') | - | - | - |
| with xmgk in bootsw/bootsw2 (R16 fix), the R13 OTA and the reference decaps | trtol 1 | Sparse | finished | 584.9 | 390 | 16,269 |
| the same | `set xtrtol=7` (trtol 7) | Sparse | finished | 379.2 | 253 | 9,487 |
| the same (benches/adc_run.py's setting) | `set xtrtol=7` | KLU | finished | 337.7 | 225 | 9,479 |
| the tree of 63fe2ff, schematic pair_core (`--schematic` netlists), adc_run.py's setting | trtol 1 | KLU | finished | 702.6 | 468 | 16,748 |
| the same deck with the extracted pair_core in all three pairs (signoff/ossrac.toml with the drawn pair's `[[cell]]` entry in a working copy, Magic, capacitance only) | trtol 1 | KLU | finished | 974.5 | 650 | 16,641 |

So trtol 7 takes 1.54 times less CPU than trtol 1 on this segment, and KLU 1.12 times less again:
1.73 times in all. The R16 fix itself changed little at trtol 1 (390 against 403 core-s a us).
Whether a whole record gives the same SNDR at trtol 1 and trtol 7 (within 0.2 dB) was not run:
it needs a second record of about 110 core-minutes at trtol 1 (signoff/pending).

The last two rows (seg0 folders that `signoff sim signoff/ossrac.toml convert_full --corner tt`
wrote, with and without `--schematic`, stopped once written; tstop 1.5 us; the two runs side by
side with 3 to 4 other ngspice runs on the machine): the extracted pair costs 1.39 times the
schematic's CPU for the same number of time points, so the time goes into the larger matrix
(2,704 wiring capacitors a pair), not into more steps. Scaled by that factor, the
whole-converter runs of a CI run (convert_full about 192 CPU minutes, convert_half about 96,
power about 57 a corner) would take about 180 CPU minutes more, and convert_full, which ended
after 74 minutes against its 100-minute time-out in the CI run of e6e7c6f, would reach it (an
estimate from one segment's 1.5 us, not a run). So signoff/ossrac.toml keeps the schematic pair
for now (signoff/pending, layout_in_ossrac).

Where CI's time goes: see the last section (the whole .ci/run): the whole-converter transients
(the convert records and the power bench's runs) take nearly all of it.

## Where a segment's time goes, and the master clock's share (trtol 1)

Runs: copies of segment 0 of `signoff sim signoff/ossrac.toml convert_full --corner tt` (commit
63fe2ff, schematic, trtol 1 as committed), cut to 1.5 us, one ngspice thread each, with 4 to 7
other ngspice runs on the 8 cores; `rusage everything` after the transient; outside the
repository. Only the bench's master clock differs between them.

| master clock into the logic | time points (accepted + rejected) | Newton iterations | ngspice CPU s | notes |
|---|---|---|---|---|
| as committed: a 0/vddd pulse, 200 ps edges, 50 % duty, through the adc_bridge | 20,676 (16,749 + 3,814) | 63,932 | 621 | matrix load (the devices' evaluation) 561 s of 619 s of analysis: 8.8 ms an iteration |
| a pulse 100 ps high (all four corners within 500 ps of the rising edge) | 19,386 | 60,108 | 658 | 6 % fewer points |
| a sawtooth: the fast edge falls, through a digital inverter, the slow edge rises over 6.05 ns (two breakpoints a period, both at the active edge) | 18,990 | 57,702 | 652 | 8 % fewer points; the CPU seconds are within the load's spread |
| a digital source (XSPICE d_source, edges at the times the adc_bridge had seen them), no analog clock | 11,341 | 40,877 | 430 | 31 % less CPU; the co-simulation shim prints "Error: time reversal ... in Icarus Shim VPI" (124 times) |

Of the committed deck's time points, about a quarter fall in the 375 ps after the clock's falling
edge (in the tick's phase: 3,200 of 13,400 after 0.3 us), where nothing of the converter switches
(the logic takes rising edges only): each of the pulse's corners is a breakpoint, after which
ngspice cuts the step to a tenth and lowers the integration order. The digital source removes all
four corners a period, and with them 45 % of the time points.

Its cost: with no analog edge before it, ngspice reaches a clock event with a long step; when that
step is rejected it goes back before the event, which the Icarus simulation has already taken,
and the shim reports it (526 times in a whole 6.0 us segment). Segment 0 run to its end with the
digital clock (1,920 CPU s, 48,446 time points) gave codes of which 7 of 32 differ by 1 LSB from
segment 0 of the CI run of e6e7c6f (same circuit and stimulus, analog clock), and with them in
place of that segment's codes the 128-sample record gives 49.128 dB against 49.109 dB (SFDR 59.57
against 58.30 dB). It is not taken in: a whole record at every corner with it was not run, and the
shim's error, which the converter's runs read as a stop, would have to be shown harmless first.

## The whole .ci/run on a clean clone

Each run: .ci/run with HOME an empty new folder, in a fresh clone, under /usr/bin/time -v, on this
project's 8-core machine; CPU minutes are user + system time of the whole run (every ngspice
included). Other work shared the machine during the first four runs (up to 6 further ngspice runs
in the first two; the third and fourth: below), none during the run of 8de40a8.

| commit | simulator setting | CPU minutes | wall time | verdict |
|---|---|---|---|---|
| 8bf5061 | trtol 7 in the converter's decks (`set xtrtol=7`), no aid | 300.9 (18,005.7 s user + 46.3 s system) | 44.6 min | SIGNOFF FAIL: the power run, thresholds at slow_cold and settle at tt stopped ('timestep too small', R16), rows not on the pending list |
| 568b4f2 | trtol 1 in every transient deck | 438.5 (26,238.4 s user + 69.1 s system) | 86.6 min | SIGNOFF FAIL: settle hit signoff's 30-minute time-out at every corner and power its 60-minute one; thresholds at fast_hot stopped (R16); the power and threshold rows had no pending row (the list was corrected after this run, not run again) |
| e6e7c6f | trtol 1 in every transient deck but thresholds (trtol 7); the two configurations' runs side by side; time-outs of convert and power 100 min | 519.1 (31,080.8 s user + 66.8 s system) | 74.2 min | SIGNOFF OPEN (ossrac: every failing row on signoff/pending), SIGNOFF PASS (pair_core); .ci/run exit 0 |
| 8191f67 | as e6e7c6f; the half-rate input hold in pair_core | 602.9 (36,088.6 s user + 83.5 s system) | 82.2 min | SIGNOFF OPEN (ossrac: every failing row on signoff/pending), SIGNOFF PASS (pair_core); .ci/run exit 0 |
| 8de40a8 | as 8191f67 (documents changed since; the same circuit, benches and logic) | 727.1 (43,518.9 s user + 104.8 s system) | 97.7 min | SIGNOFF OPEN (ossrac: every failing row on signoff/pending; all 44 rows' figures as in the run of 8191f67), SIGNOFF PASS (pair_core); .ci/run exit 0 |

In the run of 8191f67 nothing else ran on the machine but, for its first 10 minutes, one
convert_full record at slow_cold outside CI (four ngspice runs, stopped then to leave the cores to
CI); signoff/pair_core.toml ended after 30 minutes. In `signoff run signoff/ossrac.toml` (spec
check 4,914 s) the whole-converter runs ran side by side from its start with the short benches
and the nine threshold runs, at under half a core each for about 60 minutes: convert_half ended
after 65 minutes, power after 74 to 76 (ngspice 3,619 to 3,713 CPU s a corner), convert_full after
81 minutes (ngspice 2,660 to 2,690 CPU s a segment) against its 100-minute time-out, the run's
longest pole and nearer its time-out than in the run of e6e7c6f (74 minutes). 603 CPU minutes
against the plan's 240, with the records at tt alone (signoff/pending, ci_room).

In the run of 8de40a8 nothing else ran on the machine. The same decks took about 25 % more CPU
than in the run of 8191f67 (convert_full's ngspice 3,332 to 3,378 CPU s a segment, power 4,478
to 4,568 CPU s a corner, convert_half 1,939 to 1,976 a segment); the cause was not traced (steal
time under 0.1 %). convert_full ended 97.2 minutes after its start against its 100-minute
time-out, power after 86.6 to 89.5, convert_half after 72.5; the spec check took 5,830 s and
signoff/pair_core.toml 26.9 minutes. A run this near its time-out is not room (ci_room).

CI's own limit is 120 minutes a run. In the run of e6e7c6f other work shared the machine: `make
crossings` (one or two ngspice runs) for its first 32 minutes, one power run for its first 27
minutes, and one long convert run, held stopped (SIGSTOP) from the 33rd to the 64th minute and
running on the one idle core after that. Where the time went: `signoff run signoff/ossrac.toml`
took 74 minutes, its spec check 4,442 s; the 14 whole-converter transients (the convert_full and
convert_half records at tt, four segments each, and the power bench's two runs at each of the
three corners) ran side by side from its start, at about half a core each while the short benches
ran; convert_half ended after 59 minutes, power after 67 to 69 minutes (tt, fast_hot, slow_cold)
and convert_full after 74 minutes, against their 100-minute time-outs (with the 60 and 90
minutes of before, power and convert_full would have been stopped). signoff/pair_core.toml ran
beside it (its spec check 1,393 s) and ended first. So this is not yet a run with the room the
aim asks for: 519 CPU minutes against the plan's 240 and the 300 allowed with the corners'
records, which are not in it (about 570 CPU minutes more at trtol 1); on a 2-core machine it
would take over four hours. What would bring it back: trtol 7 for the whole converter (a record
stops there, R16; about 1.5 times less CPU on a segment), a shorter power-on (26 of each
full-rate segment's 60 conversions are the preset, the CM hold and the fill), and the corners'
records outside CI as make targets with their results recorded.
