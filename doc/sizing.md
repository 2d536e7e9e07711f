<!-- written by pausense size from spec/read_path.tcl; do not edit -->

# Sizing of the read stage

This file is written by `pausense size` from spec/read_path.tcl with the fitted model in model/params.tcl. The run of 2026-12-24 found 139130 points of the square-law sweep that meet every constraint but mismatch, predicted the mismatch and the objective of the 9996 best of them, simulated 5 candidates in ngspice and kept the one with the largest simulated worst step.

## Chosen sizing

| device | W/L (um) |
|---|---|
| MP1 | 4/0.5 |
| MN1 | 8/6 |
| MN2 | 8/6 |
| clear device | 1/0.45 |
| compensation device | 3.04/6 |

V_READ is 0.9 V.

## Method

The sweep covers MP1 widths of 0.5, 1, 2, 3, 4 um at 0.5 um, MN1 widths of 1, 2, 3, 4, 6, 8, 10, 12 um and lengths of 0.5, 1, 2, 3, 4, 6 um, MN2 widths of 0.5, 1, 2, 3, 4, 6, 8 um and lengths of 0.5, 1, 2, 3, 4, 6, 8 um, and V_READ from 0.55 to 1.20 V in steps of 0.01 V. At every corner and temperature of the specification a point must keep the read power at the lowest level within 40 uW, MN1 saturated with 50 mV to spare, node B at the highest level 100 mV above MN2's threshold, and MN2 linear with 50 mV to spare. The stage must be drawable and its bounding box at most 400 um2. Points are ranked by the smallest step at the worst corner and temperature, taken over V_READ and V_READ plus and minus 0.05 V, and area breaks ties. The predicted read-current mismatch at the typical corner must leave the smallest step at least 3 sigma at the lowest and the highest level. Candidates are simulated five at a time on the schematic at every corner and temperature, where MN1's saturation and MN2's linear region are judged from the kit model's own V_DSAT with the same margins.

## Candidates

Steps are the smallest of the level steps at the worst corner and temperature at V_READ, in nA, and the objectives the same taken over V_READ and V_READ plus and minus the trim span. Sigmas are the predicted read-current mismatch at the lowest and the highest level at the typical corner. Power is the largest over corners and temperatures, in uW. MN2's spare V_DS is the least over corners, temperatures and levels in the ngspice runs. The candidate kept has the largest ngspice objective of those that hold.

| MP1 | MN1 | MN2 | V_READ (V) | model step | ngspice step | ratio | model objective | ngspice objective | sigma low (nA) | sigma high (nA) | spacing (sigma) | model power | ngspice power | MN2 spare (mV) | area (um2) | holds | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4/0.5 | 6/6 | 8/6 | 0.94 | 98.8 | 111.0 | 0.89 | 73.2 | 82.7 | 23.9 | 38.2 | 3.05 | 29.8 | 30.0 | 96 | 312.8 | yes |  |
| 4/0.5 | 8/6 | 8/6 | 0.9 | 109.3 | 121.7 | 0.90 | 69.5 | 83.1 | 24.3 | 40.1 | 3.14 | 30.4 | 30.6 | 93 | 312.8 | yes | yes |
| 4/0.5 | 10/6 | 8/6 | 0.87 | 110.4 | 127.2 | 0.87 | 63.9 | 80.0 | 24.6 | 41.3 | 3.18 | 30.8 | 31.1 | 93 | 312.8 | yes |  |
| 4/0.5 | 8/6 | 8/6 | 0.89 | 102.5 | 114.3 | 0.90 | 62.5 | 75.8 | 24.0 | 38.4 | 3.05 | 29.9 | 30.1 | 101 | 312.8 | yes |  |
| 4/0.5 | 10/6 | 8/6 | 0.86 | 99.7 | 116.5 | 0.86 | 56.5 | 72.4 | 24.1 | 39.2 | 3.09 | 30.2 | 30.5 | 101 | 312.8 | yes |  |

## Chosen sizing by corner

| corner | temperature (C) | model step (nA) | ngspice step (nA) | ratio | ngspice power (uW) | MN2 spare (mV) |
|---|---|---|---|---|---|---|
| typical | 0 | 124.4 | 145.7 | 0.85 | 23.3 | 164 |
| typical | 27 | 125.9 | 144.1 | 0.87 | 23.2 | 168 |
| typical | 85 | 122.9 | 137.4 | 0.89 | 22.9 | 184 |
| slow | 0 | 112.2 | 126.8 | 0.88 | 16.6 | 93 |
| slow | 27 | 112.4 | 126.4 | 0.89 | 16.8 | 101 |
| slow | 85 | 109.3 | 121.7 | 0.90 | 17.1 | 122 |
| fast | 0 | 140.1 | 160.9 | 0.87 | 30.6 | 223 |
| fast | 27 | 141.5 | 159.1 | 0.89 | 30.3 | 226 |
| fast | 85 | 137.6 | 151.8 | 0.91 | 29.6 | 239 |

## Benchmark

The sizing search was compared with a brute-force search in ngspice over the same space. Both ran on spec/benchmark.tcl, which equals spec/read_path.tcl except that the mismatch spacing target is 0.001 sigma. A mismatch run at every grid point is beyond reach, so neither search applied the mismatch constraint, and the benchmark's sizing can differ from the chosen sizing above.

pausense size ran as described under Method, with its sweep over the full grid and its ngspice checks of five candidates at a time. The brute-force grid holds MP1 widths of 0.5, 1, 2, 4 um at 0.5 um, MN1 widths of 1, 2, 4, 8, 12 um and lengths of 0.5, 1, 2, 4, 6 um, and MN2 widths of 0.5, 1, 2, 4, 8 um and lengths of 0.5, 1, 2, 4, 8 um. V_READ runs from 0.6 to 1.2 V in steps of the trim span (0.05 V), so both neighbours of every inner V_READ are grid points and the two ends serve only as neighbours. Of these sizings 2196 can be drawn within 400 um2, and each of them was simulated at every V_READ, corner and temperature, 10 stages a deck. A grid point holds when it meets the ngspice constraints of size::judge at its V_READ at every corner and temperature (the same sign of every step, the read power at the lowest level within 40 uW, MN1 saturated and MN2 linear with 50 and 50 mV to spare from the kit model's V_DSAT). Its objective is the worst step over every corner and temperature at V_READ and V_READ plus and minus 0.05 V, as in size::judge, and area breaks ties. The square-law constraint on node B against MN2's threshold has no ngspice counterpart in size::judge, so the grid does not apply it. A stage run is one stage simulated at one corner and temperature over every level, and both searches count them alike.

| search | stage runs | ngspice processes | wall time (min) | best objective (nA) | MP1 | MN1 | MN2 | V_READ (V) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| pausense size | 135 | 9 | 2.7  | 118.9 | 4/0.5 | 6/6 | 8/3  | 1 | 270.8 |
| brute-force grid | 256932 | 25695 | 26.0  | 141.8 | 4/0.5 | 8/6 | 4/2  | 0.95 | 248.4 |

pausense size simulated 5 candidates out of 139130 sweep points that met every square-law constraint, and 8845 points of the grid held in ngspice. The best objective of pausense size is 0.838 times that of the grid, found with 1903 times fewer stage runs. The sweep of pausense size steps more finely than the grid, so its objective can exceed the grid's. These figures come from the run of 2026-12-24, `PAUSENSE_JOBS=6 tclsh benches/sizing/benchmark.tcl`, whose run folders are build/benchmark/size and build/benchmark/grid.
