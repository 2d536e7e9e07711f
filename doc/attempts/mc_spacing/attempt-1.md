# mc_spacing, attempt 1

## Change

pausense size accepted a sizing on a single read stage (300 mismatch samples at typical and 27 C), which gave 3.27 sigma at 20 kOhm for the signed sizing, while the row judges the column, the mean smallest step of the worst of eight rows over the sigma of row 0's read current, where the signed sizing gave 2.84. The acceptance was moved onto the row's own figure: 300 fixed-seed samples of the schematic column of eight rows (the levels testbench on the candidate's cells), judged at the target plus two standard errors of a 300-sample sigma (3.245 for 3). The fifth correction of the search became the column's spacing over the spacing predicted from the stage's ngspice step, at each level end, so that the lower step of the worst row and the end that fails both drive it.

## Runs

All on 2026-12-25 in a clone of the project:

- `make size`: the first acceptance run, on the signed sizing (MP1 4/0.5, MN1 6/6, MN2 8/4, V_READ 1.02 V), gave 3.018 sigma at 20 kOhm (206.6 nA over 68.5 nA) and was refused. The second, on MP1 4/0.5, MN1 8/6, MN2 8/6 and V_READ 0.93 V (compensation device 3.04/6), gave 6.038 and 3.630 sigma at 5 and 20 kOhm (173.2 nA over 28.7 and 47.7 nA) and was accepted.
- `make strobe`: 10 load devices and one chain stage, least margin 15.5 %, slowest strobe 51.4 ns (slow, 85 C).
- `make verilog`, then `make signoff` (signoff run signoff/read_column.toml, verdict FAIL).

The row's figure at its worst point, the 20 kOhm end at typical: 3.794 sigma (171.92 nA over 45.31 nA), against 2.842 before.

## Rows before and after

Before is the sign-off run of `.ci/run` on commit 3a7d7ff (2026-12-24), after is the sign-off run above. Each figure is the worst of its row.

| row | kind | limit | before | after |
|---|---|---|---|---|
| min_step | binding | at least 40 nA | 181.4 nA | 144 nA |
| step_sign | binding | at least 1 | 1 | 1 |
| step_sign_mc | binding | at least 1 | 1 | 1 |
| read_power | binding | at most 40 uW | 37.97 uW | 32.16 uW |
| standby_current | binding | at most 100 nA | 0.4277 nA | 0.3702 nA |
| strobe_margin | binding | at least 10 % | 11.98 % | 15.54 % |
| read_pattern | binding | at most 0 | 0 | no value |
| mc_step_mean | stretch | measured | 205 nA | 171.9 nA |
| mc_sigma_5k | stretch | measured | 37.48 nA | 28.2 nA |
| mc_sigma_20k | stretch | measured | 72.11 nA | 45.31 nA |
| strobe_margin_mc | stretch | at least 10 % | 7.705 % | 13.06 % |
| trim_gain | stretch | at least 20 % | 19.45 % | 65.09 % |
| body_gain | stretch | at least 10 % | 18.55 % | 6.979 % |
| stage_area | stretch | at most 400 um2 | 284.8 um2 | 312.8 um2 |
| strobe_idle | binding | at most 0.114 V | 0.0003467 V | no value |
| strobe_ramp | stretch | at least 0 V | -0.1341 V | -0.1348 V |
| strobe_ramp_peak | stretch | measured | 0.4568 V | 0.4574 V |
| strobe_receiver_threshold | stretch | measured | 0.3369 V | 0.3369 V |
| mc_spacing_sigmas (row mc_spacing) | stretch goal | target 3 sigma | 5.468 | 6.096 |
| mc_spacing_sigmas_20k (row mc_spacing) | stretch goal | target 3 sigma | 2.842 | 3.794 |

## Outcome

Not kept. The binding row read_pattern gave no value at the three slow points, because the strobe came 50.3 to 51.4 ns after assertion there while the pattern testbench asserts each read for 45 ns ("the read from rest gave no strobe"), and strobe_idle, which the same runs print, had no value there either. The stretch row body_gain fell to 6.98 % at slow and 0 C, under the lower of its target (10 %) and its figure before (18.55 %). The LEF and rebuilt checks failed as well, because the view was not written again for the changed layout, which is done only for a kept attempt. The sizing, replica, netlists and views were put back to the signed ones.

## For the next attempt

The spacing came from a larger MN1 gate at a lower V_READ. The 20 kOhm sigma fell from 72.1 to 45.3 nA, and the mean step from 205.0 to 171.9 nA. The settling of the 20 kOhm level grew from 19.6 to 21.4 ns to 29.2 to 31.1 ns at every point, with MN2 at 8/6 (48 um2 of gate against 32) and MN1 at 8/6 on node B. The replica's rppd then stretched the strobe at slow to 1.5 times its fast value, so the read no longer fits the pattern's 45 ns. At 0.93 V node B at 20 kOhm lies nearer MN2's threshold, and a reverse body bias takes the step down at slow and 0 C. The sweep held MN1 to 6 um of length, so more MN1 gate area came only with a larger W/L and a lower V_READ. Attempt 2 lets the sweep lengthen MN1 to 8 um, the longest fitted length, so that the area left in the stage can go to MN1 at the W/L and V_READ of the signed sizing.
