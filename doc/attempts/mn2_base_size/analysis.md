# mn2_base_size: analysis

The read stage turns the stored resistance into a voltage on node B in its first stage (MP1, the level resistor and MN1 with its gate at V_READ), and MN2 turns node B into the bitline current behind the termination of 0.3 V and 10 kOhm. The planted fault mn2_base_size sets MN2 to 0.5/0.5 um and is meant to fail min_step, which asks at least 40 nA between neighbouring levels at every corner and temperature. It does not. On the extracted column of the signoff run of 9a29fbd (2026-12-25) the smallest step with the fault was 143.1 nA at slow and 85 C, against 172.8 nA (fast, 85 C) at the signed 8/4, while the 5 kOhm current at typical and 27 C fell from 15.94 to 10.38 uA. This analysis explains the result with the square law and ngspice and gives what the attempts on the fault can expect.

## Node B and the first stage

MN2's gate draws no DC current, so node B and its change between neighbouring levels (the node-B step) are set by MP1, MN1 and V_READ alone. The fault leaves them as they are. In the stage runs of section "Model against ngspice", node B at slow and 85 C is the same for the 8/4 and the 0.5/0.5 stage to the last printed digit, and within 1 uV for the other sizes. MN1 is saturated, so the node-B step is the first-stage current times 1 kOhm.

| corner | temperature (C) | first-stage current at 5 kOhm (uA) | node B at 5 and 20 kOhm (V) | node-B step at 5-6 and 19-20 kOhm (mV) |
|---|---|---|---|---|
| typical | 27 | 8.41 | 1.117, 0.992 | 8.40, 8.38 |
| slow | 85 | 6.92 | 1.059, 0.955 | 6.92, 6.90 |
| fast | 0 | 10.85 | 1.167, 1.004 | 10.84, 10.80 |

The step is therefore the slope of the bitline current over node B times the node-B step, and the fault changes only the slope.

## Slope of MN2 behind the termination

With MN2 linear, its current and the termination give

    I = beta (V_OV V_DS - n V_DS^2 / 2),    I = (vbl - V_DS) / rbl,    beta = mu Cox W / L,    V_OV = V_B - V_T

where n is the slope factor of the fitted model (1.45 to 1.62 for these devices). A change of node B moves V_OV by the same amount and V_DS by -rbl dI, so

    dI/dV_B = g_m / (1 + rbl g_ds),    g_m = beta V_DS,    g_ds = beta (V_OV - n V_DS)
    dI/dV_B = beta V_DS / (1 + beta rbl (V_OV - n V_DS))

which is the usual form for n = 1. Channel-length modulation multiplies both terms by (1 + lambda V_DS) and adds lambda beta (V_OV V_DS - n V_DS^2 / 2) to g_ds. A saturated MN2 (V_DS above V_OV/n) has g_m = beta V_OV/n (1 + lambda V_DS) and g_ds = lambda beta V_OV^2/(2n), so its slope is nearly g_m and does not see rbl.

The product beta rbl sets where MN2 works. While MN2's on-resistance 1/(beta V_OV) is well above rbl, V_DS stays near vbl and the slope is beta vbl, or beta V_OV/n once MN2 saturates, both in proportion to W/L. Once the on-resistance is well below rbl, V_DS falls to about vbl/(beta rbl V_OV), the bitline current approaches vbl/rbl = 30 uA and the slope falls as vbl/(beta rbl^2 V_OV^2), in inverse proportion to W/L. In between the slope has a broad maximum near beta rbl V_OV = 1, where the on-resistance equals rbl. For a small V_DS the slope is (vbl / (rbl V_OV)) x / (1 + x)^2 with x = beta rbl V_OV, and halving x from 1 lowers it by only 11 %, quartering by 36 %.

The model's terms at the worst point of each size reproduce its steps. The model is the square law of the project with the parameters of the fitted device tables, at the signed MP1, MN1 and V_READ.

| MN2 | worst point | region | beta rbl (1/V) | beta rbl V_OV | V_DS (V) | g_m (uA/V) | rbl g_ds | slope (uA/V) | node-B step (mV) | slope times step (nA) | model step (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 8/4 | typical 85 C, 5-6 kOhm | linear | 1.97 | 1.16 | 0.154 | 30.7 | 0.733 | 17.69 | 8.97 | 158.7 | 158.7 |
| 0.5/0.5 | slow 85 C, 19-20 kOhm | saturated | 0.95 | 0.32 | 0.262 | 22.5 | 0.015 | 22.15 | 7.00 | 155.1 | 155.1 |
| 2/4 | slow 85 C, 5-6 kOhm | linear | 0.42 | 0.21 | 0.264 | 11.4 | 0.053 | 10.83 | 7.09 | 76.7 | 76.7 |
| 0.5/2 | slow 85 C, 5-6 kOhm | linear | 0.22 | 0.11 | 0.280 | 6.5 | 0.026 | 6.32 | 7.09 | 44.8 | 44.8 |
| 1/4 | slow 85 C, 19-20 kOhm | saturated | 0.20 | 0.08 | 0.288 | 5.8 | 0.001 | 5.81 | 7.00 | 40.7 | 40.7 |
| 4/1 | fast 0 C, 5-6 kOhm | linear | 6.43 | 3.63 | 0.069 | 45.1 | 3.037 | 11.17 | 11.19 | 124.9 | 124.9 |
| 8/0.5 | fast 0 C, 5-6 kOhm | linear | 27.82 | 16.06 | 0.018 | 50.1 | 15.439 | 3.05 | 11.19 | 34.1 | 34.1 |

## Step against W/L

The signed 8/4 sits at the top of the curve. With the fitted parameters of one geometry kept and beta alone scaled, the model's smallest step over the nine corner and temperature points is:

| W/L | 0.125 | 0.25 | 0.5 | 1 | 1.5 | 2 | 2.5 | 3 | 4 | 8 | 16 | 32 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| parameters of 8/4 (nA) | 22.0 | 43.9 | 80.4 | 128.2 | 151.2 | 158.7 | 149.0 | 138.1 | 118.5 | 68.6 | 36.7 | 19.0 |
| parameters of 0.5/0.5 (nA) | 19.9 | 39.7 | 78.7 | 155.1 | 171.4 | 161.3 | 143.9 | 129.0 | 106.1 | 60.9 | 32.6 | 16.9 |

Halving W/L from 8/4 costs 19 % of the step and quartering it 49 %. The real 0.5/0.5 loses only 2 % (155.1 nA), because its fitted lambda is 0.45 /V against 0.076 /V for 8/4 and because it saturates at the upper levels at slow and 85 C, where the slope is g_m without the loss through rbl (rbl g_ds 0.015). The low side of the curve is set at slow and 85 C, the high side at fast and 0 C, where node B is highest.

The smallest step falls under 40 nA at W/L 0.228 and 14.6 with the parameters of 8/4, and at 0.252 and 12.8 with those of 0.5/0.5. With the parameters of each geometry it does so just below 1/4 (40.7 nA in the model, 38.3 nA in ngspice) and between 6/0.5 and 8/0.5 (43.3 and 34.1 nA, ngspice 40.3 and 31.7 nA). Both ends would break other rows first or with it.

- Below W/L 1 MN2 leaves its linear region. The model's least MN2 spare is -77 mV for 0.5/0.5, -53 mV for 2/4, -64 mV for 1/4 and -45 mV for 0.5/2, where the sweep asks +12.5 mV. The mismatch spacing, bounded as in section "Reach of an MN2 size", falls to at most 2.2 sigma for 1/4 and 1.1 sigma for 0.5/2.
- Near W/L 12 the 5 kOhm current reaches 27 to 28 uA at typical and 27 C and the read power 48.9 to 49.5 uW in ngspice, over the budget of 40 uW. The read power already passes the budget at 4/1 (43.4 uW).

## Model against ngspice

The deck benches/review/mn2_steps.sp holds one selected read stage with its row driver, MN2's body at 0 V, V_READ from the bias cell and the termination of the levels testbench, and sweeps the level resistor from 5 to 20 kOhm in 1 kOhm steps. The script benches/review/mn2_steps.tcl writes the cells of each MN2 size with `bin/pausense netlist` and runs the deck at the nine points. Slow and 85 C is the point of comparison, where the fault's smallest step lies.

| MN2 | step at 5-6 kOhm, model / ngspice (nA) | step at 19-20 kOhm, model / ngspice (nA) | smallest step, model / ngspice (nA) |
|---|---|---|---|
| 8/4 | 158.8 / 180.0 | 217.8 / 228.5 | 158.8 / 180.0 |
| 0.5/0.5 | 163.9 / 153.2 | 155.1 / 146.5 | 155.1 / 146.5 |
| 2/4 | 76.7 / 82.6 | 82.9 / 76.6 | 76.7 / 76.6 |
| 0.5/2 | 44.8 / 45.9 | 45.7 / 42.1 | 44.8 / 42.1 |
| 1/4 | 40.9 / 43.2 | 40.7 / 38.3 | 40.7 / 38.3 |

Over the nine points:

| MN2 | W/L | smallest step, model / ngspice (nA) | its point in ngspice | 5 kOhm current at typical 27 C, model / ngspice (uA) | read power, model / ngspice (uW) | stage area (um2) |
|---|---|---|---|---|---|---|
| 0.5/4 | 0.125 | 21.1 / 19.9 | slow 85 C | 1.43 / 1.44 | 16.74 / 16.33 | 220.1 |
| 1/4 | 0.25 | 40.7 / 38.3 | slow 85 C | 2.71 / 2.74 | 19.01 / 18.64 | 220.1 |
| 0.5/2 | 0.25 | 44.8 / 42.1 | slow 85 C | 3.21 / 3.24 | 19.94 / 19.61 | 203.7 |
| 2/4 | 0.5 | 76.7 / 76.6 | slow 85 C | 5.31 / 5.38 | 23.33 / 23.11 | 220.1 |
| 0.5/0.5 | 1 | 155.1 / 146.5 | slow 85 C | 10.28 / 10.35 | 31.44 / 31.34 | 191.4 |
| 8/4 | 2 | 158.7 / 175.0 | fast 85 C | 15.66 / 15.97 | 37.39 / 37.49 | 284.8 |
| 4/1 | 4 | 124.9 / 130.9 | fast 0 C | 20.93 / 21.36 | 43.33 / 43.42 | 173.4 |
| 8/1 | 8 | 73.1 / 75.3 | fast 0 C | 24.88 / 25.23 | 47.21 / 47.12 | 242.8 |
| 6/0.5 | 12 | 43.3 / 40.3 | fast 0 C | 26.78 / 27.05 | 49.10 / 48.88 | 202.1 |
| 8/0.5 | 16 | 34.1 / 31.7 | fast 0 C | 27.49 / 27.73 | 49.74 / 49.49 | 235.8 |
| 10/0.45 | 22 | 22.8 / 20.6 | fast 0 C | 28.26 / 28.43 | 50.45 / 50.13 | 268.6 |
| 17.5/0.45 | 39 | 13.2 / 12.3 | fast 0 C | 28.99 / 29.08 | 51.13 / 50.79 | 394.6 |

The smallest steps agree within about 10 % (ngspice over model 0.90 to 1.10) and the 5 kOhm currents within 2.1 %. In both, all steps of all runs are positive, so the current falls as the resistance rises. Both place the smallest step of each size at the same point, except for 8/4, whose model steps at 85 C lie close together (158.7 nA at typical and 158.8 nA at slow). A factor of 2 or a swapped sign would stand out. The trend along the levels differs only for 2/4 and 0.5/2, whose steps stay within 9 % over the levels. The schematic stage also matches the extracted column of the signoff run: 175.0 against 172.8 nA (fast, 85 C) for 8/4, 146.5 against 143.1 nA (slow, 85 C) for 0.5/0.5, and 15.97 and 10.35 uA against 15.94 and 10.38 uA at 5 kOhm.

## Reach of an MN2 size

With the signed first stage no MN2 size can make the fault fail. The fault's step is the slope of 0.5/0.5 times a node-B step that the design's MN2 does not touch, so it stays at 146.5 nA in the schematic (143.1 nA extracted) whatever MN2 the design has, and any other MN2 only lowers the design's step from the top of the curve.

A different first stage moves node B and its step. A sizing that catches the fault without losing its step must, at the point where the fault fails, keep a smallest step of 172.8 nA while the fault's is under 40 nA. This was searched at each point with MN2 alone behind the termination and node B swept in 1 mV steps, for the fault's 0.5/0.5 and the 49 MN2 sizes of the sweep's grid (widths 0.5 to 8 um, lengths 0.5 to 8 um) plus 10/0.45, 14/0.45 and 17.5/0.45. The 16 levels were placed a uniform node-B step apart (1.0 to 6.0 mV in 0.1 mV steps) with node B at 20 kOhm from the lowest value where MN2 keeps the sweep's margins up to 150 mV above it. The margins are node B 100 mV over MN2's threshold and 12.5 mV of the model's linear spare, the sweep's 50 mV less its committed correction of 37.5 mV (Sizing of the read stage, section Corrections).

| point | best in ngspice (nA) | its MN2 | node B at 20 kOhm (V) | node-B step (mV) | node-B step over MN2's sigma(V_T) | best in the model (nA) | best with MN2 8/4 in ngspice (nA) |
|---|---|---|---|---|---|---|---|
| typical 0 C | 144.5 | 8/0.5 | 0.798 | 1.9 | 0.50 | 102.4 | 55.3 |
| typical 27 C | 151.5 | 6/0.5 | 0.801 | 2.0 | 0.46 | 111.3 | 60.1 |
| typical 85 C | 170.9 | 8/0.5 | 0.755 | 2.7 | 0.71 | 126.8 | 68.3 |
| slow 0 C | 153.2 | 8/0.5 | 0.860 | 2.0 | 0.53 | 108.8 | 58.4 |
| slow 27 C | 158.0 | 6/0.5 | 0.864 | 2.1 | 0.48 | 118.6 | 62.2 |
| slow 85 C | 178.3 | 8/0.5 | 0.817 | 2.8 | 0.74 | 135.7 | 73.0 |
| fast 0 C | 135.7 | 10/0.45 | 0.697 | 2.3 | 0.64 | 99.9 | 57.0 |
| fast 27 C | 152.9 | 10/0.45 | 0.682 | 2.6 | 0.73 | 104.2 | 57.7 |
| fast 85 C | 172.3 | 10/0.45 | 0.650 | 3.2 | 0.89 | 121.6 | 67.1 |

Only at slow and 85 C does any MN2 pass 172.8 nA, namely 8/0.5 (178.3 nA), 10/0.45 (176.1 nA) and 6/0.5 (175.6 nA). Each needs node B at 20 kOhm parked at its margin edge (0.79 to 0.83 V, the lowest node B of the search) and a node-B step of 2.6 to 3.2 mV, under half of today's 6.92 mV. The model, by which the sweep ranks, sees at most 135.7 nA there, against 158.7 nA for the signed sizing.

Such a sizing gives up the mismatch spacing. A shift of MN2's threshold moves the bitline current through the same slope as node B does, so the current's sigma is at least the slope times MN2's sigma(V_T), and the spacing (step over sigma) cannot exceed the node-B step over MN2's sigma(V_T), whatever the slope. With the fitted A_VT of 7.6 mV um the three sizes above reach 0.59 to 0.89 at slow and 85 C. The signed first stage has a node-B step 1.21 times larger at typical and 27 C, where the mismatch runs are made, so they would stay near 1.1 sigma at best, against 2.845 sigma at 20 kOhm and 5.210 at 5 kOhm for the signed sizing (read_column datasheet, section Mismatch). The same bound gives 6.25 sigma for the signed 8/4 (8.40 mV over 1.34 mV), above both measured figures, as it must.

No MN2 size within the stage area of 400 um2 lets the fault fail min_step without weakening the design. With the signed first stage the fault's figure does not depend on the design's MN2. With a rebuilt first stage the only region left is a short, wide MN2 with node B at its margin edge at slow and 85 C, which costs the mismatch spacing a factor of about 2.6 and lies where the sizing model cannot see it.

## Attempts

| attempt | direction | what it faces |
|---|---|---|
| 1 | among the sweep's sizings at least as good on every binding and stretch figure, the step with MN2 at 0.5/0.5 | A sizing at least as good keeps 2.845 sigma of spacing, which rules out the short, wide MN2 of the table above. Such sizings carry a long MN2 (6/3 to 8/8 among the candidates in Sizing of the read stage, section Candidates). With 8/4 the fault's step falls under 40 nA only where the design's step is 73.0 nA or less, far from 172.8 nA. The attempt can be expected to find the fault's step above 40 nA for the sizings it keeps. |
| 2 | the same at the largest MN2 W/L the area allows | The sweep's grid ends at 8/0.5 (W/L 16, 235.8 um2), and the area alone allows about 17.5/0.45 (W/L 39, 394.6 um2), beyond the model's fitted width of 10 um. With the signed first stage these give 31.7 and 12.3 nA at fast and 0 C and 49.5 and 50.8 uW, so the design fails min_step and read_power while the fault stays at 146.5 nA. With a rebuilt first stage 8/0.5 is the best of the search above (178.3 nA at one point, spacing under 1 sigma), and 17.5/0.45 reaches 160.1 nA at best. |
| 3 | a first stage with less current and a lower V_READ that parks node B at the margin edge of a short, wide MN2 at 85 C | This is the only region the search leaves. It needs node B at 20 kOhm on the margin edge at slow and 85 C while the margins hold at eight more points, it cuts the spacing to about 1 sigma, 10/0.45 lies outside the sweep's grid, and the model undervalues the region by about 24 %, so the sweep cannot rank it. |

## Runs

All runs were made on 2026-12-25 under `taskset -c 6,7`, each ngspice run in a folder of its own outside the project (OUT below) with the kit's .spiceinit, one thread and `.option klu`.

| command | what it ran | points |
|---|---|---|
| `tclsh benches/review/mn2_steps.tcl model 8/4 0.5/0.5 2/4 0.5/2 1/4 4/1 6/0.5 8/0.5` | model figures and the slope terms at each size's worst point | nine, worst given |
| `tclsh benches/review/mn2_steps.tcl scale 8/4`, then `scale 0.5/0.5` | model with beta alone scaled, and the W/L where the smallest step meets 40 nA | nine, worst given |
| `tclsh benches/review/mn2_steps.tcl stage OUT/stage 8/4 0.5/0.5 2/4 0.5/2 1/4 0.5/4 4/1 8/1 6/0.5 8/0.5 10/0.45 17.5/0.45` | 108 ngspice runs of benches/review/mn2_steps.sp, one a size and point, beside the model | nine |
| `tclsh benches/review/mn2_steps.tcl slopes OUT` | 9 ngspice runs of MN2 alone behind the termination with node B swept, and the search of section "Reach of an MN2 size" on them and on the model | nine |

The column, its extracted netlist, the mismatch runs and the attempts were not run. The extracted and mismatch figures quoted come from the signoff run of 9a29fbd.
