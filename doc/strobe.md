<!-- written by pausense strobe from spec/read_path.tcl; do not edit -->

# Strobe timing

The replica's rppd of 20 kOhm charges node B through the extra gate load, and the detector and chain add the guard band. Each candidate below was laid out, extracted with signoff extract and read at 20 kOhm with benches/strobe.sp on rows 0 and 7, the two ends of the bitline, at every locked corner and at the two crossings of transistors against the rppd (ss with bcs, ff with wcs, at the supply of the slow and the fast corner). The chosen candidate was then read again on all eight rows. A candidate is kept when its least margin is at least 10.0 % and when, with the rppd shorted, the margin of row 0 falls below 10.0 % at some locked corner. A candidate that holds there is read again with benches/strobe_mc.sp in 40 mismatch samples at fast_0 (row 7, the kit's mismatch sections, one seed a sample from 1, as the row strobe_margin_mc takes it), and it is kept only if every sample holds 10.0 %. The figures come from the run of `bin/pausense strobe spec/read_path.tcl` on the sizing of design/sizing.tcl, whose layouts, extracted netlists, decks and logs are kept in build/pausense/strobe/, one folder a candidate.

| load devices | chain stages | least margin (%) | slowest strobe (ns) | least shorted margin (%) | least margin under mismatch (%) | kept |
|---|---|---|---|---|---|---|
| 5 | 1 | -1.5 | 30.9 | -44.9 | not run | no, margin -1.5 % under 10.0 % |
| 5 | 2 | 0.5 | 32.2 | -42.1 | not run | no, margin 0.5 % under 10.0 % |
| 5 | 3 | 3.0 | 33.5 | -39.3 | not run | no, margin 3.0 % under 10.0 % |
| 5 | 4 | 5.8 | 34.9 | -36.5 | not run | no, margin 5.8 % under 10.0 % |
| 6 | 1 | 14.8 | 35.0 | -37.1 | 11.8 (sample 13) | yes, chosen |
| 7 | 1 | 29.7 | 39.1 | -29.2 | 26.5 (sample 13) | yes |
| 8 | 1 | 44.7 | 43.2 | -21.2 | 40.6 (sample 13) | yes |
| 9 | 1 | 59.7 | 47.2 | -13.1 | 55.1 (sample 13) | yes |
| 10 | 1 | 74.8 | 51.2 | -4.9 | 70.6 (sample 13) | yes |
| 11 | 1 | 90.2 | 55.2 | 2.7 | 84.3 (sample 13) | yes |

The chosen candidate strobes at 35.01 ns at its slowest point (slow_85), where row 7 of the column settles at 21.59 ns, so the guard band costs 13.42 ns of read time there. Under mismatch at fast_0 its least margin is 11.8 % (sample 13), and 0 of 40 samples lie under 10.0 %. Without the mismatch samples the walk would have kept the same candidate, so they cost no read time.

## Chosen candidate

| point | settling (ns) | strobe (ns) | margin (%) | worst row | shorted margin (%) |
|---|---|---|---|---|---|
| typical_0 | 20.68 | 26.60 | 28.6 | 7 | -13.6 |
| slow_0 | 21.07 | 34.99 | 66.1 | 7 | 33.7 |
| fast_0 | 20.05 | 23.01 | 14.8 | 7 | -37.1 |
| slow_bcs_0 | 21.09 | 32.65 | 54.8 | 7 |  |
| fast_wcs_0 | 19.90 | 27.66 | 39.0 | 7 |  |
| typical_27 | 20.77 | 27.32 | 31.5 | 7 | -13.1 |
| slow_27 | 21.17 | 34.99 | 65.3 | 7 | 30.7 |
| fast_27 | 20.19 | 23.48 | 16.3 | 7 | -36.1 |
| slow_bcs_27 | 21.21 | 32.48 | 53.2 | 7 |  |
| fast_wcs_27 | 20.06 | 28.16 | 40.4 | 7 |  |
| typical_85 | 21.17 | 28.35 | 33.9 | 7 | -14.5 |
| slow_85 | 21.59 | 35.01 | 62.2 | 7 | 22.1 |
| fast_85 | 20.69 | 23.97 | 15.8 | 7 | -36.0 |
| slow_bcs_85 | 21.66 | 32.07 | 48.1 | 7 |  |
| fast_wcs_85 | 20.54 | 28.69 | 39.7 | 7 |  |
