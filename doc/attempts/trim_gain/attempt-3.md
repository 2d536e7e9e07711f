# trim_gain, attempt 3

## Change

Attempts 1 and 2 changed the search, and both times it reached the trim gain through a lower first-stage current at a V_READ of 0.90 to 0.95 V with MN2 at 8/6, which the pattern's read window and the body gain did not allow. This attempt leaves the search alone and moves only V_READ of the signed sizing, 10 mV down to 1.01 V, with every device as signed (MP1 4/0.5, MN1 6/6, MN2 8/4, compensation device 2.28/6). At fast and 0 C the read power of row 0 was 37.97 uW at 1.02 V and 40.22 uW at 1.06 V, so the nominal V_READ of 1.02 V left 30 mV of trim within the budget and 1.01 V leaves 40 mV. The new V_READ was written into design/sizing.tcl by hand for the experiment, because the acceptance on the column refuses this sizing in pausense size (3.02 sigma at 20 kOhm against its floor of 3.245), whatever its V_READ.

## Runs

All on 2026-12-25 in a clone of the project. The first sign-off kept the replica and chain of the signed column (5 load devices, four chain stages), and strobe_margin failed at fast and 0 C with 5.80 %, because the read at 1.01 V settles later while the replica does not move. The attempt was then completed as every other attempt is, with the replica sized again for the new V_READ:

- `make strobe`: 6 load devices and one chain stage, least margin 14.8 %, slowest strobe 35.0 ns.
- `make lef`, the LEF view copied from the build, then `make signoff` (verdict OPEN, with only the rows of signoff/pending open). `make verilog` had been run for the first sign-off at the same V_READ.

The row's figure at its worst point: 26.83 % at fast and 0 C, against 19.45 % before. The other eight points gave 31.87 to 174.12 %.

## Rows before and after

Before is the sign-off run of `.ci/run` on commit 3a7d7ff (2026-12-24), after is the second sign-off run above. Each figure is the worst of its row.

| row | kind | limit | before | after |
|---|---|---|---|---|
| min_step | binding | at least 40 nA | 181.4 nA | 172.8 nA |
| step_sign | binding | at least 1 | 1 | 1 |
| step_sign_mc | binding | at least 1 | 1 | 1 |
| read_power | binding | at most 40 uW | 37.97 uW | 37.43 uW |
| standby_current | binding | at most 100 nA | 0.4277 nA | 0.3849 nA |
| strobe_margin | binding | at least 10 % | 11.98 % | 14.78 % |
| read_pattern | binding | at most 0 | 0 | 0 |
| mc_step_mean | stretch | measured | 205 nA | 192.9 nA |
| mc_sigma_5k | stretch | measured | 37.48 nA | 37.04 nA |
| mc_sigma_20k | stretch | measured | 72.11 nA | 67.84 nA |
| strobe_margin_mc | stretch | at least 10 % | 7.705 % | 11.76 % |
| trim_gain | stretch | at least 20 % | 19.45 % | 26.83 % |
| body_gain | stretch | at least 10 % | 18.55 % | 20.54 % |
| stage_area | stretch | at most 400 um2 | 284.8 um2 | 284.8 um2 |
| strobe_idle | binding | at most 0.114 V | 0.0003467 V | 0.0003431 V |
| strobe_ramp | stretch | at least 0 V | -0.1341 V | -0.1347 V |
| strobe_ramp_peak | stretch | measured | 0.4568 V | 0.4574 V |
| strobe_receiver_threshold | stretch | measured | 0.3369 V | 0.3369 V |
| mc_spacing_sigmas (row mc_spacing) | stretch goal | target 3 sigma | 5.468 | 5.209 |
| mc_spacing_sigmas_20k (row mc_spacing) | stretch goal | target 3 sigma | 2.842 | 2.844 |

The first sign-off, with the replica of the signed column, gave:

| row | kind | limit | before | after |
|---|---|---|---|---|
| min_step | binding | at least 40 nA | 181.4 nA | 172.8 nA |
| step_sign | binding | at least 1 | 1 | 1 |
| step_sign_mc | binding | at least 1 | 1 | 1 |
| read_power | binding | at most 40 uW | 37.97 uW | 37.43 uW |
| standby_current | binding | at most 100 nA | 0.4277 nA | 0.428 nA |
| strobe_margin | binding | at least 10 % | 11.98 % | 5.802 % |
| read_pattern | binding | at most 0 | 0 | 0 |
| mc_step_mean | stretch | measured | 205 nA | 193.1 nA |
| mc_sigma_5k | stretch | measured | 37.48 nA | 36.73 nA |
| mc_sigma_20k | stretch | measured | 72.11 nA | 68.81 nA |
| strobe_margin_mc | stretch | at least 10 % | 7.705 % | 2.546 % |
| trim_gain | stretch | at least 20 % | 19.45 % | 26.83 % |
| body_gain | stretch | at least 10 % | 18.55 % | 20.54 % |
| stage_area | stretch | at most 400 um2 | 284.8 um2 | 284.8 um2 |
| strobe_idle | binding | at most 0.114 V | 0.0003467 V | 0.0003434 V |
| strobe_ramp | stretch | at least 0 V | -0.1341 V | -0.1341 V |
| strobe_ramp_peak | stretch | measured | 0.4568 V | 0.4568 V |
| strobe_receiver_threshold | stretch | measured | 0.3369 V | 0.3369 V |
| mc_spacing_sigmas (row mc_spacing) | stretch goal | target 3 sigma | 5.468 | 5.257 |
| mc_spacing_sigmas_20k (row mc_spacing) | stretch goal | target 3 sigma | 2.842 | 2.806 |

## Outcome

Not kept. Every binding row held in the second run, and trim_gain (26.83 %), strobe_margin_mc (11.76 %) and body_gain (20.54 %) rose, while mc_spacing at 20 kOhm stayed at 2.844 sigma against 2.842. The project's own stretch row strobe_ramp fell from -0.134095 V to -0.134749 V at slow and 0 C, and every other point of that row fell by 0.4 to 0.6 mV as well (0.37 to 0.60 mV). That is under the lower of its target (0 V) and its figure before, so the rule for keeping an attempt refuses it. The strobe of the new replica (one chain stage after six load devices, against four after five) rises a little higher while the supply ramps. The sizing, replica, netlists and views were put back to the signed ones.

## Analysis

The trim gain at fast and 0 C is the step at the highest V_READ whose read power at 5 kOhm stays within 40 uW, over the step at the nominal V_READ. The signed sizing puts its nominal V_READ 30 mV under that limit, which gives 19.45 %. The three attempts show that the gain is reached by the nominal V_READ alone. A search that judges the power at the trimmed V_READ (attempt 1) or ranks on the trimmed step (attempt 2) reaches it too, but it takes the first-stage current down with MN2 at 8/6, and the pattern's read window and the body gain then fail. At the signed devices, 10 mV less V_READ gives 26.83 % and holds every binding row, the mismatch spacing and the body gain, and with the replica sized again it also meets strobe_margin_mc. It was refused only by the power-up strobe of the project's own row strobe_ramp, 0.65 mV higher at slow and 0 C, a row whose receiver is a stand-in until the quantiser is designed. The row trim_gain therefore stays unmet at 19.45 %, the figure of the signed column, and attempt 2 gave the best figure, 43.46 % at its worst point, at a sizing that was not kept.
