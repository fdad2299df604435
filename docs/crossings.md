# Crossings: each block's shortest bench at four corners beyond the sign-off three

The sign-off corners (tt, slow_cold, fast_hot) move transistors, supply, temperature and passives
together. The crossings pull them apart (crossings/ossrac_crossings.toml):

| corner | transistors | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.26 V | -20 C | wcs |
| ff_hot_lv | ff | 1.14 V | 85 C | bcs |
| ss_bcs | ss | 1.14 V | -20 C | bcs |
| ff_wcs | ff | 1.26 V | 85 C | wcs |

`make crossings` (mk/crossings.mk, outside CI) runs each block's shortest bench once at each
corner with `signoff sim crossings/ossrac_crossings.toml BENCH --corner C` and writes the table
docs/crossings_table.md from the logs (scripts/crossings_table.py, generated: do not edit). All
figures are from the schematic. The table holds the last run of each bench named below; a bench
not named there was not run at the crossings.

## Runs and results

One `make crossings` run of commit e6e7c6f (all nine benches, about 50 minutes on one or two
cores beside other runs; logs in build/crossings/, not committed). Every row is met at all four
corners except ota_headroom at two:

- startup, startup_hold, stab, noise, decide (decision_time 1.17 to 1.48 ns, decision_agree 0),
  flash (flash_bits 0): met at all four corners.
- settle (schematic, benches/settle_run.py): settle_full 0.0102 to 0.0402 mV, settle_half 0.116 to
  0.330 mV (at most 1 mV): met at all four; the worst half-rate figure of the three sign-off
  corners, 0.856 mV at slow_cold, is not crossed here.
- ron (switch_spread, at most 300 ohm): 429.5 ohm at ss_bcs with the one-unit boost cap in an
  earlier run. Mended: the boost cap of ip/bootsw.sp is one 7 x 12 um MIM plate
  (docs/failures/bootstrap_boost_bcs.md); then 33.70 / 40.36 / 86.48 / 19.93 ohm at ss_cold_hv /
  ff_hot_lv / ss_bcs / ff_wcs, and with the bench's current started after the switch closes
  (benches/ron.sp; ron run again at the four corners after the make crossings run, its logs
  replaced) 24.66 / 28.02 / 50.92 / 15.70 ohm. The case stays as the row switch_spread at the
  crossings.
- ota_margins (ota_headroom, at least 0 mV): met at ss_cold_hv (9.78 mV) and ff_wcs (31.28 mV);
  missed at ff_hot_lv (-18.74 mV) and ss_bcs (-2.20 mV). At ff_hot_lv the PMOS cascodes (xm5,
  xm6, -18.7 mV) and loads (xm8, xm8f, +19.7 and +18.6 mV) together need about 1 mV more than the
  0.38 V left between the swing's top (0.76 V) and the 1.14 V supply: two PMOS Vdsat at 85 C do
  not fit there with the margin the bench asks of each. The constant-gm bias on its rppd
  resistor giving more current with bcs resistors is a likely second part (not run apart). At
  ss_bcs which device sets the figure was not read. Not mended: the cure (wider PMOS loads and
  cascodes, and the feedforward replica that copies them) changes the OTA, every bench that uses
  it and the drawn pair. Listed in signoff/pending (crossings_run).
