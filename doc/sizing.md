<!-- written by pausense size from spec/read_path.tcl; do not edit -->

# Sizing of the read stage

This file is written by `bin/pausense size spec/read_path.tcl` with the fitted model in model/params.tcl. Its run swept 776160 points by the square law, simulated 24 candidates in ngspice in 648 of a fixed count of 856 stage runs, judged 16 candidates on the schematic column and made 2 mismatch runs of 300 samples of the column, both counted apart. A stage run is one stage simulated at one corner and temperature over every level.

## Chosen sizing

| device | W/L (um) |
|---|---|
| MP1 | 4/0.5 |
| MN1 | 6/6 |
| MN2 | 8/4 |
| clear device | 1/0.45 |
| compensation device | 2.28/6 |

V_READ is 1.01 V. Its objective in ngspice is 137.2 nA and its read power 37.5 uW at the worst corner.

## Method

The sweep covers MP1 widths of 0.5, 1, 2, 3, 4 um at 0.5 um, MN1 widths of 1, 2, 3, 4, 6, 8, 10, 12 um and lengths of 0.5, 1, 2, 3, 4, 6 um, MN2 widths of 0.5, 1, 2, 3, 4, 6, 8 um and lengths of 0.5, 1, 2, 3, 4, 6, 8 um, and V_READ from 0.55 to 1.20 V in steps of 0.01 V. Every point that can be drawn within 400 um2 and whose first stage solves at every corner keeps its worst step, read power and MN1 and MN2 spares as numbers, and the constraints are applied to them afterwards. At every corner and temperature a point must keep the read power at the lowest level within 40 uW, MN1 saturated with 50 mV to spare, node B at the highest level 100 mV above MN2's threshold, and MN2 linear with 50 mV to spare. Points are ranked by the smallest step at the worst corner and temperature, taken over V_READ and V_READ plus and minus 0.05 V, and area breaks ties. The predicted spacing (the step at the typical corner over the larger of the predicted sigmas at the lowest and the highest level) must reach 3.245, the target of 3 plus two standard errors of a sigma over 300 samples. A batch holds at most 5 candidates, each of its own MN1 and MN2 geometry, and every candidate is simulated at every corner and temperature at V_READ and V_READ plus and minus the trim span, where MN1's saturation and MN2's linear region are judged from the kit model's own V_DSAT with the same margins. The corrections are fitted from the first batch, and every later batch is filtered and ranked with them. Batches go on while the best ngspice objective grows by more than 1 % and the count allows, and the best is then refined at V_READ plus and minus 10 and 20 mV and one step of MN2's width, length or both either way. Every candidate that holds in ngspice is then judged on the schematic column of eight rows, on its own cells as the netlist generator writes them with the replica of design/replica.tcl, against every row of the specification that such a run gives (section Acceptance on the column). The corrections are fitted for the walk only, and the spacing ratios stay at one, because the mismatch runs come after the search.

## Corrections

The offsets are the kit's V_DSAT spare less the model's, the least over the candidates of the first batch. The power ratio is the greatest and the step ratio (at the typical corner) the least of the ratios of ngspice over the model, so that each keeps its constraint on the safe side.

| correction | value |
|---|---|
| MN1 spare offset | -36.0 mV |
| MN2 spare offset | 37.5 mV |
| power ratio | 1.011 |
| step ratio | 1.161 |

## Batches and refinement

| stage | candidates | points walked | refused by spacing | feasible points | best ngspice objective (nA) | stage runs so far |
|---|---|---|---|---|---|---|
| batch 1 | 1 | 20000 | 19999 | 139130 | 58.9 | 27 |
| batch 2 | 5 | 35 | 30 | 174746 | 137.2 | 162 |
| batch 3 | 5 | 714 | 709 | 174746 | 137.2 | 297 |
| refinement 1 | 8 | | | | 145.2 | 513 |
| refinement 2 | 5 | | | | 145.2 | 648 |

The batches stopped because batch 3 improved the best objective by 1 % or less.

## Candidates

Steps are the smallest of the level steps at the worst corner and temperature at V_READ, in nA, and the objectives the same taken over V_READ and V_READ plus and minus the trim span. Sigmas are the predicted read-current mismatch at the lowest and the highest level at the typical corner, before the sigma correction. Power is the largest over corners and temperatures, in uW. The spares are the least over corners, temperatures and levels, in mV.

| stage | MP1 | MN1 | MN2 | V_READ (V) | model step | ngspice step | ratio | model objective | ngspice objective | sigma low (nA) | sigma high (nA) | model power | ngspice power | MN1 spare model/ngspice | MN2 spare model/ngspice | area (um2) | holds | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| batch 1 | 4/0.5 | 10/6 | 8/8 | 0.85 | 82.0 | 94.9 | 0.86 | 45.9 | 58.9 | 20.1 | 31.9 | 26.6 | 26.9 | 759/723 | 53/91 | 340.8 | yes |  |
| batch 2 | 4/0.5 | 8/6 | 8/4 | 0.96 | 174.5 | 196.5 | 0.89 | 126.8 | 143.5 | 31.6 | 66.0 | 38.1 | 38.1 | 611/585 | 16/66 | 284.8 | yes |  |
| batch 2 | 4/0.5 | 6/6 | 8/4 | 1.01 | 158.7 | 177.5 | 0.89 | 120.5 | 137.2 | 30.9 | 61.5 | 37.4 | 37.5 | 607/582 | 18/67 | 284.8 | yes | yes |
| batch 2 | 4/0.5 | 12/6 | 8/4 | 0.9 | 195.8 | 223.4 | 0.88 | 114.1 | 139.3 | 32.6 | 73.4 | 39.3 | 39.3 | 602/573 | 16/63 | 375.8 | yes |  |
| batch 2 | 4/0.5 | 10/6 | 8/4 | 0.92 | 181.4 | 202.6 | 0.9 | 113.8 | 135.4 | 31.7 | 67.0 | 38.4 | 38.3 | 619/592 | 23/71 | 284.8 | yes |  |
| batch 2 | 4/0.5 | 4/6 | 8/4 | 1.1 | 138.4 | 156.5 | 0.88 | 113.7 | 126.7 | 30.4 | 58.3 | 36.8 | 37.1 | 574/551 | 15/62 | 284.8 | yes |  |
| batch 3 | 4/0.5 | 8/6 | 8/6 | 0.93 | 131.6 | 146.0 | 0.9 | 93.5 | 107.3 | 25.6 | 46.4 | 32.1 | 32.2 | 667/639 | 23/69 | 312.8 | yes |  |
| batch 3 | 4/0.5 | 6/6 | 8/6 | 0.98 | 122.9 | 138.2 | 0.89 | 93.3 | 104.9 | 25.3 | 44.9 | 31.7 | 31.8 | 657/630 | 20/67 | 312.8 | yes |  |
| batch 3 | 4/0.5 | 4/6 | 8/6 | 1.07 | 116.1 | 133.4 | 0.87 | 92.7 | 105.8 | 25.2 | 44.2 | 31.4 | 31.6 | 618/594 | 13/59 | 312.8 | yes |  |
| batch 3 | 4/0.5 | 10/6 | 8/6 | 0.9 | 142.9 | 157.6 | 0.91 | 89.8 | 106.5 | 26.1 | 48.9 | 32.8 | 32.8 | 661/632 | 21/66 | 312.8 | yes |  |
| batch 3 | 4/0.5 | 3/6 | 8/6 | 1.14 | 109.0 | 127.9 | 0.85 | 89.6 | 104.2 | 24.9 | 42.7 | 31.0 | 31.4 | 578/558 | 13/57 | 312.8 | yes |  |
| refinement 1 | 4/0.5 | 6/6 | 8/4 | 1 | 150.5 | 169.0 | 0.89 | 113.8 | 129.4 | 30.4 | 58.2 | 36.8 | 37.0 | 624/598 | 29/76 | 284.8 | yes |  |
| refinement 1 | 4/0.5 | 6/6 | 8/4 | 1.02 | 166.8 | 186.4 | 0.89 | 127.5 | 145.2 | 31.4 | 65.2 | 37.9 | 38.0 | 590/565 | 7/57 | 284.8 | yes |  |
| refinement 1 | 4/0.5 | 6/6 | 8/4 | 0.99 | 142.5 | 160.8 | 0.89 | 107.4 | 122.0 | 29.9 | 55.2 | 36.3 | 36.5 | 640/614 | 39/85 | 284.8 | yes |  |
| refinement 1 | 4/0.5 | 6/6 | 8/4 | 1.03 | 174.7 | 195.6 | 0.89 | 134.9 | 153.0 | 32.0 | 69.2 | 38.5 | 38.6 | 572/548 | -5/47 | 284.8 | no |  |
| refinement 1 | 4/0.5 | 6/6 | 6/4 | 1.01 | 150.7 | 170.7 | 0.88 | 115.4 | 130.5 | 36.0 | 64.5 | 34.3 | 34.4 | 607/582 | -6/45 | 244.1 | no |  |
| refinement 1 | 4/0.5 | 6/6 | 8/3 | 1.01 | 147.0 | 161.7 | 0.91 | 114.1 | 125.3 | 32.4 | 65.2 | 40.1 | 40.2 | 607/582 | 40/88 | 270.8 | no |  |
| refinement 1 | 4/0.5 | 6/6 | 8/6 | 1.01 | 143.6 | 161.5 | 0.89 | 110.4 | 124.1 | 26.6 | 51.6 | 33.2 | 33.3 | 607/582 | -9/42 | 312.8 | no |  |
| refinement 1 | 4/0.5 | 6/6 | 6/3 | 1.01 | 160.7 | 179.6 | 0.89 | 122.2 | 139.5 | 40.2 | 74.4 | 37.3 | 37.4 | 607/582 | 13/62 | 232.1 | yes |  |
| refinement 2 | 4/0.5 | 6/6 | 8/4 | 1.04 | 182.7 | 205.3 | 0.89 | 142.5 | 160.8 | 32.6 | 73.9 | 39.1 | 39.1 | 555/531 | -17/37 | 284.8 | no |  |
| refinement 2 | 4/0.5 | 6/6 | 6/4 | 1.02 | 158.6 | 179.8 | 0.88 | 121.9 | 138.0 | 36.6 | 67.7 | 34.9 | 35.0 | 590/565 | -16/36 | 244.1 | no |  |
| refinement 2 | 4/0.5 | 6/6 | 8/3 | 1.02 | 154.0 | 170.0 | 0.91 | 121.4 | 131.9 | 33.0 | 69.4 | 40.6 | 40.7 | 590/565 | 29/78 | 270.8 | no |  |
| refinement 2 | 4/0.5 | 6/6 | 8/6 | 1.02 | 151.1 | 169.8 | 0.89 | 116.6 | 131.0 | 27.1 | 54.2 | 33.8 | 33.8 | 590/565 | -19/33 | 312.8 | no |  |
| refinement 2 | 4/0.5 | 6/6 | 6/3 | 1.02 | 168.9 | 188.6 | 0.9 | 129.3 | 147.2 | 40.9 | 78.5 | 37.8 | 37.9 | 590/565 | 1/52 | 232.1 | yes |  |

## Acceptance on the column

Every candidate that holds in ngspice, and the sizing that design/sizing.tcl held before the run where pausense size wrote it from the same specification, is judged on the schematic column of eight rows before anything is written. At every corner and temperature the levels testbench gives the smallest step over the rows, the sign of the steps and the read power, and the strobe testbench reads row 7 at 20 kOhm, where the later of its settling to half a step and its strobe must come within the pattern testbench's read of 45 ns. The standby testbench runs at the highest temperature, and the adapt testbench gives the trim gain at the candidate's own V_READ and the body gain. The stage area is that of the layout code. A candidate is refused when it misses a binding row, the read power budget or the read time, or when a stretch row falls under its floor, the lower of its target and the figure of the committed sizing (the target alone where no sizing is committed). Where the committed sizing is accepted, it gives way only to a candidate whose trim gain, body gain and area are each at least as good as its own. Those candidates are ranked by the stretch rows whose targets they meet and then by their smallest step. The first 2 candidates of that ranking, the last of them replaced by the committed sizing where it is not among them, get a mismatch run, whose spacing counts as one more stretch row (mc_spacing) where it reaches the target of 3 plus two standard errors of a 300-sample sigma, 3.245, at both level ends, and the better of them by the same ranking is chosen. The spacing is an objective and refuses no candidate.

| row | limit | floor |
|---|---|---|
| min_step | min 40 |  |
| step_sign | min 1 |  |
| standby_current | max 100 |  |
| read_power | max 40 |  |
| read_time | max 45 |  |
| trim_gain | min 20 | min 20 |
| body_gain | min 10 | min 10 |
| stage_area | max 400 | max 400 |

Steps and standby are in nA, power in uW, read times in ns, gains in % and areas in um2. Each figure is the worst over the corners and temperatures.

| candidate | MP1 | MN1 | MN2 | V_READ (V) | smallest step | one sign | read power | standby | read time | trim gain | body gain | area | stretch rows met | spacing | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| refinement 2 | 4/0.5 | 6/6 | 6/3 | 1.02 | 185.8 | 1 | 37.93 | 0.403 | 36.31 | 19.52 | 16.36 | 232.1 | body_gain, stage_area |  | refused: trim_gain 19.52 at fast_0, under its floor of 20 |
| refinement 1 | 4/0.5 | 6/6 | 8/4 | 1.02 | 183.6 | 1 | 38.03 | 0.415 | 37.46 | 19.45 | 18.39 | 284.8 | body_gain, stage_area |  | refused: trim_gain 19.45 at fast_0, under its floor of 20 |
| batch 2 | 4/0.5 | 8/6 | 8/4 | 0.96 | 194.6 | 1 | 38.14 | 0.415 | 38.01 | 14.33 | 19.37 | 284.8 | body_gain, stage_area |  | refused: trim_gain 14.33 at fast_0, under its floor of 20 |
| refinement 1 | 4/0.5 | 6/6 | 6/3 | 1.01 | 177.1 | 1 | 37.39 | 0.403 | 35.82 | 26.92 | 18.28 | 232.1 | trim_gain, body_gain, stage_area |  | accepted, not as good as the committed sizing on every stretch row |
| batch 2 | 4/0.5 | 12/6 | 8/4 | 0.9 | 221.0 | 1 | 39.27 | 0.415 | 39.95 | 0.00 | 18.65 | 375.8 | body_gain, stage_area |  | refused: trim_gain 0 at fast_0, under its floor of 20 |
| batch 2, committed | 4/0.5 | 6/6 | 8/4 | 1.01 | 175.0 | 1 | 37.49 | 0.415 | 36.96 | 26.83 | 19.90 | 284.8 | trim_gain, body_gain, stage_area | 2.982 | chosen |
| batch 2 | 4/0.5 | 10/6 | 8/4 | 0.92 | 200.6 | 1 | 38.35 | 0.415 | 38.58 | 14.68 | 21.93 | 284.8 | body_gain, stage_area |  | refused: trim_gain 14.68 at fast_27, under its floor of 20 |
| refinement 1 | 4/0.5 | 6/6 | 8/4 | 1 | 166.7 | 1 | 36.97 | 0.415 | 36.49 | 34.71 | 23.06 | 284.8 | trim_gain, body_gain, stage_area | 2.943 | accepted |
| batch 2 | 4/0.5 | 4/6 | 8/4 | 1.1 | 154.5 | 1 | 37.05 | 0.415 | 36.58 | 19.74 | 18.59 | 284.8 | body_gain, stage_area |  | refused: trim_gain 19.74 at slow_85, under its floor of 20 |
| refinement 1 | 4/0.5 | 6/6 | 8/4 | 0.99 | 158.7 | 1 | 36.46 | 0.415 | 36.04 | 43.14 | 24.04 | 284.8 | trim_gain, body_gain, stage_area |  | accepted |
| batch 3 | 4/0.5 | 8/6 | 8/6 | 0.93 | 145.2 | 1 | 32.21 | 0.400 | 37.54 | 64.19 | 6.86 | 312.8 | trim_gain, stage_area |  | refused: body_gain 6.864 at slow_0, under its floor of 10 |
| batch 3 | 4/0.5 | 10/6 | 8/6 | 0.9 | 156.7 | 1 | 32.85 | 0.400 | 38.48 | 60.26 | 6.77 | 312.8 | trim_gain, stage_area |  | refused: body_gain 6.768 at slow_0, under its floor of 10 |
| batch 3 | 4/0.5 | 4/6 | 8/6 | 1.07 | 132.7 | 1 | 31.64 | 0.400 | 36.58 | 34.82 | 5.35 | 312.8 | trim_gain, stage_area |  | refused: body_gain 5.347 at slow_0, under its floor of 10 |
| batch 3 | 4/0.5 | 6/6 | 8/6 | 0.98 | 137.5 | 1 | 31.81 | 0.400 | 36.82 | 61.31 | 6.79 | 312.8 | trim_gain, stage_area |  | refused: body_gain 6.792 at slow_0, under its floor of 10 |
| batch 3 | 4/0.5 | 3/6 | 8/6 | 1.14 | 127.3 | 1 | 31.37 | 0.400 | 36.50 | 0.00 | 4.70 | 312.8 | stage_area |  | refused: trim_gain 0 at slow_0, under its floor of 20; body_gain 4.699 at slow_0, under its floor of 10 |
| batch 1 | 4/0.5 | 10/6 | 8/8 | 0.85 | 94.7 | 1 | 26.92 | 0.390 | 44.38 | 96.94 | 3.44 | 340.8 | trim_gain, stage_area |  | refused: body_gain 3.439 at slow_0, under its floor of 10 |

### Mismatch runs

Each run holds 300 samples of the column of eight rows at the typical corner and 27 C, on the candidate's cells. A sample is one ngspice run of the levels testbench with the kit's mismatch sections and a seed of its own, from 101 up. Its figures are those of benches/levels.tcl, the smallest of the level steps over the eight rows and row 0's read current at 5 and 20 kOhm. The spacing at each end is the mean smallest step over the sigma of row 0's current there, the figure of the stretch rows mc_spacing_sigmas and mc_spacing_sigmas_20k, against the floor of 3.245. The spacing ratio is the column's spacing over the spacing predicted from the stage's ngspice step and the Pelgrom sigma. The worst row holds the smallest step in the most samples. pausense size prints the cost of each run, the user and system time of its ngspice processes, and leaves it out of this file, so that a rerun writes the same text.

| run | MP1 | MN1 | MN2 | V_READ (V) | mean smallest step (nA) | worst row (samples) | sigma at 5 kOhm predicted/measured (nA) | sigma at 20 kOhm predicted/measured (nA) | spacing at 5 kOhm | spacing at 20 kOhm | spacing ratio at 5/20 kOhm | met |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 4/0.5 | 6/6 | 8/4 | 1.01 | 194.6 | 7 (48 of 300) | 30.9/34.8 | 61.5/65.3 | 5.597 | 2.982 | 0.866/0.919 | no |
| 2 | 4/0.5 | 6/6 | 8/4 | 1 | 183.2 | 7 (50 of 300) | 30.4/34.1 | 58.2/62.3 | 5.376 | 2.943 | 0.869/0.912 | no |

No candidate of the mismatch runs reached the spacing target of 3 (its floor of 3.245) at both level ends. The chosen sizing reached 2.982 at the worse end.

## Chosen sizing by corner

| corner | temperature (C) | model step (nA) | ngspice step (nA) | ratio | ngspice power (uW) | MN2 spare (mV) |
|---|---|---|---|---|---|---|
| typical | 0 | 180.8 | 208.2 | 0.87 | 29.5 | 140 |
| typical | 27 | 173.9 | 199.6 | 0.87 | 29.2 | 150 |
| typical | 85 | 158.7 | 179.3 | 0.88 | 28.5 | 176 |
| slow | 0 | 193.6 | 217.6 | 0.89 | 21.9 | 67 |
| slow | 27 | 184.6 | 206.7 | 0.89 | 22.0 | 79 |
| slow | 85 | 158.8 | 181.7 | 0.87 | 22.0 | 110 |
| fast | 0 | 176.0 | 200.3 | 0.88 | 37.5 | 198 |
| fast | 27 | 171.5 | 193.7 | 0.89 | 36.9 | 207 |
| fast | 85 | 159.5 | 177.5 | 0.90 | 35.6 | 233 |

## Trim and body gains

The model's gains of the chosen sizing are taken as the adapt testbench takes them. V_READ is moved from 100 mV below to 100 mV above its value in steps of 10 mV with MN2's body at 0 V, and the body from -0.3 to +0.3 V in steps of 50 mV at V_READ. A point counts where all steps have one sign and the read power at the lowest level is within 40 uW. The gain is the largest smallest step of the counted points over the smallest step at V_READ and 0 V of body bias, less one.

| corner | temperature (C) | trim gain (%) | best V_READ (V) | body gain (%) | best body bias (V) |
|---|---|---|---|---|---|
| typical | 0 | 89.3 | 1.11 | 41.9 | -0.30 |
| typical | 27 | 77.6 | 1.11 | 38.3 | -0.30 |
| typical | 85 | 61.8 | 1.11 | 30.8 | -0.30 |
| slow | 0 | 106.4 | 1.11 | 47.0 | -0.25 |
| slow | 27 | 93.9 | 1.11 | 47.8 | -0.30 |
| slow | 85 | 68.1 | 1.11 | 38.6 | -0.30 |
| fast | 0 | 26.1 | 1.05 | 32.8 | -0.30 |
| fast | 27 | 37.1 | 1.07 | 30.2 | -0.30 |
| fast | 85 | 49.1 | 1.10 | 25.6 | -0.30 |

## Benchmark

The sizing search was compared with a brute-force search in ngspice over the same space. Both ran on spec/benchmark.tcl, which equals spec/read_path.tcl except that the mismatch spacing target is 0.001 sigma. A mismatch run at every grid point is beyond reach, so neither search applied the mismatch constraint, and the benchmark's sizing can differ from the chosen sizing above.

pausense size ran as described under Method, with its sweep over the full grid, its batches and refinement in ngspice within its count of 856 stage runs, and its mismatch run, which the grid has no counterpart of and which is counted apart. The brute-force grid holds MP1 widths of 0.5, 1, 2, 4 um at 0.5 um, MN1 widths of 1, 2, 4, 8, 12 um and lengths of 0.5, 1, 2, 4, 6 um, and MN2 widths of 0.5, 1, 2, 4, 8 um and lengths of 0.5, 1, 2, 4, 8 um. V_READ runs from 0.6 to 1.2 V in steps of the trim span (0.05 V), so both neighbours of every inner V_READ are grid points and the two ends serve only as neighbours. Of these sizings 2196 can be drawn within 400 um2, and each of them was simulated at every V_READ, corner and temperature, 10 stages a deck. A grid point holds when it meets the ngspice constraints of size::judge at its V_READ at every corner and temperature (the same sign of every step, the read power at the lowest level within 40 uW, MN1 saturated and MN2 linear with 50 and 50 mV to spare from the kit model's V_DSAT). Its objective is the worst step over every corner and temperature at V_READ and V_READ plus and minus 0.05 V, as in size::judge, and area breaks ties. The square-law constraint on node B against MN2's threshold has no ngspice counterpart in size::judge, so the grid does not apply it. A stage run is one stage simulated at one corner and temperature over every level, and both searches count them alike.

| search | stage runs | ngspice processes | wall time (min) | best objective (nA) | MP1 | MN1 | MN2 | V_READ (V) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| pausense size | 810 | 45 | 2.6  | 152.9 | 4/0.5 | 6/4 | 6/3  | 0.95 | 208.1 |
| brute-force grid | 256932 | 25695 | 43.9  | 141.8 | 4/0.5 | 8/6 | 4/2  | 0.95 | 248.4 |

pausense size simulated 30 candidates in 3 batches and 2 refinements, out of 182310 sweep points that met every corrected square-law constraint, and made 1 mismatch run of 300 samples. 8845 points of the grid held in ngspice. The best objective of pausense size is 1.078 times that of the grid, found with 317 times fewer stage runs. pausense size therefore reaches the grid's best objective within a three-hundredth of its stage runs (856). The sweep of pausense size steps more finely than the grid, so its objective can exceed the grid's. These figures come from the run of 2026-12-25, `PAUSENSE_JOBS=5 tclsh benches/sizing/benchmark.tcl`, whose run folders are build/benchmark/size and build/benchmark/grid.
