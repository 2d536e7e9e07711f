# Testbench cost

signoff runs the levels, standby, strobe and pattern testbenches on the extracted column (parasitics rc) at the nine locked points of corner and temperature, the levels testbench also in every mismatch sample (300 for the stretch rows), and the strobe_mc testbench in 40 mismatch samples at fast and 0 C. The replica_reference_shorted fault runs the strobe testbench again at the nine points, and the compensation_removed fault the pattern testbench. The cost of one run therefore sets the time of the spec stage, and CI must finish within 45 minutes on two cores.

## Cost of one run

| testbench | analyses | core-seconds |
|---|---|---|
| levels | eight DC sweeps of 16 levels | 2.3 |
| standby | two operating points | 0.5 |
| strobe | 18 operating points, eight reads to 80 ns with a largest step of 50 ps, one read to 80 ns at 0.1 ns | 49 |
| strobe, former timing | 18 operating points, ten reads to 90 ns at 20 ps | 149 |
| pattern | eight DC sweeps of 16 levels, the pattern of eight reads from 300 ns to 900 ns, and seven transients of one or two reads for the recovery, all with a largest step of 200 ps | 29 |
| strobe_mc | two operating points and one read to 80 ns at 50 ps, at fast and 0 C in one mismatch sample | 4.4 |

Each cost is the user and system time of ngspice for one run at the typical corner and 27 C. The decks were written by `signoff sim signoff/read_column.toml BENCH --corner typical --at temp=27 --samples 0` and run once more with ngspice alone under /usr/bin/time, pinned to core 2 or 3 by taskset, on 2026-12-24. Levels is the mean of three runs (2.27 to 2.38 s) and standby of three (0.47 to 0.51 s), and the strobe testbench took 48.6 and 48.9 s. At slow and 85 C the strobe testbench took 51.1 s against 157.1 s with the former timing. Reading the netlist and the models takes 0.35 s of every run. The times follow the load of the machine, and a first run of the former strobe testbench through signoff sim took 184 s.

The pattern and strobe_mc testbenches were timed in the same way on 2026-12-24, from the decks of the signoff run in the project's root (build/signoff/read_column/spec/), pinned to core 7. The pattern testbench at typical and 27 C took 28.0 and 30.1 s, and strobe_mc in mismatch sample 1 at fast and 0 C took 4.3, 4.3 and 4.5 s. In the same session the strobe testbench at typical and 27 C took 39.7 s against the 49 s above, so the machine ran about a fifth faster than when that figure was taken. Over the nine points the pattern testbench took 263 core-seconds in a `signoff sim` run, 29 s a run on average, and a copy at slow and 85 C took 38.9 s. strobe_mc costs about a tenth of a run of the strobe testbench and 4 % of the 105 s that the strobe testbench took at its former timing.

The pattern testbench adds about 530 core-seconds to a CI run, 263 for the spec stage (read_pattern and strobe_idle read the same runs) and as many for the compensation_removed fault, and strobe_mc adds about 180 core-seconds for its 40 samples.

With both testbenches and the compensation_removed fault in place, `.ci/run` on a clean clone with an empty HOME took 1295 s on 2026-12-24, pinned by taskset to cores 2 and 3, which no other job used. signoff's spec stage took 805 s of it and its faults 430 s. The same run on the commit before the two testbenches, pinned to cores 0 and 1 at the same time, took 1101 s (spec 598 s, faults 441 s), so CI stays within the 45 minutes above.

## Strobe testbench timing

Both enables fall at 2 ns and every read stops at 80 ns. The stop was chosen at the former sizing (MN1 8/6, MN2 8/6, 11 replica load devices, one chain stage), whose slowest strobe came 53.0 ns after assertion (slow, 85 C). At the present sizing the slowest strobe comes 37.7 ns after assertion (slow, 85 C, doc/strobe.md), so the stop leaves 42 ns. A strobe that has not risen by the stop fails the measure t_strobe. When the current is still outside the half-step band at the stop, its band is moved below zero, so the measure settled finds no crossing and fails, also where the current had entered the band and left it again. Since the settling is the last crossing of the band and the current must be inside the band at the stop, every read shows the current staying inside the band from the settling past the strobe. signoff voids a run whose measure fails. Copies of the testbench stopped at 40 ns (before the strobe) and at 33 ns (before the settling) were run by signoff sim at typical and 27 C, and both runs were voided ("the measure t_strobe found nothing" and "the measure t_strobe, settled found nothing").

The reads are taken with a largest step of 50 ps. Rows 0 and 7 were read at slow and 85 C and at fast and 0 C, and row 7 at typical and 27 C, with largest steps from 20 to 100 ps. At 100 ps the replica's node B crossed half the supply 11 ps late (typical, 27 C) and the strobe came up to 22 ps late, which moved the margin by up to 0.06 points, while 50 ps kept every figure within 5 ps of the former timing.

Row 0 read through rvread is the first read of the kick study, so kick_ratio takes row 0's settling from the row loop, and only the read with v_read straight from its source is added. That read needs only the settling, so it is taken at a step of 0.1 ns, and kick_ratio stays within 0.0001 of the former figure (table below).

## Comparison with the former timing

The comparison below was made at the former sizing. Both testbenches were run on 2026-12-24 by `signoff sim signoff/read_column.toml strobe --corner typical,slow,fast --at temp=0,27,85 --samples 0` on the extracted column, the former one from a copy of its deck in build/. The changes are new minus former, over the eight rows of each point.

| point | least margin, former (%) | least margin, new (%) | margin change (points) | settling change (ps) | strobe change (ps) | kick_ratio, former | kick_ratio, new |
|---|---|---|---|---|---|---|---|
| typical, 0 C | 22.97 | 22.99 | +0.011 to +0.016 | -3.7 to -2.8 | -0.1 to +1.0 | 0.9735 | 0.9735 |
| typical, 27 C | 28.19 | 28.20 | +0.012 to +0.017 | -4.2 to -3.0 | -0.3 to +0.3 | 0.9748 | 0.9748 |
| typical, 85 C | 35.25 | 35.26 | +0.012 to +0.016 | -4.3 to -3.3 | -1.1 to -0.5 | 0.9768 | 0.9768 |
| slow, 0 C | 53.72 | 53.73 | +0.006 to +0.018 | -4.4 to -1.8 | -2.2 to -0.6 | 0.9815 | 0.9815 |
| slow, 27 C | 56.20 | 56.21 | +0.010 to +0.019 | -4.9 to -2.3 | -1.8 to -0.1 | 0.9825 | 0.9824 |
| slow, 85 C | 60.37 | 60.38 | +0.012 to +0.020 | -4.2 to -2.8 | -0.9 to +0.1 | 0.9832 | 0.9832 |
| fast, 0 C | 12.05 | 12.06 | +0.012 to +0.016 | -4.7 to -3.4 | -0.4 to +0.3 | 0.9662 | 0.9662 |
| fast, 27 C | 15.22 | 15.23 | +0.014 to +0.017 | -4.3 to -3.3 | +0.2 to +0.5 | 0.9678 | 0.9679 |
| fast, 85 C | 19.01 | 19.02 | +0.011 to +0.017 | -4.6 to -3.2 | -0.6 to +0.6 | 0.9706 | 0.9706 |

The larger step puts the settling 2 to 5 ps earlier, so every margin reads 0.006 to 0.020 points higher. Row 7 is the worst row at every point with both timings, kick_ratio moved by less than 0.0001 and strobe_idle_v by less than 1 nV. Fast and 0 C, the point of least margin, reads as follows.

| row | settling, former (ns) | settling, new (ns) | strobe, former (ns) | strobe, new (ns) | margin, former (%) | margin, new (%) |
|---|---|---|---|---|---|---|
| 0 | 31.103 | 31.100 | 35.456 | 35.457 | 14.00 | 14.01 |
| 1 | 31.290 | 31.287 | 35.460 | 35.460 | 13.33 | 13.34 |
| 2 | 31.292 | 31.288 | 35.461 | 35.461 | 13.32 | 13.33 |
| 3 | 31.443 | 31.438 | 35.463 | 35.462 | 12.78 | 12.80 |
| 4 | 31.446 | 31.442 | 35.464 | 35.463 | 12.78 | 12.79 |
| 5 | 31.569 | 31.565 | 35.465 | 35.464 | 12.34 | 12.35 |
| 6 | 31.580 | 31.576 | 35.466 | 35.465 | 12.30 | 12.32 |
| 7 | 31.651 | 31.647 | 35.465 | 35.465 | 12.05 | 12.06 |

With the new timing, `signoff run signoff/read_column.toml --only faults` on 2026-12-24 still caught replica_reference_shorted, whose least strobe margin was -36.96 % at fast and 0 C, while the clean copy met strobe_margin with 12.06 % at the same point.

## Levels testbench

The levels testbench is left as it is. Of its 2.3 s, 0.35 s is the reading of the netlist and about 0.24 s goes to each row's sweep of 16 levels, and every level is needed for min_step_na. At 300 mismatch samples its runs take about 11.5 core-minutes.

The kit's KLU solver (`.options klu` in the deck) was tried on 2026-12-24. It cut one levels run to 1.30 s from 2.24 s and one strobe run to 31.7 s from 48.6 s, with the same printed figures at typical and 27 C. A copy of the levels testbench with KLU was then run by `signoff sim` at the nine locked points, each with 40 mismatch samples (369 runs), beside the present testbench. In 42 runs min_step_na differed, in four of them by more than 0.01 nA and at most by 10.9 nA (fast, 27 C, sample 2, where the KLU run read row 3 with steps of 147, 168 and 143 nA against 154, 159 and 162 nA). KLU was therefore left out of the testbenches at that time, as the kit's ngspice start-up file also warns that it does not yet work for every simulation. It was adopted later for every testbench, and the section "Solver" compares two whole sign-off runs without and with it.

## Adapt testbench

The adapt testbench reads every row. For each row it runs two nested DC sweeps, the level resistor inside and the setting outside, one over v_read from 100 mV under its bias up to the supply in steps of 10 mV (23 settings at slow, 29 at typical and 35 at fast) and one over the body bias (13 settings), so a run at typical holds 16 sweeps of 672 operating points in all. The former testbench read row 7 only, in 34 DC sweeps of 16 levels with v_read up to 100 mV above its bias, and took 10.8, 9.4 and 9.9 s with ngspice alone on core 4 (2026-12-24). A nested sweep starts each setting from the solution of the last one, where the former sweeps each started from zero with gmin stepping, so eight rows and the wider span cost about 1.6 times the former run and not eight times. The currents of row 7 agree with those of the former sweeps within 2.1 pA at typical and 27 C.

The decks at typical and 27 C written by `signoff sim signoff/read_column.toml adapt --samples 0` and by `signoff sim signoff/read_column.toml levels --corner typical --at temp=27 --samples 0` on 2026-12-24 were run again with ngspice alone, three times each and pinned to core 2, while other jobs loaded the machine. The adapt testbench took 21.8, 24.5 and 21.2 s of user and system time, the former deck 13.5, 15.9 and 13.6 s, and the levels testbench 3.5, 3.3 and 3.4 s against the 2.3 s above. The present adapt testbench therefore costs about 15 core-seconds a run on the scale of the table above, and 22 in that session. The `signoff sim` run of the nine points on cores 2 and 3 took 221 core-seconds of user time (129 s), against 97 core-seconds for the former testbench. Its rows take no mismatch samples and no fault runs it, so it adds about 120 core-seconds to a CI run over the former testbench. With `.option klu` the adapt run at typical and 27 C took 11.3 s and printed the same figures.

## Ramp testbench

The ramp testbench runs three transients of the whole column, the supply ramped from 0 V in 10 ns, 100 ns and 1 us, each with a largest step of a hundredth of the ramp and stopped 100 ns after the ramp, and four pairs of DC sweeps of the receiver inverter, at 10 mV and then at 1 mV around the crossing. Every DC point solves the column too. A single 1 mV sweep over the whole supply cost about 5 s a run, and the two-step sweep gives the same thresholds within 2 uV. Its deck at typical and 27 C took 7.9, 8.3 and 7.9 s with ngspice alone in the session above, pinned to core 2, so about 5.5 core-seconds a run on the scale of the table above. The `signoff sim` run of the nine points on cores 2 and 3 took 76 core-seconds of user time (43 s). Its rows take no mismatch samples and no fault runs it. With `.option klu` the run at typical and 27 C took 3.4 s and printed the same figures.

## Solver

Every simulation of the sign-off selects ngspice's KLU solver (options = "klu" in the [spice] table of signoff/read_column.toml), and pausense adds `.options klu` below the title of every deck that it writes (runs::prepare). The strobe deck of the extracted column at typical and 27 C, taken from the sign-off run below, took 28.1 core-seconds with KLU against 47.8 without, both pinned to a core of their own on 2026-12-24, and every margin, settling time and strobe time that it printed was the same to the printed digits. Only strobe_idle_v moved, at 2.9e-10 V, which is the solver's noise.

The table compares two whole sign-off runs of the same design on 2026-12-24, `make signoff` on a clean clone of the commit before KLU and of the commit that selects it, without and with KLU. The second run also ran signoff without address randomisation, which fixes the extracted netlist (Verification of the read column, section "Repeatable runs"). Each figure is the worst of the row over its points, as the row judges it, and the last column is the largest relative change of the row at any one point.

| row | limit | worst, without KLU | worst, with KLU | largest change at one point |
|---|---|---|---|---|
| min_step | at least 40 nA | 181.363 nA (fast temp=85) | 181.363 nA (fast temp=85) | 0 % |
| step_sign | at least 1 | 1  (typical temp=0) | 1  (typical temp=0) | 0 % |
| step_sign_mc | at least 1 | 1  (typical sample 1) | 1  (typical sample 1) | 0 % |
| read_power | at most 40 uW | 37.9662 uW (fast temp=0) | 37.9662 uW (fast temp=0) | 4.5e-06 % |
| standby_current | at most 100 nA | 0.427909 nA (fast temp=85) | 0.427951 nA (fast temp=85) | 0.83 % |
| strobe_margin | at least 10 % | 11.9778 % (fast temp=0) | 11.9778 % (fast temp=0) | 0 % |
| read_pattern | at most 0 | 0  (typical temp=0) | 0  (typical temp=0) | 0 % |
| mc_step_mean (stretch) | none (measured) | 204.968 nA (typical, mean of 300 samples) | 204.968 nA (typical, mean of 300 samples) | 3.3e-08 % |
| mc_sigma_5k (stretch) | none (measured) | 37.4828 nA (typical, sigma of 300 samples) | 37.4828 nA (typical, sigma of 300 samples) | 0 % |
| mc_sigma_20k (stretch) | none (measured) | 72.11 nA (typical, sigma of 300 samples) | 72.11 nA (typical, sigma of 300 samples) | 0 % |
| strobe_margin_mc (stretch) | at least 10 % | 7.70539 % (fast temp=0 sample 9) | 7.70539 % (fast temp=0 sample 9) | 0 % |
| trim_gain (stretch) | at least 20 % | 19.4518 % (fast temp=0) | 19.4518 % (fast temp=0) | 0 % |
| body_gain (stretch) | at least 10 % | 18.5473 % (slow temp=0) | 18.5473 % (slow temp=0) | 0 % |
| stage_area (stretch) | at most 400 um2 | 284.76 um2 (the bounding box of read_stage) | 284.76 um2 (the bounding box of read_stage) | 0 % |
| strobe_idle | at most 0.114 V | 0.000346711 V (fast temp=85) | 0.000346711 V (fast temp=85) | 0 % |

The standby current moves because it is a few tens of pA at slow and typical and 85 C, near ngspice's absolute current tolerance of 1 pA. Two runs of the commit before KLU differed there by up to 0.39 % as well. pausense fit wrote model/params.tcl unchanged with KLU (`make fit`, 2026-12-24), and so did `make size` with design/sizing.tcl and doc/sizing.md and `make strobe` with design/replica.tcl and doc/strobe.md, while `make verilog` moved coefficients of the slow corner by amounts that the model check does not see and `make trends` one figure of doc/trends.md by 0.1 nA. With KLU, `.ci/run` on a clean clone of commit 3a7d7ff with an empty HOME took 1011 s on two cores (`taskset -c 0,1`, 2026-12-24), of which signoff's spec stage took 589 s and its faults 312 s, against 2114 s (spec 1335 s, faults 678 s) measured on a clean clone before KLU, with the 300-sample rows in place.

## Tests and view checks

The view checks add little to CI. Measured with /usr/bin/time under `taskset -c 6,7` on 2026-12-24, tests/symbol.test took 0.3 core-seconds, `make symbol` and `make lef` under 0.2 each, and `make model-check` 7.9 (18 ngspice runs). With the span warning, tests/verilog.test took 0.7 core-seconds and `make model-check` 12.2 including the compile of the model (`taskset -c 6,7`, 2026-12-24). The mn2_base_size_model fault costs its rebuild of the netlists and layouts (about 1 s) and one `make model-check`. tests/acceptance.test runs two samples of the column in ngspice and took 1.7 core-seconds (`taskset -c 0,7`, 2026-12-25). With the views, `.ci/run` on a clean clone took 1292 s on two cores (`taskset -c 6,7`, 2026-12-24), and signoff's faults check caught mn2_base_size_model there (make model-check exited with 2 and printed "outside a quarter step").

## Sizing and strobe runs

A fresh clone of commit f2b70fa with an empty HOME took 1366 s for `taskset -c 0,1 make size` on two cores (2026-12-25, 2630 core-seconds): the sweep, 648 stage runs of the search, 480 runs of the acceptance on the column and two mismatch runs of 300 samples. It wrote the same design/sizing.tcl as the run in the project's root, and its doc/sizing.md differed only in the cost of the mismatch runs, which doc/sizing.md now leaves out. A fresh clone of commit 51ce42c, which holds the sizing and doc/sizing.md that `make size` wrote, took 958 s for the same command with an empty HOME (2026-12-25, 1824 core-seconds), chose the same sizing and left git status clean. `make strobe` took 1014 s on two cores and 427 s on five (`taskset -c 2,3` and `taskset -c 0-4`, on fresh clones of 2026-12-24), and its git status was clean there; it was not run again on a clean clone at the present sizing.

## Testbenches of the V_READ trim DAC

`signoff run signoff/vread_dac.toml` runs the DAC's testbenches at the nine locked points (dac_off at 85 C only), on the DAC extracted with "rc" and, where the column is the load, on the column extracted with "rc". Its drc, lvs and pex repeat those of the column's cells and add the DAC's, 13 s in all.

| testbench | analyses | core-seconds a run |
|---|---|---|
| dac | 32 two-point sweeps of a 100 nA probe into v_read, one a code | 37 |
| dac_off | 32 operating points of the disabled DAC | 34 |
| dac_wake | 32 operating points and three transients to 1.2 us at a largest step of 2 ns, with the column | 62 |
| dac_column | 24 DC sweeps of the DAC alone over its two low code bits (96 outputs), 96 DC sweeps of one row over 16 levels with v_read from a source, then 16 DC sweeps of every row, four operating points and two reads to 80 ns at 50 ps with the DAC in place | 177 with 96 operating points for the outputs |

Each figure is the wall time from a run's first deck to its last log, summed over the runs of one testbench and divided by their number, in the `make signoff-dac` of 2026-12-25 pinned to six cores with six runs at once, whose report the datasheet names. Its spec stage took 499 s there and its faults 197 s. Every operating point of the extracted DAC needs dynamic gmin stepping, about a second each, which makes most of the cost of dac_off and of the DAC's outputs in dac_column. The schematic decoder converged only by source stepping at the default gmin (85 s for one run of the dac testbench on one core), so the DAC's decks set gmin to 1e-15. The dac testbench took 71 s a run with an operating point and a transfer function a code, and the probe sweep gives the same output resistance (15.516 kOhm at typical and 27 C) in half the analyses. dac_column took about 240 s of choice a run with the DAC in the circuit against 110 s with its outputs applied from a source. Its outputs were then taken in sweeps of the two low code bits, each point starting from the last: a run at fast and 0 C took 34 s for them against 96 to 111 s with an operating point a code in the run above, with the same figures (`signoff sim signoff/vread_dac.toml dac_column --corner fast --at temp=0` on 2026-12-25, one run on six cores). The decks of dac, dac_off and dac_wake still take an operating point a code, and the same sweeps would shorten them.

## Crossings configuration

`make signoff-crossings` runs the strobe testbench on the extracted column at four corners and three temperatures (12 runs, at the cost of the strobe testbench in the table above), and the fault chain_one_stage builds the column again with one chain stage and runs the same 12. In `.ci/run` on a clean clone of commit 215a35e on two cores (2026-12-25) the configuration took 280 s: spec 142 s, faults 121 s, and DRC, LVS and extraction of the column 17 s. In the project's root on eight cores (`make signoff-crossings`, 2026-12-25) it took 111 s of wall time and 630 core-seconds. The stretch row strobe_margin_mc_crossings, added after that CI run, reads the strobe_mc testbench in 40 mismatch samples at one point (about 4.4 core-seconds a sample, table above), about 90 s more on two cores; with it `taskset -c 2-7 make signoff-crossings` took 107 s of wall time (spec 66 s, faults 40 s) on 2026-12-25.
