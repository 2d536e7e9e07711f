# mn2_base_size, attempt 3

## Change

The third attempt takes the conclusion of the second: it looks over every first stage of the sweep (MP1's width, MN1's width and length and V_READ) for one whose step at MN2 0.5/0.5 falls under 40 nA, and then for the best step that any MN2 of the sweep gives that first stage, to see whether such a first stage could carry a sizing as good as the signed one.

## Runs

`tclsh benches/review/mn2_base.tcl` (2026-12-25, the sweep of the fresh clone of commit 51ce42c). Of the 4597 first stages that meet the sweep's read power and both spares with some MN2, 2733 give a model step under 40 nA with MN2 at 0.5/0.5. The best of them with its own MN2, MP1 2/0.5, MN1 1/2 and MN2 2/1 at V_READ 0.89 V, gives a worst step of 40.9 nA by the model, at 28.68 uW and 109.4 um2, against 158.7 nA of the signed sizing by the same model. By the model, every first stage that lets the fault fail the step row therefore gives the column a smallest step of about 41 nA at best over the corners, a quarter of the signed one and at the edge of the limit, and none of them was simulated in ngspice here. The analysis (mn2_base_size: analysis, runs of 2026-12-25) found in ngspice a narrow region that the model undervalues by about a quarter, short and wide MN2 (8/0.5, 10/0.45, 6/0.5) behind a weaker first stage, where the design reaches 175.6 to 178.3 nA at slow and 85 C while the fault falls under 40 nA, but there the node-B step is smaller than MN2's threshold mismatch, so the mismatch spacing cannot exceed about 1.1 sigma against the signed 2.845, and such a sizing is not as good as the signed one.

No sizing was adopted, because each would weaken the design to catch the fault.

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

Not kept. The fault stays uncaught: with MN2 at 0.5/0.5 the signed column's smallest step is 143.1 nA at slow and 85 C, 3.6 times the limit. The analysis (mn2_base_size: analysis) gives why the step follows MN2's W/L so weakly behind the 10 kOhm termination. The fault remains in signoff/pending after three attempts, with this figure and the paths of the three records, and it keeps `signoff run --release` from passing, as a fault has no route for a row out of reach. mn2_base_size_model catches the same change through the Verilog-A view, where the 5 kOhm current moves by several steps.
