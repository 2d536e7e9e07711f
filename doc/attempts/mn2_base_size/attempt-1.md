# mn2_base_size, attempt 1

## Change

The fault sets MN2 to 0.5/0.5 um and must take the smallest step under 40 nA. A sizing that is at least as good as the signed one on every figure and fails the step row at the base size would catch it without weakening the design. This attempt looks for such a sizing among the points of the sweep of pausense size and among the candidates that its acceptance judged on the schematic column, and computes the step of each with MN2 at 0.5/0.5.

## Runs

- `tclsh benches/review/mn2_base.tcl` on the sweep of `make size` at the committed sizing (a fresh clone of commit 51ce42c, 574528 points, 2026-12-25). Only the signed point itself is at least as good as the signed one on the model's worst step (158.7 nA), objective, read power (37.39 uW), area (284.8 um2) and both spares. With MN2 at 0.5/0.5 the model gives it 155.1 nA at its worst point.
- The acceptance of the same run (Sizing of the read stage, section "Acceptance on the column") judged 16 candidates on the schematic column. None is at least as good as the signed one on every row: the three with a larger smallest step draw more read power (37.93 to 39.27 uW against 37.49 uW) or miss the trim gain, and MN2 6/3 at 1.01 V, which holds the other rows, has a body gain of 18.28 % against 19.90 %.

No sizing was adopted, so nothing was signed again. The row's figure stays that of `make signoff` on commit 9a29fbd: 143.1 nA at slow and 85 C with MN2 at 0.5/0.5, against the limit of 40 nA.

## Rows before and after

Before and after are the sign-off of commit 9a29fbd (2026-12-25), since the design did not change.

| row | kind | limit | before | after |
|---|---|---|---|---|
| min_step | binding | at least 40 nA | 172.8 nA | 172.8 nA |
| step_sign | binding | at least 1 | 1 | 1 |
| step_sign_mc | binding | at least 1 | 1 | 1 |
| read_power | binding | at most 40 uW | 37.43 uW | 37.43 uW |
| standby_current | binding | at most 100 nA | 0.3849 nA | 0.3849 nA |
| strobe_margin | binding | at least 10 % | 14.78 % | 14.78 % |
| read_pattern | binding | at most 0 | 0 | 0 |
| mc_step_mean | stretch | measured | 193.0 nA | 193.0 nA |
| mc_sigma_5k | stretch | measured | 37.04 nA | 37.04 nA |
| mc_sigma_20k | stretch | measured | 67.84 nA | 67.84 nA |
| strobe_margin_mc | stretch | at least 10 % | 11.76 % | 11.76 % |
| trim_gain | stretch | at least 20 % | 26.83 % | 26.83 % |
| body_gain | stretch | at least 10 % | 20.54 % | 20.54 % |
| stage_area | stretch | at most 400 um2 | 284.8 um2 | 284.8 um2 |
| mc_spacing_sigmas (row mc_spacing) | stretch goal | target 3 sigma | 5.210 | 5.210 |
| mc_spacing_sigmas_20k (row mc_spacing) | stretch goal | target 3 sigma | 2.845 | 2.845 |
| strobe_idle | project, binding | at most 0.114 V | 0.0003431 V | 0.0003431 V |
| strobe_ramp | project, stretch | at least 0 V | -0.1347 V | -0.1347 V |
| fault mn2_base_size | fault | spec:min_step must fail | 143.1 nA at slow and 85 C, not caught | 143.1 nA, not caught |

## Outcome

Not kept, as nothing was changed. The set of sizings that could replace the signed one without a loss on some row holds the signed sizing alone, and its base-size step lies 3.6 times over the limit.

## What the next attempt takes from it

The base-size step depends on the first stage alone, since the fault replaces MN2 whatever its drawn size. The next attempt therefore keeps the signed first stage and looks at MN2's own size.
