# mn2_base_size, attempt 2

## Change

The second direction of the plan: MN2 at the largest W/L that the area allows, with the signed first stage (MP1 4/0.5, MN1 6/6, V_READ 1.01 V), so that the base size is the largest cut of W/L that the fault can make.

## Runs

`tclsh benches/review/mn2_base.tcl` (2026-12-25, the sweep of the fresh clone of commit 51ce42c) draws every MN2 of the sweep's widths and lengths at the signed first stage. The largest W/L within 400 um2 is 8/0.5 um (W/L 16, stage 235.8 um2). The model's worst step is 34.1 nA there, under the limit of 40 nA, because MN2 then pulls the bitline close to vss and the current approaches vbl over rbl (30 uA), where a change of node B moves it little. With MN2 at 0.5/0.5 the same first stage gives 155.1 nA, the same as the fault on the signed sizing, since the fault replaces MN2 whatever its drawn size.

No sizing was adopted: MN2 8/0.5 fails min_step itself, which the design must never do, and it changes nothing of what the fault measures.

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

Not kept. A larger MN2 W/L lowers the signed column's own step toward and under the limit and leaves the base-size step where it was, so this direction cannot catch the fault.

## What the next attempt takes from it

Only the first stage sets the step at the base size, so a sizing that catches the fault must have a first stage whose base-size step is under 40 nA while its own MN2 gives at least the signed column's figures.
