<!-- written by pausense strobe on 2026-12-24; do not edit -->

# Strobe timing

The replica's rppd of 20 kOhm charges node B through the extra gate load, and the detector and chain add the guard band. Each candidate below was laid out, extracted with signoff extract and read at 20 kOhm with benches/strobe.sp on rows 0 and 7, the two ends of the bitline, at every locked corner and at the two crossings of transistors against the rppd (ss with bcs, ff with wcs, at the supply of the slow and the fast corner). The chosen candidate was then read again on all eight rows. A candidate is kept when its least margin is at least 10.0 % and when, with the rppd shorted, the margin of row 0 falls below 10.0 % at some locked corner. The figures come from one run of `pausense strobe` on 2026-12-24, whose layouts, extracted netlists, decks and logs are kept in build/pausense/strobe/, one folder a candidate.

| load devices | chain stages | least margin (%) | slowest strobe (ns) | least shorted margin (%) | kept |
|---|---|---|---|---|---|
| 10 | 1 | 3.4 | 49.3 | -41.0 | no, margin 3.4 % under 10.0 % |
| 10 | 2 | 5.2 | 50.6 | -39.3 | no, margin 5.2 % under 10.0 % |
| 10 | 3 | 7.0 | 51.9 | -37.5 | no, margin 7.0 % under 10.0 % |
| 10 | 4 | 8.8 | 53.2 | -35.8 | no, margin 8.8 % under 10.0 % |
| 11 | 1 | 12.1 | 53.0 | -36.3 | yes, chosen |

## Chosen candidate

| point | settling (ns) | strobe (ns) | margin (%) | worst row | shorted margin (%) |
|---|---|---|---|---|---|
| typical_0 | 32.80 | 40.33 | 23.0 | 7 | -14.0 |
| slow_0 | 33.62 | 51.69 | 53.7 | 7 | 29.0 |
| fast_0 | 31.65 | 35.46 | 12.1 | 7 | -36.3 |
| slow_bcs_0 | 33.65 | 48.79 | 45.0 | 7 |  |
| fast_wcs_0 | 31.46 | 42.09 | 33.8 | 7 |  |
| typical_27 | 32.49 | 41.65 | 28.2 | 7 | -12.0 |
| slow_27 | 33.32 | 52.05 | 56.2 | 7 | 28.7 |
| fast_27 | 31.51 | 36.30 | 15.2 | 7 | -34.6 |
| slow_bcs_27 | 33.36 | 48.84 | 46.4 | 7 |  |
| fast_wcs_27 | 31.36 | 43.09 | 37.4 | 7 |  |
| typical_85 | 32.31 | 43.71 | 35.3 | 7 | -10.7 |
| slow_85 | 33.05 | 53.00 | 60.4 | 7 | 25.3 |
| fast_85 | 31.57 | 37.57 | 19.0 | 7 | -33.2 |
| slow_bcs_85 | 33.11 | 48.96 | 47.9 | 7 |  |
| fast_wcs_85 | 31.42 | 44.72 | 42.3 | 7 |  |
