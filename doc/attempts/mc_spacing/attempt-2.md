# mc_spacing, attempt 2

## Change

Attempt 1 gained its spacing from a larger MN1 gate, but at a lower V_READ and with MN2 at 8/6, which slowed the read past the pattern's read window and cut the body gain. The sweep of pausense size held MN1 to lengths of 0.5 to 6 um, so a larger MN1 gate came only with a larger W/L and a lower V_READ. The sweep now takes MN1 up to 8 um long, the longest length of the fitted model, so that the stage area left over (284.8 of 400 um2) can go to MN1's gate at the W/L and V_READ of the signed sizing. The acceptance on the column of attempt 1 stays.

## Runs

All on 2026-12-25 in a clone of the project:

- `make size`: the sweep held 905520 points, and the first acceptance run, on MP1 4/0.5, MN1 10/8, MN2 8/4 and V_READ 0.98 V (compensation device 3.8/8), gave 6.273 and 3.479 sigma at 5 and 20 kOhm (221.1 nA over 35.2 and 63.5 nA) and was accepted.
- `make strobe`: 5 load devices and two chain stages, least margin 11.2 %, slowest strobe 34.3 ns.
- `make lef`, the LEF view copied from the build, `make verilog`, then `make signoff` (verdict FAIL).

The row's figure at its worst point, the 20 kOhm end at typical: 3.219 sigma (219.24 nA over 68.10 nA), against 2.842 before.

## Rows before and after

Before is the sign-off run of `.ci/run` on commit 3a7d7ff (2026-12-24), after is the sign-off run above. Each figure is the worst of its row.

| row | kind | limit | before | after |
|---|---|---|---|---|
| min_step | binding | at least 40 nA | 181.4 nA | 202.8 nA |
| step_sign | binding | at least 1 | 1 | 1 |
| step_sign_mc | binding | at least 1 | 1 | 1 |
| read_power | binding | at most 40 uW | 37.97 uW | 38.63 uW |
| standby_current | binding | at most 100 nA | 0.4277 nA | 0.3994 nA |
| strobe_margin | binding | at least 10 % | 11.98 % | 11.23 % |
| read_pattern | binding | at most 0 | 0 | 2 |
| mc_step_mean | stretch | measured | 205 nA | 219.2 nA |
| mc_sigma_5k | stretch | measured | 37.48 nA | 37.22 nA |
| mc_sigma_20k | stretch | measured | 72.11 nA | 68.1 nA |
| strobe_margin_mc | stretch | at least 10 % | 7.705 % | 8.586 % |
| trim_gain | stretch | at least 20 % | 19.45 % | 12.89 % |
| body_gain | stretch | at least 10 % | 18.55 % | 18.4 % |
| stage_area | stretch | at most 400 um2 | 284.8 um2 | 312.8 um2 |
| strobe_idle | binding | at most 0.114 V | 0.0003467 V | 0.0004805 V |
| strobe_ramp | stretch | at least 0 V | -0.1341 V | -0.1343 V |
| strobe_ramp_peak | stretch | measured | 0.4568 V | 0.457 V |
| strobe_receiver_threshold | stretch | measured | 0.3369 V | 0.3369 V |
| mc_spacing_sigmas (row mc_spacing) | stretch goal | target 3 sigma | 5.468 | 5.89 |
| mc_spacing_sigmas_20k (row mc_spacing) | stretch goal | target 3 sigma | 2.842 | 3.219 |

## Outcome

Not kept. The binding row read_pattern counted one or two decode errors at every point, always the first two reads of the pattern (rows 0 and 1), which lay 0.50 to 0.60 steps above their levels, while the later reads lay within 0.12 steps. The stretch row trim_gain fell to 12.89 % at fast and 27 C (13.87 % at fast and 0 C), under its figure before (19.45 %). The compensation_removed fault could not be judged, because read_pattern failed without it.

A copy of the pattern deck at typical and 27 C that also printed v_read showed the cause of the decode errors. v_read lay 14.0 mV under its bias of 0.98 V at 299 ns, just before the first read, 6.0 mV under it at 374 ns and 1.0 mV at 860 ns, while at the signed sizing it lay 0.6 mV under its bias at 299 ns. The source of v_read (20 kOhm with 0.5 pF on the pin) charges the MN1 gates of eight rows and the replica, 80 um2 each against 36 um2 before, and the pattern testbench reads its first row 300 ns after the source steps up. The time constants taken from the two runs, about 79 and 42 ns, follow rvread times cvread plus nine MN1 gates at the kit's oxide capacitance of 4.65 fF/um2 (77 and 40 ns). The trim gain fell because the read power at fast and 0 C rose from 37.97 to 38.63 uW at the nominal V_READ, which left less room for a higher V_READ within 40 uW.

## For the next attempt

Spending area on MN1 raises the spacing (the 20 kOhm sigma fell from 72.1 to 68.1 nA, and the mean step rose from 205.0 to 219.2 nA), but every um2 of MN1 gate is charged through the locked source of v_read, nine times over. At one time constant of rvread with cvread and nine MN1 gates, v_read lies within 2 mV of its bias (about a tenth of a step) 300 ns after its source steps up only while MN1's gate stays under about 46 um2 at 1.0 V. Attempt 3 adds that condition to the sweep, so that the search spends on MN1 only the gate area that the source can wake before the first read, and shows whether any sizing then reaches the spacing.
