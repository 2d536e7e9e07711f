# Crossings of the read column

The specification allows any supply from 1.14 to 1.26 V with any process corner, while its locked corners pair the slow transistors with 1.14 V and the fast ones with 1.26 V. The levels and standby testbenches were therefore run once more on the column extracted with "rc" at the chosen sizing (MP1 4/0.5, MN1 8/6, MN2 8/6 um, V_READ 0.9 V, with the replica and one chain stage), at the crossings below, outside CI, with `signoff sim signoff/read_column.toml levels standby --corner CORNER --at vdd=V --at temp=0,27,85 --samples 0` on 2026-12-24. The level resistors are ideal, so the resistor corner of the kit does not enter these two benches.

| corner | supply (V) | temperature (C) | min_step_na | same_sign | read_power_uw | supply_na |
|---|---|---|---|---|---|---|
| slow | 1.26 | 0 | 92.4 | 1 | 22.5 | 0.000085 |
| slow | 1.26 | 27 | 94.0 | 1 | 22.4 | 0.00041 |
| slow | 1.26 | 85 | 94.6 | 1 | 22.1 | 0.046 |
| fast | 1.14 | 0 | 220.9 | 1 | 24.4 | 0.00065 |
| fast | 1.14 | 27 | 213.2 | 1 | 24.3 | 0.0072 |
| fast | 1.14 | 85 | 193.7 | 1 | 24.1 | 0.37 |
| typical | 1.26 | 0 | 121.5 | 1 | 26.2 | 0.00021 |
| typical | 1.26 | 27 | 121.6 | 1 | 26.0 | 0.0018 |
| typical | 1.26 | 85 | 119.0 | 1 | 25.5 | 0.12 |
| typical | 1.14 | 0 | 168.2 | 1 | 20.1 | 0.00018 |
| typical | 1.14 | 27 | 164.5 | 1 | 20.2 | 0.0019 |
| typical | 1.14 | 85 | 153.3 | 1 | 20.3 | 0.12 |

Every row of the specification holds at these crossings. The smallest step falls as the supply rises, and slow transistors at 1.26 V and 0 C give the smallest step of all runs, 92.4 nA against 120.1 nA at the locked slow corner. Read power and standby current stay within their limits, with the largest standby current, 0.37 nA, at fast transistors, 1.14 V and 85 C.

## Replica rppd against the transistors

The replica's rppd follows the kit's resistor corner, while the stored resistance does not. pausense strobe therefore reads the extracted column with the strobe bench at two crossings besides the locked corners: slow transistors with the fast rppd (ss, bcs, 1.14 V) and fast transistors with the slow rppd (ff, wcs, 1.26 V), at 0, 27 and 85 C. In its run of 2026-12-24 at 11 load devices and one chain stage the margins were:

| crossing | 0 C | 27 C | 85 C |
|---|---|---|---|
| ss, bcs, 1.14 V | 45.0 % | 46.4 % | 47.9 % |
| ff, wcs, 1.26 V | 33.8 % | 37.4 % | 42.3 % |

Both stay above the locked fast corner (ff, bcs, 1.26 V), whose 12.1 % at 0 C is the least margin of all points, because the strobe follows the rppd more than the transistors and the fast rppd is the one that the locked fast corner already holds.
