# Crossings of the read column

The specification allows any supply from 1.14 to 1.26 V with any process corner, while its locked corners pair the slow transistors and the slow rppd (wcs) with 1.14 V and the fast ones (bcs) with 1.26 V. The column's testbenches were therefore run again at the crossings below, on the column extracted with "rc" at the present sizing of design/sizing.tcl and design/replica.tcl (MP1 4/0.5, MN1 6/6, MN2 8/4 um, V_READ 1.01 V, 6 replica load devices of 8/4 um and three chain stages). The crossings of the replica's rppd against the transistors are judged in CI by signoff/read_column_crossings.toml (section "Replica rppd against the transistors"). The other runs below were made outside CI with `signoff sim` on 2026-12-25 in the project's root, on the layouts of the sign-off run that the datasheet names (read_column inputs 897a8a39b2f3), whose figures at the locked corners are these:

| row | worst figure at the locked corners | point |
|---|---|---|
| min_step | 172.8 nA | fast, 85 C |
| read_power | 37.43 uW | fast, 0 C |
| standby_current | 0.414 nA | fast, 85 C |
| strobe_margin | 20.44 % | fast, 0 C |

Every `signoff sim` run below extracts the column again, so each was run under `setarch $(uname -m) -R` as the Makefile runs signoff.

## Supply against process

The levels and standby testbenches, the shortest of the column, were run with `signoff sim signoff/read_column.toml levels standby --corner CORNER --at vdd=V --at temp=0,27,85 --samples 0`. The level resistors are ideal, so the resistor corner does not enter these two benches.

| corner | supply (V) | temperature (C) | min_step_na | same_sign | read_power_uw | supply_na |
|---|---|---|---|---|---|---|
| slow | 1.26 | 0 | 137.4 | 1 | 28.8 | 0.00039 |
| slow | 1.26 | 27 | 134.8 | 1 | 28.5 | 0.00077 |
| slow | 1.26 | 85 | 126.9 | 1 | 27.8 | 0.050 |
| fast | 1.14 | 0 | 303.4 | 1 | 30.5 | 0.0013 |
| fast | 1.14 | 27 | 284.5 | 1 | 30.2 | 0.0080 |
| fast | 1.14 | 85 | 244.8 | 1 | 29.4 | 0.41 |
| typical | 1.26 | 0 | 163.6 | 1 | 32.8 | 0.000094 |
| typical | 1.26 | 27 | 159.4 | 1 | 32.4 | 0.0018 |
| typical | 1.26 | 85 | 148.2 | 1 | 31.4 | 0.14 |
| typical | 1.14 | 0 | 255.4 | 1 | 25.9 | 0.00028 |
| typical | 1.14 | 27 | 240.9 | 1 | 25.8 | 0.0019 |
| typical | 1.14 | 85 | 209.4 | 1 | 25.4 | 0.14 |

Every row of these benches holds at the crossings. The smallest step falls as the supply rises, and slow transistors at 1.26 V and 85 C give the smallest step of all runs, 126.9 nA against 172.8 nA at the locked fast corner and 178.3 nA at the locked slow corner, both at 85 C. At every point it lies in row 7, between 5 and 6 kOhm. The read power stays under the 37.43 uW of the locked fast corner at 0 C, and its highest crossing figure is 32.8 uW (typical, 1.26 V, 0 C). The largest standby current, 0.41 nA, is at fast transistors, 1.14 V and 85 C, just under the 0.414 nA of the locked fast corner.

The strobe testbench was run at the same pairings with `signoff sim signoff/read_column.toml strobe --corner CORNER --at vdd=V --at temp=0,27,85 --samples 0`. Each corner keeps its own rppd corner. The figures are the least margin of the eight rows and the range of their settling times and strobe delays.

| corner | supply (V) | temperature (C) | settling (ns) | strobe (ns) | least margin (%) |
|---|---|---|---|---|---|
| slow, wcs | 1.26 | 0 | 22.54 to 22.98 | 28.51 to 28.52 | 24.1 |
| slow, wcs | 1.26 | 27 | 22.51 to 22.91 | 29.30 | 27.9 |
| slow, wcs | 1.26 | 85 | 22.65 to 22.98 | 30.65 to 30.66 | 33.4 |
| fast, bcs | 1.14 | 0 | 17.03 to 17.21 | 28.31 to 28.32 | 64.5 |
| fast, bcs | 1.14 | 27 | 17.43 to 17.62 | 28.99 to 29.00 | 64.6 |
| fast, bcs | 1.14 | 85 | 18.43 to 18.62 | 29.66 to 29.67 | 59.3 |
| typical, typ | 1.26 | 0 | 21.11 to 21.50 | 26.01 to 26.02 | 21.0 |
| typical, typ | 1.26 | 27 | 21.18 to 21.53 | 26.80 | 24.5 |
| typical, typ | 1.26 | 85 | 21.51 to 21.82 | 27.83 to 27.84 | 27.6 |
| typical, typ | 1.14 | 0 | 18.95 to 19.12 | 31.78 to 31.79 | 66.2 |
| typical, typ | 1.14 | 27 | 19.20 to 19.38 | 32.32 to 32.33 | 66.8 |
| typical, typ | 1.14 | 85 | 19.90 to 20.09 | 33.17 | 65.1 |

A higher supply shortens the strobe and lengthens the settling, so at each process the high supply has the least margin of these runs, 21.0 % for typical and 24.1 % for slow transistors at 1.26 V and 0 C. Both lie above the 20.44 % of the locked fast corner at 0 C, and every figure of these runs lies above the least margin of the rppd crossings below. Row 7 has the least margin at every point. The strobe stayed under 0.1 uV before assertion at every point (67 nV at most, fast, 1.14 V, 85 C).

## Replica rppd against the transistors

The rppd of the replica follows the kit's resistor corner, while the stored resistance does not. The row strobe_margin_crossings of signoff/read_column_crossings.toml, which `make signoff-crossings` runs in CI, holds the strobe testbench to the 10 % of strobe_margin at slow transistors with the low rppd (ss, bcs) and fast transistors with the high rppd (ff, wcs), each at 1.14 and at 1.26 V, and `pausense strobe` judges its candidates at the same corners. The figures below are of `make signoff-crossings` on 2026-12-25 in the project's root on the layouts of the datasheet's sign-off run, the least margin of the eight rows, where row 7 is the worst row at every point.

| crossing | 0 C | 27 C | 85 C |
|---|---|---|---|
| ss, bcs, 1.14 V | 67.2 % | 65.5 % | 60.3 % |
| ss, bcs, 1.26 V | 11.18 % | 14.49 % | 18.81 % |
| ff, wcs, 1.14 V | 95.9 % | 96.2 % | 90.1 % |
| ff, wcs, 1.26 V | 44.7 % | 46.3 % | 45.9 % |

Slow transistors with the low rppd at 1.26 V have the least strobe margin of every corner, crossing and temperature, 11.18 % at 0 C. The low rppd and the high supply bring the replica's strobe early there (25.77 ns after assertion), while slow transistors settle the 20 kOhm level of row 7 late (23.18 ns). The locked fast corner strobes earlier (24.14 ns at 0 C) but settles at 20.05 ns. The chain's delay follows the transistors, and its three stages carry the guard band that this crossing needs. The run `signoff sim signoff/read_column_crossings.toml strobe --corner slow_bcs_high --at vdd=1.2,1.23,1.26 --at temp=0,13 --samples 0` gave the margin inside the supply range and between 0 and 27 C. At these points it fell steadily as the supply rose and rose with the temperature, which puts the least margin at the corner of the range that the row judges (1.26 V, 0 C):

| supply (V) | 0 C | 13 C |
|---|---|---|
| 1.20 | 31.1 % | 32.0 % |
| 1.23 | 19.9 % | 21.2 % |
| 1.26 | 11.18 % | 12.9 % |

The nominal margin of 11.18 % at that crossing leaves little for mismatch. The stretch row strobe_margin_mc_crossings of the same configuration reads row 7 with the strobe_mc testbench in 40 fixed-seed mismatch samples there (ss, bcs, 1.26 V, 0 C), as the specification's strobe_margin_mc does at the locked fast corner. In `make signoff-crossings` on 2026-12-25 the margin ran from 6.71 % (sample 13) to 15.27 %, with a mean of 10.81 %, and 12 of the 40 samples lay under 10 %. No row of the specification takes mismatch at this crossing, so the miss is printed as a stretch row and listed in signoff/pending under pausense:crossings:*.

## V_READ trim DAC

The DAC's testbenches were run at the crossings with the code of each corner held as the locked runs chose it (31 at typical and slow, 12 at fast), which `PAUSENSE_HELD_CODE` gives to the dac_column testbench. Each process corner was run at the other end of the supply range, typical at both ends, with `PAUSENSE_HELD_CODE=CODE signoff sim signoff/vread_dac.toml dac dac_off dac_wake dac_column --corner CORNER --at vdd=V --at temp=0,27,85` on 2026-12-25, on the DAC extracted with "rc" from its layout and the column with one chain stage. The dac_column testbench, whose strobe margin follows the column's chain, was run again on the column with three chain stages with `PAUSENSE_HELD_CODE=CODE signoff sim signoff/vread_dac.toml dac_column --corner CORNER --at vdd=V --at temp=0,27,85` on 2026-12-25, and strobe_margin_dac below is of that run; its read power and trim gain came out as before to the printed digits. The dac, dac_off and dac_wake testbenches were not run again, since neither the DAC nor the column's load on v_read changed, and their figures at the locked corners in the datasheet's sign-off equal those of the sign-off before. The figures are the worst of the three temperatures.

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
| strobe_margin_dac (at least 10 %) | 58.14 % | 18.65 % | 22.89 % | 18.16 % |
| trim_gain_dac (stretch, at least 20 %) | 70.21 % | 185.96 % | 190.82 % | -33.64 %, missed |

The codes are ratiometric to vdd_read, so a held code follows the supply. Typical transistors at 1.26 V with code 31 draw 44.55 uW at 0 C, because v_read rises from 1.174 to 1.234 V, and fast transistors at 1.14 V with code 12 read at about 0.95 V, under the nominal V_READ, so the held code gives a third less step than the code nearest 1.01 V at that supply. Both follow from holding a code that was chosen at the corner's own supply, as the design review's finding D1 foresaw, and no change of the DAC removes them. A calibration at the supply of use would. Both misses stay listed in signoff/pending.

The termination of the bitline was run at both resistor corners, 10 % low (9 kOhm, as bcs) and 10 % high (11 kOhm, as wcs), at every locked corner with the held code, with `PAUSENSE_HELD_CODE=CODE signoff sim signoff/vread_dac.toml dac_column --corner CORNER --at rbl=9000,11000 --at temp=0,27,85` on 2026-12-25, on the column with three chain stages.

| corner | termination | read_power_dac | strobe_margin_dac | trim_gain_dac |
|---|---|---|---|---|
| typical | 9 kOhm | 37.07 uW | 35.28 % | 122.0 % |
| typical | 11 kOhm | 35.96 uW | 28.30 % | 128.0 % |
| slow | 9 kOhm | 24.87 uW | 73.08 % | 61.92 % |
| slow | 11 kOhm | 24.26 uW | 63.83 % | 73.29 % |
| fast | 9 kOhm | 40.84 uW, missed | 18.93 % | 20.44 % |
| fast | 11 kOhm | 38.17 uW | 14.23 % | 20.83 % |

The fast corner at 0 C draws 40.84 uW with the termination 10 % low, the figure that finding D1 gave. With the termination 10 % high, row 7 at the code nearest the nominal V_READ (code 8) keeps 14.23 % of margin and the held code 30.60 % (fast, 0 C), the least margins of these runs. The read-power miss stays listed in signoff/pending.

## Former sizing

The supply crossings of the former sizing (V_READ 1.02 V, 5 replica load devices and four chain stages, with the same transistors) were run with the levels, standby and strobe commands of section "Supply against process" on 2026-12-24 and held every row. Their smallest step was 133.7 nA (slow, 1.26 V, 85 C) and their least strobe margin 16.6 % (slow, 1.26 V, 0 C). The crossings of the rppd against the transistors at the other end of the supply were not run at that sizing.

## Not run

The pattern, adapt and ramp testbenches and the mismatch rows were not run at the crossings, except the strobe margin in 40 mismatch samples at slow transistors with the low rppd, 1.26 V and 0 C (section "Replica rppd against the transistors"), and the column's own testbenches were not run with the termination at its resistor corners. At the crossings that were run every row of the column holds, and the DAC's misses above stay listed in signoff/pending.
