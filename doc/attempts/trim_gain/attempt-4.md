# trim_gain, attempt 4

## Change

Attempt 3 moved V_READ of the signed sizing 10 mV down to 1.01 V, with every device as signed (MP1 4/0.5, MN1 6/6, MN2 8/4, compensation device 2.28/6) and the replica sized again, and met the row. It was refused only by the project's own stretch row strobe_ramp, which the rule for keeping an attempt no longer counts: an attempt is kept when every binding row holds and no stretch row of the locked limits falls under the lower of its target and its figure before, and the project's own stretch rows (strobe_ramp and the figures beside it) are reported without deciding (finding D6 of the design review). This attempt is the same design reached by the tool: the acceptance of `pausense size` now judges every row that a schematic run of the column gives, and on the default specification it wrote MP1 4/0.5, MN1 6/6, MN2 8/4 and V_READ 1.01 V itself, against the committed sizing at 1.02 V (doc/sizing.md, section "Acceptance on the column").

## Runs

All on 2026-12-25, on commit f2b70fa and then 9a29fbd of the project:

- `make size` in the project's root (`taskset -c 2-7`): the acceptance judged 16 candidates on the schematic column, 7 held every row, and the sizing at 1.01 V met three stretch rows against two of the committed one at 1.02 V. The same command on a fresh clone of f2b70fa with an empty HOME (`taskset -c 0,1`) wrote the same design/sizing.tcl.
- `make strobe`: 6 load devices and one chain stage, as in attempt 3.
- `make verilog` and `make lef`, and the LEF view copied from the build (commit 9a29fbd).
- `make signoff` on a fresh clone of 9a29fbd (`taskset -c 4-7`): SIGNOFF OPEN, with lvs and faults open on the rows of signoff/pending (body_tap's lvs, guard_ring_removed_lvs and mn2_base_size); the lock check was not applicable outside the project's root.

The row's figure at its worst point: 26.83 % at fast and 0 C, against 19.45 % before. The other eight points gave 31.87 to 174.12 %.

## Rows before and after

Before is the sign-off run of `.ci/run` on commit 3a7d7ff (2026-12-24), after is the sign-off run above. Each figure is the worst of its row. The kind is that of the row in the locked limits, and the last three rows are the project's own, from signoff/read_column.toml.

| row | kind | limit | before | after |
|---|---|---|---|---|
| min_step | binding | at least 40 nA | 181.4 nA | 172.8 nA |
| step_sign | binding | at least 1 | 1 | 1 |
| step_sign_mc | binding | at least 1 | 1 | 1 |
| read_power | binding | at most 40 uW | 37.97 uW | 37.43 uW |
| standby_current | binding | at most 100 nA | 0.4277 nA | 0.3849 nA |
| strobe_margin | binding | at least 10 % | 11.98 % | 14.78 % |
| read_pattern | binding | at most 0 | 0 | 0 |
| mc_step_mean | stretch | measured | 205 nA | 193.0 nA |
| mc_sigma_5k | stretch | measured | 37.48 nA | 37.04 nA |
| mc_sigma_20k | stretch | measured | 72.11 nA | 67.84 nA |
| strobe_margin_mc | stretch | at least 10 % | 7.705 % | 11.76 % |
| trim_gain | stretch | at least 20 % | 19.45 % | 26.83 % |
| body_gain | stretch | at least 10 % | 18.55 % | 20.54 % |
| stage_area | stretch | at most 400 um2 | 284.8 um2 | 284.8 um2 |
| mc_spacing_sigmas (row mc_spacing) | stretch goal | target 3 sigma | 5.468 | 5.210 |
| mc_spacing_sigmas_20k (row mc_spacing) | stretch goal | target 3 sigma | 2.842 | 2.845 |
| strobe_idle | project, binding | at most 0.114 V | 0.0003467 V | 0.0003431 V |
| strobe_ramp | project, stretch | at least 0 V | -0.1341 V | -0.1347 V |
| strobe_ramp_peak | project, stretch | measured | 0.4568 V | 0.4574 V |
| strobe_receiver_threshold | project, stretch | measured | 0.3369 V | 0.3369 V |

## Outcome

Kept. Every binding row held, and no stretch row of the locked limits fell under the lower of its target and its figure before: trim_gain rose from 19.45 to 26.83 % and strobe_margin_mc from 7.71 to 11.76 %, both now above their targets, body_gain rose from 18.55 to 20.54 %, the area stayed at 284.8 um2, and mc_spacing at 20 kOhm stayed unmet at 2.845 sigma against 2.842 before. The smallest step fell from 181.4 to 172.8 nA, a binding row that holds with four times its limit. The project's own stretch row strobe_ramp fell by 0.65 mV at slow and 0 C (-0.134095 to -0.134749 V), which is reported and does not decide. The column, its replica, netlists, LEF and Verilog-A coefficients are those of this attempt, and the datasheet was written again from the sign-off run above.

## Analysis

The gain at fast and 0 C is the step at the highest V_READ whose read power at 5 kOhm stays within 40 uW over the step at the nominal V_READ. 10 mV less nominal V_READ leaves 40 mV of trim within the budget instead of 30 mV, and that alone takes the gain over 20 %. The acceptance of pausense size reaches this sizing because it judges the trim gain at each candidate's own V_READ and ranks by the stretch rows met before the step: at the same devices 1.02 V meets two stretch rows and 1.01 V three, while 1.00 and 0.99 V meet three with smaller steps. The row trim_gain leaves signoff/pending, and so does strobe_margin_mc, which the replica sized again for 1.01 V meets.
