# trim_gain, attempt 2

## Change

In attempt 1 the condition on the power at the trimmed V_READ moved the search to a sizing of less first-stage current, but its objective, the least step over V_READ and V_READ plus and minus the span, still ranked a sizing by its nominal step. A trim DAC sets V_READ for the part, so what it is worth is the step at the best V_READ within reach. The search now ranks a point, in the sweep and in ngspice, by the least over the corners and temperatures of the largest step over V_READ and its two neighbours at the trim span whose read power stays within the budget. The power condition of attempt 1 and the acceptance on the column stay.

## Runs

All on 2026-12-25 in a clone of the project:

- `make size`: the first acceptance run, on MP1 3/0.5, MN1 10/6, MN2 8/6 and V_READ 0.90 V (compensation device 3.8/6), gave 5.844 and 3.544 sigma at 5 and 20 kOhm (190.8 nA over 32.7 and 53.8 nA) and was accepted.
- `make strobe`: 8 load devices and two chain stages, least margin 10.7 %, slowest strobe 56.9 ns.
- `make lef`, the LEF view copied from the build, `make verilog`, then `make signoff` (verdict FAIL).

The row's figure at its worst point: 43.46 % at slow and 27 C. At fast and 0 C it was 120.5 %, with the read power at the nominal V_READ at 32.47 uW.

## Rows before and after

Before is the sign-off run of `.ci/run` on commit 3a7d7ff (2026-12-24), after is the sign-off run above. Each figure is the worst of its row.

| row | kind | limit | before | after |
|---|---|---|---|---|
| min_step | binding | at least 40 nA | 181.4 nA | 159.5 nA |
| step_sign | binding | at least 1 | 1 | 1 |
| step_sign_mc | binding | at least 1 | 1 | 1 |
| read_power | binding | at most 40 uW | 37.97 uW | 32.47 uW |
| standby_current | binding | at most 100 nA | 0.4277 nA | 0.3245 nA |
| strobe_margin | binding | at least 10 % | 11.98 % | 10.72 % |
| read_pattern | binding | at most 0 | 0 | no value |
| mc_step_mean | stretch | measured | 205 nA | 189.4 nA |
| mc_sigma_5k | stretch | measured | 37.48 nA | 32.59 nA |
| mc_sigma_20k | stretch | measured | 72.11 nA | 54.85 nA |
| strobe_margin_mc | stretch | at least 10 % | 7.705 % | 8.457 % |
| trim_gain | stretch | at least 20 % | 19.45 % | 43.46 % |
| body_gain | stretch | at least 10 % | 18.55 % | 4.424 % |
| stage_area | stretch | at most 400 um2 | 284.8 um2 | 312.8 um2 |
| strobe_idle | binding | at most 0.114 V | 0.0003467 V | no value |
| strobe_ramp | stretch | at least 0 V | -0.1341 V | -0.1343 V |
| strobe_ramp_peak | stretch | measured | 0.4568 V | 0.457 V |
| strobe_receiver_threshold | stretch | measured | 0.3369 V | 0.3369 V |
| mc_spacing_sigmas (row mc_spacing) | stretch goal | target 3 sigma | 5.468 | 5.81 |
| mc_spacing_sigmas_20k (row mc_spacing) | stretch goal | target 3 sigma | 2.842 | 3.453 |

## Outcome

Not kept. As in attempt 1, the binding row read_pattern gave no value at the three slow points, where the strobe (up to 56.9 ns) came after the pattern's 45 ns read, and strobe_idle had no value there. body_gain fell to 4.42 % at slow and 0 C (4.89 % at 27 C, 6.04 % at 85 C), under the lower of its target and its figure before (10 %). trim_gain and mc_spacing were both met (43.46 % and 3.453 sigma).

## For the next attempt

Ranking on the trimmed step moved the search further the same way, to a narrower MP1, a wider MN1 and a V_READ of 0.90 V, with MN2 again at 8/6. Both search changes reach the trim gain by lowering the nominal first-stage current and V_READ, and the sweep then prefers a long MN2, which loads node B and brings node B at 20 kOhm near MN2's threshold. The read becomes too slow for the pattern and the body bias loses its gain at slow. The search is not told about either, and the acceptance on the column, which refuses the signed sizing, pushes it away from MN2 8/4. Attempt 3 therefore leaves the search alone and takes only the step that the trim needs at the signed sizing: V_READ 10 mV lower, so that 40 mV of trim remain before the budget at fast and 0 C, with every other device as signed.
