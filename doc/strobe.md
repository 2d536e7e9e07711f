<!-- written by pausense strobe from spec/read_path.tcl; do not edit -->

# Strobe timing

The replica's rppd of 20 kOhm charges node B through the extra gate load, and the detector and chain add the guard band. Each candidate below was laid out, extracted with signoff extract and read at 20 kOhm with benches/strobe.sp on rows 0 and 7, the two ends of the bitline, at every locked corner and at the two crossings of transistors against the rppd (ss with bcs, ff with wcs, at the supply of the slow and the fast corner). The chosen candidate was then read again on all eight rows. A candidate is kept when its least margin is at least 10.0 % and when, with the rppd shorted, the margin of row 0 falls below 10.0 % at some locked corner. The figures come from the run of `bin/pausense strobe spec/read_path.tcl` on the sizing of design/sizing.tcl, whose layouts, extracted netlists, decks and logs are kept in build/pausense/strobe/, one folder a candidate.

| load devices | chain stages | least margin (%) | slowest strobe (ns) | least shorted margin (%) | kept |
|---|---|---|---|---|---|
| 5 | 1 | 3.4 | 31.4 | -43.5 | no, margin 3.4 % under 10.0 % |
| 5 | 2 | 6.3 | 32.7 | -40.6 | no, margin 6.3 % under 10.0 % |
| 5 | 3 | 9.1 | 34.0 | -37.8 | no, margin 9.1 % under 10.0 % |
| 5 | 4 | 12.0 | 35.3 | -35.0 | yes, chosen |
| 6 | 1 | 18.9 | 35.6 | -35.4 | yes |
| 7 | 1 | 34.3 | 39.8 | -27.3 | yes |
| 8 | 1 | 49.8 | 43.9 | -19.1 | yes |
| 9 | 1 | 65.4 | 48.0 | -11.0 | yes |
| 10 | 1 | 81.4 | 52.1 | -2.9 | yes |
| 11 | 1 | 97.5 | 56.2 | 4.9 | yes |

## Chosen candidate

| point | settling (ns) | strobe (ns) | margin (%) | worst row | shorted margin (%) |
|---|---|---|---|---|---|
| typical_0 | 20.28 | 26.19 | 29.2 | 7 | -10.3 |
| slow_0 | 20.63 | 35.33 | 71.2 | 7 | 40.3 |
| fast_0 | 19.76 | 22.12 | 12.0 | 7 | -35.0 |
| slow_bcs_0 | 20.68 | 33.16 | 60.3 | 7 |  |
| fast_wcs_0 | 19.60 | 26.31 | 34.3 | 7 |  |
| typical_27 | 20.42 | 26.89 | 31.7 | 7 | -9.7 |
| slow_27 | 20.79 | 35.34 | 70.0 | 7 | 37.2 |
| fast_27 | 19.92 | 22.62 | 13.6 | 7 | -33.8 |
| slow_bcs_27 | 20.84 | 33.02 | 58.4 | 7 |  |
| fast_wcs_27 | 19.78 | 26.83 | 35.7 | 7 |  |
| typical_85 | 20.91 | 27.91 | 33.5 | 7 | -10.8 |
| slow_85 | 21.30 | 35.31 | 65.8 | 7 | 28.5 |
| fast_85 | 20.49 | 23.21 | 13.3 | 7 | -33.4 |
| slow_bcs_85 | 21.37 | 32.62 | 52.6 | 7 |  |
| fast_wcs_85 | 20.33 | 27.43 | 34.9 | 7 |  |
