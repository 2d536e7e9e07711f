# Crossings of the read column

The specification allows any supply from 1.14 to 1.26 V with any process corner, while its locked corners pair the slow transistors and the slow rppd (wcs) with 1.14 V and the fast ones (bcs) with 1.26 V. The column's testbenches were therefore run again at the crossings below, outside CI, on the column extracted with "rc" at the present sizing of design/sizing.tcl and design/replica.tcl (MP1 4/0.5, MN1 6/6, MN2 8/4 um, V_READ 1.01 V, 6 replica load devices of 8/4 um and one chain stage). The layouts were built with `make netlist layout lef`, and the extracted netlists came from `setarch $(uname -m) -R signoff run signoff/read_column.toml --only pex,spec -j 4` in the project's root on 2026-12-25, on commit 67a5094, whose netlists and layouts are those of commit 9a29fbd. Its figures at the locked corners equal those of `make signoff` on commit 9a29fbd (2026-12-25) and of the datasheet.

| row | worst figure at the locked corners | point |
|---|---|---|
| min_step | 172.8 nA | fast, 85 C |
| read_power | 37.43 uW | fast, 0 C |
| standby_current | 0.385 nA | fast, 85 C |
| strobe_margin | 14.78 % | fast, 0 C |

Every `signoff sim` run below extracts the column again, so each was run under `setarch $(uname -m) -R` as the Makefile runs signoff, and each extracted netlist equals that of the pex run. A first levels run (slow, 1.26 V) without it extracted two devices of mem_b3 on each other's terminal nodes of that net, and it was discarded.

## Supply against process

The levels and standby testbenches, the shortest of the column, were run with `signoff sim signoff/read_column.toml levels standby --corner CORNER --at vdd=V --at temp=0,27,85 --samples 0` on 2026-12-25. The level resistors are ideal, so the resistor corner does not enter these two benches.

| corner | supply (V) | temperature (C) | min_step_na | same_sign | read_power_uw | supply_na |
|---|---|---|---|---|---|---|
| slow | 1.26 | 0 | 137.4 | 1 | 28.8 | 0.000019 |
| slow | 1.26 | 27 | 134.8 | 1 | 28.5 | 0.00053 |
| slow | 1.26 | 85 | 126.9 | 1 | 27.8 | 0.048 |
| fast | 1.14 | 0 | 303.4 | 1 | 30.5 | 0.00080 |
| fast | 1.14 | 27 | 284.5 | 1 | 30.2 | 0.0074 |
| fast | 1.14 | 85 | 244.8 | 1 | 29.4 | 0.38 |
| typical | 1.26 | 0 | 163.6 | 1 | 32.8 | 0.00013 |
| typical | 1.26 | 27 | 159.4 | 1 | 32.4 | 0.0019 |
| typical | 1.26 | 85 | 148.2 | 1 | 31.4 | 0.13 |
| typical | 1.14 | 0 | 255.4 | 1 | 25.9 | 0.00026 |
| typical | 1.14 | 27 | 240.9 | 1 | 25.8 | 0.0020 |
| typical | 1.14 | 85 | 209.4 | 1 | 25.4 | 0.13 |

Every row of these benches holds at the crossings. The smallest step falls as the supply rises, and slow transistors at 1.26 V and 85 C give the smallest step of all runs, 126.9 nA against 172.8 nA at the locked fast corner and 178.3 nA at the locked slow corner, both at 85 C. At every point it lies in row 7, between 5 and 6 kOhm. The read power stays under the 37.43 uW of the locked fast corner at 0 C, and its highest crossing figure is 32.8 uW (typical, 1.26 V, 0 C). The largest standby current, 0.38 nA, is at fast transistors, 1.14 V and 85 C, just under the 0.385 nA of the locked fast corner.

The strobe testbench was run at the two process crossings of the supply with `signoff sim signoff/read_column.toml strobe --corner CORNER --at vdd=V --at temp=0,27,85 --samples 0` on 2026-12-25. Each corner keeps its own rppd corner. The figures are the least margin of the eight rows and the range of their settling times and strobe delays.

| corner | supply (V) | temperature (C) | settling (ns) | strobe (ns) | least margin (%) |
|---|---|---|---|---|---|
| slow, wcs | 1.26 | 0 | 22.54 to 22.98 | 26.68 to 26.69 | 16.2 |
| slow, wcs | 1.26 | 27 | 22.51 to 22.91 | 27.41 to 27.42 | 19.7 |
| slow, wcs | 1.26 | 85 | 22.65 to 22.98 | 28.69 to 28.70 | 24.9 |
| fast, bcs | 1.14 | 0 | 17.03 to 17.21 | 26.85 | 56.0 |
| fast, bcs | 1.14 | 27 | 17.43 to 17.62 | 27.48 | 56.0 |
| fast, bcs | 1.14 | 85 | 18.43 to 18.62 | 28.07 to 28.08 | 50.8 |

A higher supply shortens the strobe and lengthens the settling, so slow transistors at 1.26 V have the least margin of these runs, 16.2 % at 0 C. That stays above the 14.78 % of the locked fast corner at 0 C, which is the least margin of every run. Row 7 has the least margin at every point. The strobe stayed under 0.1 uV before assertion at every point (66 nV at most, fast, 1.14 V, 85 C).

## Replica rppd against the transistors

The rppd of the replica follows the kit's resistor corner, while the stored resistance does not. pausense strobe reads the extracted column with the strobe testbench at two further crossings, slow transistors with the fast rppd (ss, bcs, 1.14 V) and fast transistors with the slow rppd (ff, wcs, 1.26 V). These crossings were not run again here. The margins below are those of the chosen candidate (6 load devices, one chain stage) in the run of `make strobe` at the present sizing that wrote Strobe timing on 2026-12-25 (section "Chosen candidate"), where row 7 is the worst row at every point.

| crossing | 0 C | 27 C | 85 C |
|---|---|---|---|
| ss, bcs, 1.14 V | 54.8 % | 53.2 % | 48.1 % |
| ff, wcs, 1.26 V | 39.0 % | 40.4 % | 39.7 % |

Both stay well above the locked fast corner. That corner pairs the fast rppd with fast transistors at the high supply and strobes earliest, 23.01 ns at 0 C against 27.66 ns for ff with wcs and 32.65 ns for ss with bcs, while the settling of these three points at 0 C lies between 19.90 and 21.09 ns.

## Former sizing

The crossings of the former sizing (V_READ 1.02 V, 5 replica load devices and four chain stages, with the same transistors) were run with the same commands on 2026-12-24 and held every row. Their smallest step was 133.7 nA (slow, 1.26 V, 85 C) and their least strobe margin 16.6 % (slow, 1.26 V, 0 C).

## Not run

The pattern, adapt and ramp testbenches and the mismatch rows were not run at the crossings, and the strobe testbench was not run at typical transistors at 1.14 or 1.26 V. No block stopped working or missed a row at the crossings that were run, so nothing was mended and nothing is listed in signoff/pending for them.
