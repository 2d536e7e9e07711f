# Crossings of the read column

The specification allows any supply from 1.14 to 1.26 V with any process corner, while its locked corners pair the slow transistors and the slow rppd (wcs) with 1.14 V and the fast ones (bcs) with 1.26 V. The column's testbenches were therefore run once more at the crossings below, outside CI, on the column extracted with "rc" at the final sizing (MP1 4/0.5, MN1 6/6, MN2 8/4 um, V_READ 1.02 V, 5 replica load devices of 8/4 um and four chain stages). The extracted netlists came from `signoff run signoff/read_column.toml --only pex,spec` in the project's root on 2026-12-24, whose figures at the locked corners equal those of the datasheet.

## Supply against process

The levels and standby testbenches, the shortest of the column, were run with `signoff sim signoff/read_column.toml levels standby --corner CORNER --at vdd=V --at temp=0,27,85 --samples 0` on 2026-12-24. The level resistors are ideal, so the resistor corner does not enter these two benches.

| corner | supply (V) | temperature (C) | min_step_na | same_sign | read_power_uw | supply_na |
|---|---|---|---|---|---|---|
| slow | 1.26 | 0 | 146.7 | 1 | 29.2 | 0.00064 |
| slow | 1.26 | 27 | 143.3 | 1 | 28.9 | 0.00044 |
| slow | 1.26 | 85 | 133.7 | 1 | 28.2 | 0.052 |
| fast | 1.14 | 0 | 323.4 | 1 | 30.9 | 0.00048 |
| fast | 1.14 | 27 | 302.0 | 1 | 30.6 | 0.0079 |
| fast | 1.14 | 85 | 257.5 | 1 | 29.8 | 0.42 |
| typical | 1.26 | 0 | 174.1 | 1 | 33.2 | 0.00032 |
| typical | 1.26 | 27 | 169.0 | 1 | 32.8 | 0.0014 |
| typical | 1.26 | 85 | 155.8 | 1 | 31.8 | 0.14 |
| typical | 1.14 | 0 | 272.8 | 1 | 26.2 | 0.00053 |
| typical | 1.14 | 27 | 256.2 | 1 | 26.1 | 0.0016 |
| typical | 1.14 | 85 | 220.6 | 1 | 25.7 | 0.14 |

Every row of these benches holds at the crossings. The smallest step falls as the supply rises, and slow transistors at 1.26 V and 85 C give the smallest step of all runs, 133.7 nA against 181.4 nA at the locked fast corner and 188.2 nA at the locked slow corner. The read power stays under the 37.97 uW of the locked fast corner at 0 C, and the largest standby current, 0.42 nA, is at fast transistors, 1.14 V and 85 C.

The strobe testbench was run at the two process crossings of the supply with `signoff sim signoff/read_column.toml strobe --corner CORNER --at vdd=V --at temp=0,27,85 --samples 0` on 2026-12-24. Each corner keeps its own rppd corner. The figures are the least margin of the eight rows and the range of their settling times.

| corner | supply (V) | temperature (C) | settling (ns) | strobe (ns) | least margin (%) |
|---|---|---|---|---|---|
| slow, wcs | 1.26 | 0 | 22.25 to 22.72 | 26.50 | 16.6 |
| slow, wcs | 1.26 | 27 | 22.23 to 22.66 | 27.21 | 20.1 |
| slow, wcs | 1.26 | 85 | 22.41 to 22.77 | 28.46 | 25.0 |
| fast, bcs | 1.14 | 0 | 16.54 to 16.72 | 26.24 | 57.0 |
| fast, bcs | 1.14 | 27 | 16.99 to 17.17 | 26.85 | 56.4 |
| fast, bcs | 1.14 | 85 | 18.11 to 18.30 | 27.47 | 50.2 |

A higher supply shortens the strobe and lengthens the settling, so slow transistors at 1.26 V have the least margin of these runs, 16.6 % at 0 C. That stays above the 11.98 % of the locked fast corner at 0 C, which is the least margin of every run. The strobe stayed under 0.1 uV before assertion at every point.

## Replica rppd against the transistors

The rppd of the replica follows the kit's resistor corner, while the stored resistance does not. pausense strobe reads the extracted column with the strobe testbench at two further crossings, slow transistors with the fast rppd (ss, bcs, 1.14 V) and fast transistors with the slow rppd (ff, wcs, 1.26 V). Its run of 2026-12-24 at the final replica (Strobe timing, section "Chosen candidate") gave these margins.

| crossing | 0 C | 27 C | 85 C |
|---|---|---|---|
| ss, bcs, 1.14 V | 60.3 % | 58.4 % | 52.6 % |
| ff, wcs, 1.26 V | 34.3 % | 35.7 % | 34.9 % |

Both stay above the locked fast corner, because the strobe follows the rppd more than the transistors and the locked fast corner already holds the fast rppd.

## Not run

The pattern and adapt testbenches and the mismatch rows were not run at the crossings. No block stopped working or missed a row at the crossings that were run, so nothing was mended and nothing is listed in signoff/pending for them.
