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

## V_READ trim DAC

The DAC's testbenches were run at the crossings with the code of each corner held as the locked runs chose it (31 at typical and slow, 12 at fast), which `PAUSENSE_HELD_CODE` gives to the dac_column testbench. Each process corner was run at the other end of the supply range, typical at both ends, with `PAUSENSE_HELD_CODE=CODE signoff sim signoff/vread_dac.toml dac dac_off dac_wake dac_column --corner CORNER --at vdd=V --at temp=0,27,85` on 2026-12-25, on the DAC extracted with "rc" from the layout of this change. The figures are the worst of the three temperatures.

| row | typical, 1.14 V | typical, 1.26 V | slow, 1.26 V | fast, 1.14 V |
|---|---|---|---|---|
| code_monotonic | 1 | 1 | 1 | 1 |
| lowest_code (at most 0.95 V) | 0.8430 V | 0.9331 V | 0.9358 V | 0.8400 V |
| highest_code (at least 1.10 V) | 1.1139 V | 1.2339 V | 1.2331 V | 1.1147 V |
| largest_code_step (at most 10 mV) | 8.84 mV | 9.81 mV | 9.70 mV | 8.97 mV |
| output_resistance (at most 20 kOhm) | 16.13 kOhm | 15.61 kOhm | 17.02 kOhm | 14.61 kOhm |
| enabled_current (at most 25 uA) | 17.00 uA | 18.87 uA | 17.23 uA | 18.80 uA |
| off_current (at most 10 nA, 85 C) | 2.20 nA | 2.53 nA | 2.00 nA | 3.46 nA |
| wake_time (at most 1000 ns) | 265.9 ns | 259.8 ns | 281.3 ns | 243.1 ns |
| read_power_dac (at most 40 uW) | 29.34 uW | 44.55 uW, missed | 38.08 uW | 28.02 uW |
| strobe_margin_dac (at least 10 %) | 48.53 % | 12.14 % | 15.01 % | 11.41 % |
| trim_gain_dac (stretch, at least 20 %) | 70.21 % | 185.96 % | 190.82 % | -33.64 %, missed |

The codes are ratiometric to vdd_read, so a held code follows the supply. Typical transistors at 1.26 V with code 31 draw 44.55 uW at 0 C, because v_read rises from 1.174 to 1.234 V, and fast transistors at 1.14 V with code 12 read at about 0.95 V, under the nominal V_READ, so the held code gives a third less step than the code nearest 1.01 V at that supply. Both follow from holding a code that was chosen at the corner's own supply, as the design review's finding D1 foresaw, and no change of the DAC removes them. A calibration at the supply of use would. Both misses stay listed in signoff/pending.

The termination of the bitline was run at both resistor corners, 10 % low (9 kOhm, as bcs) and 10 % high (11 kOhm, as wcs), at every locked corner with the held code, with `PAUSENSE_HELD_CODE=CODE signoff sim signoff/vread_dac.toml dac_column --corner CORNER --at rbl=R --at temp=0,27,85` on 2026-12-25.

| corner | termination | read_power_dac | strobe_margin_dac | trim_gain_dac |
|---|---|---|---|---|
| typical | 9 kOhm | 37.07 uW | 27.40 % | 122.0 % |
| typical | 11 kOhm | 35.96 uW | 20.82 % | 128.0 % |
| slow | 9 kOhm | 24.87 uW | 60.93 % | 61.92 % |
| slow | 11 kOhm | 24.26 uW | 52.33 % | 73.29 % |
| fast | 9 kOhm | 40.84 uW, missed | 13.32 % | 20.44 % |
| fast | 11 kOhm | 38.17 uW | 8.84 %, missed | 20.83 % |

The fast corner at 0 C draws 40.84 uW with the termination 10 % low, the figure that finding D1 gave. With the termination 10 % high, row 7 at the code nearest the nominal V_READ (code 8) settled later than its strobe allows and kept 8.84 % of margin, while the held code kept 24.79 %. That read is the column's own at its nominal bias, with the DAC in place of the stand-in source, so the miss belongs to the column's guard band against a high termination, which the column's crossings did not cover. Both misses stay listed in signoff/pending.

## Former sizing

The crossings of the former sizing (V_READ 1.02 V, 5 replica load devices and four chain stages, with the same transistors) were run with the same commands on 2026-12-24 and held every row. Their smallest step was 133.7 nA (slow, 1.26 V, 85 C) and their least strobe margin 16.6 % (slow, 1.26 V, 0 C).

## Not run

The pattern, adapt and ramp testbenches and the mismatch rows were not run at the crossings, the column's own testbenches were not run with the termination at its resistor corners, and the strobe testbench was not run at typical transistors at 1.14 or 1.26 V. No block stopped working or missed a row at the crossings that were run, so nothing was mended and nothing is listed in signoff/pending for them.
