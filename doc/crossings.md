# Crossings of the read column

The specification allows any supply from 1.14 to 1.26 V with any process corner, while its locked corners pair the slow transistors with 1.14 V and the fast ones with 1.26 V. The levels and standby testbenches were therefore run once more on the extracted column at the crossings below, outside CI, with `signoff sim signoff/read_column.toml BENCH --corner CORNER --at vdd=V --at temp=T --samples 0` on 2026-12-24. The level resistors are ideal, so the resistor corner of the kit does not enter these two benches.

| corner | supply (V) | temperature (C) | min_step_na | same_sign | read_power_uw | supply_na |
|---|---|---|---|---|---|---|
| slow | 1.26 | 0 | 67.1 | 1 | 17.7 | 0.00011 |
| slow | 1.26 | 27 | 66.6 | 1 | 17.3 | |
| slow | 1.26 | 85 | 64.0 | 1 | 16.7 | 0.042 |
| slow | 1.14 | 0 | 83.3 | 1 | 12.2 | 0.00010 |
| fast | 1.14 | 0 | 161.8 | 1 | 18.5 | 0.0014 |
| fast | 1.14 | 85 | 131.3 | 1 | 17.7 | 0.55 |
| typical | 1.26 | 85 | 82.5 | 1 | 19.4 | |
| typical | 1.14 | 0 | 118.3 | 1 | 15.1 | |

Every row of the specification holds at these crossings. The smallest step falls as the supply rises, and slow transistors at 1.26 V and 85 C give the smallest step of all runs, 64.0 nA against 76.2 nA at the locked slow corner. The likely cause, not checked by a separate run, is that node B rises with the supply, so MN2's on-resistance falls further below the 10 kOhm termination, which then sets more of the bitline current. Read power and standby current stay below their values at the locked fast corner.

The strobe bench, which has the rppd of the replica against the transistors, is not built, so the crossings of passives against transistors have not been run.
