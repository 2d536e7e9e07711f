<!-- written by pausense size from spec/read_path.tcl; do not edit -->

# Sizing of the read stage

This file is written by `bin/pausense size spec/read_path.tcl` with the fitted model in model/params.tcl. Its run swept 776160 points by the square law, simulated 24 candidates in ngspice in 648 of a fixed count of 856 stage runs, and made 1 mismatch run of 300 samples, counted apart. A stage run is one stage simulated at one corner and temperature over every level.

## Chosen sizing

| device | W/L (um) |
|---|---|
| MP1 | 4/0.5 |
| MN1 | 6/6 |
| MN2 | 8/4 |
| clear device | 1/0.45 |
| compensation device | 2.28/6 |

V_READ is 1.02 V. Its objective in ngspice is 145.2 nA and its read power 38.0 uW at the worst corner.

## Method

The sweep covers MP1 widths of 0.5, 1, 2, 3, 4 um at 0.5 um, MN1 widths of 1, 2, 3, 4, 6, 8, 10, 12 um and lengths of 0.5, 1, 2, 3, 4, 6 um, MN2 widths of 0.5, 1, 2, 3, 4, 6, 8 um and lengths of 0.5, 1, 2, 3, 4, 6, 8 um, and V_READ from 0.55 to 1.20 V in steps of 0.01 V. Every point that can be drawn within 400 um2 and whose first stage solves at every corner keeps its worst step, read power and MN1 and MN2 spares as numbers, and the constraints are applied to them afterwards. At every corner and temperature a point must keep the read power at the lowest level within 40 uW, MN1 saturated with 50 mV to spare, node B at the highest level 100 mV above MN2's threshold, and MN2 linear with 50 mV to spare. Points are ranked by the smallest step at the worst corner and temperature, taken over V_READ and V_READ plus and minus 0.05 V, and area breaks ties. The predicted spacing (the step at the typical corner over the larger of the predicted sigmas at the lowest and the highest level) must reach 3.245, the target of 3 plus two standard errors of a sigma over 300 samples. A batch holds at most 5 candidates, each of its own MN1 and MN2 geometry, and every candidate is simulated at every corner and temperature at V_READ and V_READ plus and minus the trim span, where MN1's saturation and MN2's linear region are judged from the kit model's own V_DSAT with the same margins. The corrections are fitted from the first batch, and every later batch is filtered and ranked with them. Batches go on while the best ngspice objective grows by more than 1 % and the count allows, and the best is then refined at V_READ plus and minus 10 and 20 mV and one step of MN2's width, length or both either way. The best candidate that holds is kept only if a mismatch run of 300 fixed-seed samples of the single stage at the typical corner meets the spacing target at both level ends. A failed run makes its ratio of measured to predicted sigma a fifth correction, and at most 2 runs are made.

## Corrections

The offsets are the kit's V_DSAT spare less the model's, the least over the candidates of the first batch. The power ratio is the greatest and the step ratio (at the typical corner) the least of the ratios of ngspice over the model, so that each keeps its constraint on the safe side.

| correction | value |
|---|---|
| MN1 spare offset | -36.0 mV |
| MN2 spare offset | 37.5 mV |
| power ratio | 1.011 |
| step ratio | 1.161 |
| sigma ratio | 1.000 |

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
| batch 2 | 4/0.5 | 6/6 | 8/4 | 1.01 | 158.7 | 177.5 | 0.89 | 120.5 | 137.2 | 30.9 | 61.5 | 37.4 | 37.5 | 607/582 | 18/67 | 284.8 | yes |  |
| batch 2 | 4/0.5 | 12/6 | 8/4 | 0.9 | 195.8 | 223.4 | 0.88 | 114.1 | 139.3 | 32.6 | 73.4 | 39.3 | 39.3 | 602/573 | 16/63 | 375.8 | yes |  |
| batch 2 | 4/0.5 | 10/6 | 8/4 | 0.92 | 181.4 | 202.6 | 0.9 | 113.8 | 135.4 | 31.7 | 67.0 | 38.4 | 38.3 | 619/592 | 23/71 | 284.8 | yes |  |
| batch 2 | 4/0.5 | 4/6 | 8/4 | 1.1 | 138.4 | 156.5 | 0.88 | 113.7 | 126.7 | 30.4 | 58.3 | 36.8 | 37.1 | 574/551 | 15/62 | 284.8 | yes |  |
| batch 3 | 4/0.5 | 8/6 | 8/6 | 0.93 | 131.6 | 146.0 | 0.9 | 93.5 | 107.3 | 25.6 | 46.4 | 32.1 | 32.2 | 667/639 | 23/69 | 312.8 | yes |  |
| batch 3 | 4/0.5 | 6/6 | 8/6 | 0.98 | 122.9 | 138.2 | 0.89 | 93.3 | 104.9 | 25.3 | 44.9 | 31.7 | 31.8 | 657/630 | 20/67 | 312.8 | yes |  |
| batch 3 | 4/0.5 | 4/6 | 8/6 | 1.07 | 116.1 | 133.4 | 0.87 | 92.7 | 105.8 | 25.2 | 44.2 | 31.4 | 31.6 | 618/594 | 13/59 | 312.8 | yes |  |
| batch 3 | 4/0.5 | 10/6 | 8/6 | 0.9 | 142.9 | 157.6 | 0.91 | 89.8 | 106.5 | 26.1 | 48.9 | 32.8 | 32.8 | 661/632 | 21/66 | 312.8 | yes |  |
| batch 3 | 4/0.5 | 3/6 | 8/6 | 1.14 | 109.0 | 127.9 | 0.85 | 89.6 | 104.2 | 24.9 | 42.7 | 31.0 | 31.4 | 578/558 | 13/57 | 312.8 | yes |  |
| refinement 1 | 4/0.5 | 6/6 | 8/4 | 1 | 150.5 | 169.0 | 0.89 | 113.8 | 129.4 | 30.4 | 58.2 | 36.8 | 37.0 | 624/598 | 29/76 | 284.8 | yes |  |
| refinement 1 | 4/0.5 | 6/6 | 8/4 | 1.02 | 166.8 | 186.4 | 0.89 | 127.5 | 145.2 | 31.4 | 65.2 | 37.9 | 38.0 | 590/565 | 7/57 | 284.8 | yes | yes |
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

## Mismatch acceptance

Each run holds 300 samples of the single stage at the typical corner and 27 C, in decks of 10 stages with seeds from 101 up, one seed a deck. The spacing is the mean smallest step over the sigma at each level end, and the target is 3.

| run | MP1 | MN1 | MN2 | V_READ (V) | mean step (nA) | sigma low predicted/measured (nA) | sigma high predicted/measured (nA) | spacing low | spacing high | met |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 4/0.5 | 6/6 | 8/4 | 1.02 | 211.9 | 31.4/32.5 | 65.2/64.8 | 6.52 | 3.27 | yes |

## Chosen sizing by corner

| corner | temperature (C) | model step (nA) | ngspice step (nA) | ratio | ngspice power (uW) | MN2 spare (mV) |
|---|---|---|---|---|---|---|
| typical | 0 | 193.0 | 222.1 | 0.87 | 29.9 | 129 |
| typical | 27 | 184.4 | 212.0 | 0.87 | 29.6 | 140 |
| typical | 85 | 166.8 | 188.8 | 0.88 | 28.9 | 168 |
| slow | 0 | 208.2 | 233.1 | 0.89 | 22.2 | 57 |
| slow | 27 | 197.4 | 220.3 | 0.90 | 22.2 | 70 |
| slow | 85 | 167.5 | 191.8 | 0.87 | 22.2 | 102 |
| fast | 0 | 186.6 | 212.8 | 0.88 | 38.0 | 186 |
| fast | 27 | 180.9 | 205.0 | 0.88 | 37.4 | 196 |
| fast | 85 | 167.0 | 186.4 | 0.90 | 36.1 | 224 |

## Trim and body gains

The model's gains of the chosen sizing are taken as the adapt testbench takes them. V_READ is moved from 100 mV below to 100 mV above its value in steps of 10 mV with MN2's body at 0 V, and the body from -0.3 to +0.3 V in steps of 50 mV at V_READ. A point counts where all steps have one sign and the read power at the lowest level is within 40 uW. The gain is the largest smallest step of the counted points over the smallest step at V_READ and 0 V of body bias, less one.

| corner | temperature (C) | trim gain (%) | best V_READ (V) | body gain (%) | best body bias (V) |
|---|---|---|---|---|---|
| typical | 0 | 89.0 | 1.12 | 42.6 | -0.30 |
| typical | 27 | 77.2 | 1.12 | 38.9 | -0.30 |
| typical | 85 | 61.3 | 1.12 | 31.1 | -0.30 |
| slow | 0 | 91.9 | 1.11 | 38.8 | -0.25 |
| slow | 27 | 94.0 | 1.12 | 42.7 | -0.25 |
| slow | 85 | 67.7 | 1.12 | 39.0 | -0.30 |
| fast | 0 | 18.9 | 1.05 | 33.2 | -0.30 |
| fast | 27 | 29.9 | 1.07 | 30.6 | -0.30 |
| fast | 85 | 42.4 | 1.10 | 25.8 | -0.30 |

## Benchmark

The sizing search was compared with a brute-force search in ngspice over the same space. Both ran on spec/benchmark.tcl, which equals spec/read_path.tcl except that the mismatch spacing target is 0.001 sigma. A mismatch run at every grid point is beyond reach, so neither search applied the mismatch constraint, and the benchmark's sizing can differ from the chosen sizing above.

pausense size ran as described under Method, with its sweep over the full grid, its batches and refinement in ngspice within its count of 856 stage runs, and its mismatch run, which the grid has no counterpart of and which is counted apart. The brute-force grid holds MP1 widths of 0.5, 1, 2, 4 um at 0.5 um, MN1 widths of 1, 2, 4, 8, 12 um and lengths of 0.5, 1, 2, 4, 6 um, and MN2 widths of 0.5, 1, 2, 4, 8 um and lengths of 0.5, 1, 2, 4, 8 um. V_READ runs from 0.6 to 1.2 V in steps of the trim span (0.05 V), so both neighbours of every inner V_READ are grid points and the two ends serve only as neighbours. Of these sizings 2196 can be drawn within 400 um2, and each of them was simulated at every V_READ, corner and temperature, 10 stages a deck. A grid point holds when it meets the ngspice constraints of size::judge at its V_READ at every corner and temperature (the same sign of every step, the read power at the lowest level within 40 uW, MN1 saturated and MN2 linear with 50 and 50 mV to spare from the kit model's V_DSAT). Its objective is the worst step over every corner and temperature at V_READ and V_READ plus and minus 0.05 V, as in size::judge, and area breaks ties. The square-law constraint on node B against MN2's threshold has no ngspice counterpart in size::judge, so the grid does not apply it. A stage run is one stage simulated at one corner and temperature over every level, and both searches count them alike.

| search | stage runs | ngspice processes | wall time (min) | best objective (nA) | MP1 | MN1 | MN2 | V_READ (V) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| pausense size | 810 | 45 | 2.6  | 152.9 | 4/0.5 | 6/4 | 6/3  | 0.95 | 208.1 |
| brute-force grid | 256932 | 25695 | 43.9  | 141.8 | 4/0.5 | 8/6 | 4/2  | 0.95 | 248.4 |

pausense size simulated 30 candidates in 3 batches and 2 refinements, out of 182310 sweep points that met every corrected square-law constraint, and made 1 mismatch run of 300 samples. 8845 points of the grid held in ngspice. The best objective of pausense size is 1.078 times that of the grid, found with 317 times fewer stage runs. pausense size therefore reaches the grid's best objective within a three-hundredth of its stage runs (856). The sweep of pausense size steps more finely than the grid, so its objective can exceed the grid's. These figures come from the run of 2026-12-25, `PAUSENSE_JOBS=5 tclsh benches/sizing/benchmark.tcl`, whose run folders are build/benchmark/size and build/benchmark/grid.
