# trim_gain, attempt 1

## Change

The row is unmet at fast and 0 C (19.45 % against 20 %), where the read power at 5 kOhm caps the usable V_READ: 37.97 uW at the signed 1.02 V, 39.6 uW at 1.05 V and 40.22 uW at 1.06 V on row 0. pausense size judged the read power at the nominal V_READ only, so it chose a V_READ that leaves 30 mV of trim before the budget ends. The read power of a point of the sweep, and of a candidate in ngspice, is now judged also at V_READ plus the trim span of the specification (0.05 V), so that the trim can rise by the span within the budget at every corner and temperature. The tool carries the acceptance on the column of the first attempt on mc_spacing, which refuses the signed sizing (3.02 sigma at 20 kOhm against the floor of 3.245).

## Runs

All on 2026-12-25 in a clone of the project:

- `make size`: the first acceptance run, on MP1 4/0.5, MN1 8/6, MN2 8/6 and V_READ 0.95 V (compensation device 3.04/6), gave 6.585 and 3.810 sigma at 5 and 20 kOhm (197.3 nA over 30.0 and 51.8 nA) and was accepted.
- `make strobe`: 8 load devices and four chain stages, least margin 11.0 %, slowest strobe 48.9 ns.
- `make lef`, the LEF view copied from the build, `make verilog`, then `make signoff` (verdict FAIL).

The row's figure at its worst point: 42.60 % at slow and 0 C. At fast and 0 C it rose to 87.1 %, with the read power at the nominal V_READ at 33.29 uW.

## Rows before and after

Before is the sign-off run of `.ci/run` on commit 3a7d7ff (2026-12-24), after is the sign-off run above. Each figure is the worst of its row.

| row | kind | limit | before | after |
|---|---|---|---|---|
| min_step | binding | at least 40 nA | 181.4 nA | 161.7 nA |
| step_sign | binding | at least 1 | 1 | 1 |
| step_sign_mc | binding | at least 1 | 1 | 1 |
| read_power | binding | at most 40 uW | 37.97 uW | 33.29 uW |
| standby_current | binding | at most 100 nA | 0.4277 nA | 0.4133 nA |
| strobe_margin | binding | at least 10 % | 11.98 % | 10.99 % |
| read_pattern | binding | at most 0 | 0 | no value |
| mc_step_mean | stretch | measured | 205 nA | 195.9 nA |
| mc_sigma_5k | stretch | measured | 37.48 nA | 30.17 nA |
| mc_sigma_20k | stretch | measured | 72.11 nA | 52.3 nA |
| strobe_margin_mc | stretch | at least 10 % | 7.705 % | 8.079 % |
| trim_gain | stretch | at least 20 % | 19.45 % | 42.6 % |
| body_gain | stretch | at least 10 % | 18.55 % | 4.643 % |
| stage_area | stretch | at most 400 um2 | 284.8 um2 | 312.8 um2 |
| strobe_idle | binding | at most 0.114 V | 0.0003467 V | no value |
| strobe_ramp | stretch | at least 0 V | -0.1341 V | -0.1341 V |
| strobe_ramp_peak | stretch | measured | 0.4568 V | 0.4568 V |
| strobe_receiver_threshold | stretch | measured | 0.3369 V | 0.3369 V |
| mc_spacing_sigmas (row mc_spacing) | stretch goal | target 3 sigma | 5.468 | 6.493 |
| mc_spacing_sigmas_20k (row mc_spacing) | stretch goal | target 3 sigma | 2.842 | 3.745 |

## Outcome

Not kept. The binding row read_pattern gave no value at the three slow points, where the strobe came after the pattern's 45 ns read ("the read from rest gave no strobe"), and strobe_idle, which the same runs print, had no value there either. The stretch row body_gain fell to 4.64 % at slow and 0 C (6.25 % at 27 C, 8.31 % at 85 C), under the lower of its target (10 %) and its figure before (18.55 %). trim_gain and mc_spacing were both met (42.60 % and 3.745 sigma).

## For the next attempt

The power condition at the trimmed V_READ made the search take a sizing of less first-stage current at a lower V_READ, near the one of the first attempt on mc_spacing (MN1 8/6 and MN2 8/6, 0.93 V there). It shares that attempt's faults. MN2's gate of 48 um2 slows the settling of node B, so the rppd replica, which follows the resistor corners, puts the strobe past 45 ns at slow, and at 0.95 V node B at 20 kOhm lies so near MN2's threshold that a reverse body bias lowers the step at slow. The objective of the search, the least step over V_READ and V_READ plus and minus the span, still rewards the nominal step and not the step that the trim reaches. Attempt 2 ranks the candidates on the largest step within the budget over V_READ and its neighbours at the span, at every corner and temperature, which the trim DAC makes real, so that a sizing with room above its nominal V_READ ranks by what the trim gives.
