# mc_spacing, attempt 3

## Change

Attempt 2 showed that MN1's gate area, which the spacing needs, is limited by the wake of v_read. Its source in the locked limits (rvread of 20 kOhm with cvread of 0.5 pF on the pin) charges the MN1 gates of eight rows and the replica, and the pattern testbench reads its first row 300 ns after the source steps up. The sweep of pausense size got the condition that v_read lies within 2 mV of its bias at that read, about a tenth of a step at the 0.05 steps a mV of the signed sizing, taken over one time constant of rvread with cvread and nine MN1 gates at the kit's oxide capacitance of 4.65 fF/um2. For the signed sizing the condition gives 0.58 mV (0.6 mV in the pattern deck at 299 ns) and for attempt 2's MN1 of 10/8 it gives 19.9 mV (14.0 mV in the deck), so it is on the safe side. The acceptance on the column of attempt 1 and the MN1 lengths up to 8 um of attempt 2 stay. The wake condition allows about 46 um2 of MN1 gate at 1.0 V, which falls between the points of the sweep's grid at the signed W/L (6/6 and 8/8), so 7 um was added to MN1's widths and lengths.

## Runs

`make size` in clones of the project on 2026-12-25, twice. The first run had the wake condition without the 7 um grid points. Its first acceptance run, on the signed sizing (MN1 6/6, MN2 8/4, V_READ 1.02 V), gave 5.82 and 3.02 sigma at 5 and 20 kOhm and was refused. The fifth correction then led to MP1 4/0.5, MN1 4/8, MN2 8/4 and V_READ 1.17 V, whose MN1 gate (32 um2) meets the wake condition at a larger overdrive, and its acceptance run gave 5.46 and 3.21 sigma. The second run, the attempt as described above, chose MP1 4/0.5, MN1 6/7, MN2 8/4 and V_READ 1.05 V (42 um2 of MN1 gate, 1.4 mV by the wake condition) first, which gave 5.83 and 3.20 sigma, and then MN1 4/8 at 1.17 V again, 5.46 and 3.21 sigma. Every one of these lay under the floor of 3.245, and both runs stopped, as pausense size must after two mismatch runs, with "no candidate met the spacing row (the entry spacing, 3 sigma at both level ends of the column, the stretch rows mc_spacing_sigmas and mc_spacing_sigmas_20k, accepted at 3.245) in its mismatch run after 26 candidates in 702 of 856 stage runs, 2 mismatch runs of 300 samples" (25 candidates and 675 stage runs in the first run).

The row's best figure of this attempt is the 3.21 sigma of the schematic column at 20 kOhm for MN1 4/8 at 1.17 V, and 3.20 sigma for MN1 6/7 at 1.05 V. The extracted column has given about 4 % less than the schematic column at the same sizing (2.84 against 2.97 sigma at the signed sizing with the seeds of the sign-off), which would put both near 3.07 sigma, above the target of 3 but under the floor that the acceptance keeps for the noise of a 300-sample sigma. A V_READ of 1.17 V leaves no trim span under the slow corner's supply of 1.14 V.

## Rows before and after

No sizing was written, so the design, its views and every row of the sign-off stay as they were before the attempt (the sign-off run of `.ci/run` on commit 3a7d7ff, 2026-12-24), and no sign-off was run for this attempt.

| row | kind | limit | before | after |
|---|---|---|---|---|
| min_step | binding | at least 40 nA | 181.4 nA | 181.4 nA |
| step_sign | binding | at least 1 | 1 | 1 |
| step_sign_mc | binding | at least 1 | 1 | 1 |
| read_power | binding | at most 40 uW | 37.97 uW | 37.97 uW |
| standby_current | binding | at most 100 nA | 0.4277 nA | 0.4277 nA |
| strobe_margin | binding | at least 10 % | 11.98 % | 11.98 % |
| read_pattern | binding | at most 0 | 0 | 0 |
| mc_step_mean | stretch | measured | 205 nA | 205 nA |
| mc_sigma_5k | stretch | measured | 37.48 nA | 37.48 nA |
| mc_sigma_20k | stretch | measured | 72.11 nA | 72.11 nA |
| strobe_margin_mc | stretch | at least 10 % | 7.705 % | 7.705 % |
| trim_gain | stretch | at least 20 % | 19.45 % | 19.45 % |
| body_gain | stretch | at least 10 % | 18.55 % | 18.55 % |
| stage_area | stretch | at most 400 um2 | 284.8 um2 | 284.8 um2 |
| strobe_idle | binding | at most 0.114 V | 0.0003467 V | 0.0003467 V |
| strobe_ramp | stretch | at least 0 V | -0.1341 V | -0.1341 V |
| strobe_ramp_peak | stretch | measured | 0.4568 V | 0.4568 V |
| strobe_receiver_threshold | stretch | measured | 0.3369 V | 0.3369 V |
| mc_spacing_sigmas (row mc_spacing) | stretch goal | target 3 sigma | 5.468 | 5.468 |
| mc_spacing_sigmas_20k (row mc_spacing) | stretch goal | target 3 sigma | 2.842 | 2.842 |

## Outcome

Not kept, because the search ended without a sizing.

## Analysis

The 20 kOhm spacing is the mean smallest step over the sigma of the read current at 20 kOhm, which MN1's threshold mismatch sets, since the first-stage current error moves node B in proportion to the resistance. The three attempts show where the area for MN1 runs out. At the signed W/L and V_READ, MN1 must grow from 36 um2 to about 64 um2 to bring the 20 kOhm sigma from 72 to about 57 nA (a Pelgrom estimate in which MN1 carries most of the variance, not simulated), which the stage area allows. Every um2 of MN1 gate is charged through the locked v_read source nine times over, and at 64 um2 the wake condition puts v_read about 9 mV under its bias at the pattern's first read (about 0.45 steps), where the signed sizing leaves 0.6 mV. Within the wake condition the best the sweep found were MN1 6/7 at 1.05 V and MN1 4/8 at 1.17 V, with 3.20 and 3.21 sigma on the schematic column, under the floor of 3.245, and the second leaves no trim span under the slow supply. A lower V_READ with a wider MN1 (attempt 1) reached 3.79 sigma on the extracted column but slowed the read past the pattern's read window and cut the body gain to 6.98 %. The sizings that passed the floor (attempts 1 and 2) each failed read_pattern and lowered another stretch row, and within the wake condition no sizing of the sweep passed it. The row therefore stays unmet at 2.84 sigma, the figure of the signed sizing. Attempt 1 gave the best figure, 3.79 sigma, at a sizing that was not kept. MN1 6/7 at 1.05 V, refused by the floor, was not signed off, so whether the extracted column would give 3 sigma there is not known.
