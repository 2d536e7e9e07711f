# Crossings of the read column

The specification allows any supply from 1.14 to 1.26 V with any process corner, while its locked corners pair the slow transistors with 1.14 V and the fast ones with 1.26 V. The levels and standby testbenches were therefore run once more on the column extracted with "rc", with the row driver of a clear and a compensation device, at the crossings below, outside CI, with `signoff sim signoff/read_column.toml levels standby --corner CORNER --at vdd=V --at temp=T --samples 0` on 2026-12-24. The level resistors are ideal, so the resistor corner of the kit does not enter these two benches.

| corner | supply (V) | temperature (C) | min_step_na | same_sign | read_power_uw | supply_na |
|---|---|---|---|---|---|---|
| slow | 1.26 | 0 | 66.6 | 1 | 17.7 | 0.000029 |
| slow | 1.26 | 27 | 66.1 | 1 | 17.3 | 0.00022 |
| slow | 1.26 | 85 | 63.7 | 1 | 16.6 | 0.019 |
| slow | 1.14 | 0 | 82.9 | 1 | 12.2 | 0.000028 |
| fast | 1.14 | 0 | 160.7 | 1 | 18.5 | 0.00030 |
| fast | 1.14 | 85 | 130.6 | 1 | 17.7 | 0.16 |
| typical | 1.26 | 85 | 82.0 | 1 | 19.3 | 0.052 |
| typical | 1.14 | 0 | 117.6 | 1 | 15.1 | 0.000076 |

Every row of the specification holds at these crossings. The smallest step falls as the supply rises, and slow transistors at 1.26 V and 85 C give the smallest step of all runs, 63.7 nA against 75.8 nA at the locked slow corner. The likely cause, not checked by a separate run, is that node B rises with the supply, so MN2's on-resistance falls further below the 10 kOhm termination, which then sets more of the bitline current. Read power and standby current stay below their values at the locked fast corner.

The strobe bench, which has the rppd of the replica against the transistors, is not built, so the crossings of passives against transistors have not been run.
