<!-- written by pausense strobe from spec/read_path.tcl; do not edit -->

# Strobe timing

The replica's rppd of 20 kOhm charges node B through the extra gate load, and the detector and chain add the guard band. Each candidate below was laid out, extracted with signoff extract and read at 20 kOhm with benches/strobe.sp on rows 0 and 7, the two ends of the bitline, at every locked corner and at the crossings of transistors against the rppd that the row strobe_margin_crossings of signoff/read_column_crossings.toml names (ss with bcs at 1.14 V, ss with bcs at 1.26 V, ff with wcs at 1.14 V, ff with wcs at 1.26 V). The chosen candidate was then read again on all eight rows. A candidate is kept when its least margin is at least 10.0 % and when, with the rppd shorted, the margin of row 0 falls below 10.0 % at some locked corner. A candidate that holds there is read again with benches/strobe_mc.sp in 40 mismatch samples at fast_0 (row 7, the kit's mismatch sections, one seed a sample from 1, as the row strobe_margin_mc takes it), and it is kept only if every sample holds 10.0 %. The figures come from the run of `bin/pausense strobe spec/read_path.tcl` on the sizing of design/sizing.tcl, whose layouts, extracted netlists, decks and logs are kept in build/pausense/strobe/, one folder a candidate.

| load devices | chain stages | least margin (%) | slowest strobe (ns) | least shorted margin (%) | least margin under mismatch (%) | kept |
|---|---|---|---|---|---|---|
| 6 | 1 | 3.3 | 35.0 | -37.1 | not run | no, margin 3.3 % under 10.0 % |
| 6 | 2 | 7.2 | 36.3 | -34.3 | not run | no, margin 7.2 % under 10.0 % |
| 6 | 3 | 11.2 | 37.7 | -31.5 | 17.1 (sample 32) | yes, chosen |
| 7 | 1 | 16.5 | 39.1 | -29.2 | 26.5 (sample 13) | yes |
| 8 | 1 | 29.8 | 43.2 | -21.2 | 40.6 (sample 13) | yes |
| 9 | 1 | 43.1 | 47.2 | -13.1 | 55.1 (sample 13) | yes |
| 10 | 1 | 56.0 | 51.2 | -4.9 | 70.6 (sample 13) | yes |
| 11 | 1 | 68.7 | 55.2 | 2.7 | 84.3 (sample 13) | yes |

The chosen candidate strobes at 37.65 ns at its slowest point (slow_85), where row 7 of the column settles at 21.59 ns, so the guard band costs 16.07 ns of read time there. Under mismatch at fast_0 its least margin is 17.1 % (sample 32), and 0 of 40 samples lie under 10.0 %. Without the mismatch samples the walk would have kept the same candidate, so they cost no read time.

## Chosen candidate

| point | settling (ns) | strobe (ns) | margin (%) | worst row | shorted margin (%) |
|---|---|---|---|---|---|
| typical_0 | 20.68 | 28.24 | 36.6 | 7 | -5.7 |
| slow_0 | 21.07 | 37.60 | 78.5 | 7 | 46.1 |
| fast_0 | 20.05 | 24.14 | 20.4 | 7 | -31.5 |
| slow_bcs_low_0 | 21.09 | 35.26 | 67.2 | 7 |  |
| slow_bcs_high_0 | 23.18 | 25.77 | 11.2 | 7 |  |
| fast_wcs_low_0 | 17.05 | 33.40 | 95.9 | 7 |  |
| fast_wcs_high_0 | 19.90 | 28.80 | 44.7 | 7 |  |
| typical_27 | 20.77 | 29.00 | 39.7 | 7 | -5.0 |
| slow_27 | 21.17 | 37.62 | 77.7 | 7 | 43.1 |
| fast_27 | 20.19 | 24.66 | 22.1 | 7 | -30.3 |
| slow_bcs_low_27 | 21.21 | 35.11 | 65.5 | 7 |  |
| slow_bcs_high_27 | 23.06 | 26.40 | 14.5 | 7 |  |
| fast_wcs_low_27 | 17.43 | 34.21 | 96.2 | 7 |  |
| fast_wcs_high_27 | 20.06 | 29.34 | 46.3 | 7 |  |
| typical_85 | 21.17 | 30.12 | 42.3 | 7 | -6.2 |
| slow_85 | 21.59 | 37.65 | 74.4 | 7 | 34.4 |
| fast_85 | 20.70 | 25.25 | 22.0 | 7 | -30.0 |
| slow_bcs_low_85 | 21.66 | 34.71 | 60.3 | 7 |  |
| slow_bcs_high_85 | 23.12 | 27.47 | 18.8 | 7 |  |
| fast_wcs_low_85 | 18.40 | 34.97 | 90.1 | 7 |  |
| fast_wcs_high_85 | 20.54 | 29.96 | 45.9 | 7 |  |
