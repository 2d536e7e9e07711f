# Design of the V_READ trim DAC

vread_dac drives v_read of the column in place of the stand-in source behind rvread and cvread. It is a string of kit rppd resistors across vdd_read with 32 taps, one sg13_lv_pmos selector from each tap to v_read, and an output capacitor of cap_cmim from v_read to vss. An sg13_hv_pmos header connects the top of the string to vdd_read and an sg13_hv_nmos footer its bottom to vss while the DAC is enabled, so the disabled string draws only leakage. An sg13_hv_nmos pull-down holds v_read at vss while the DAC is disabled, which the column tolerates, because a deasserted row holds node B at vss whatever v_read is. A 5-to-32 decoder of the project's own gates (an inverter for each bit, NOR2 and NOR3 predecoders and one NAND2 for each code) drives the selectors one-hot, so exactly one selector gate is low. The selectors sit in one NWell at vdd_read.

The codes are ratiometric to vdd_read, while the best V_READ of the column is not. A part keeps one code over temperature, so the code is chosen once for each process corner at its locked supply, as a calibration at test would, and held at 0, 27 and 85 C. The held code is the code whose smallest step of the column is the largest over the three temperatures among the codes whose read power stays within 40 uW at every temperature. Power is highest cold, which is why the choice spans the temperatures.

| port | direction | function |
|---|---|---|
| vdd_read | supply | read supply, 1.2 V +/- 5 % |
| vss | ground | |
| en | input | enable, active high; deasserted in standby |
| code0 to code4 | input | code, code0 the least significant bit; code 0 gives the lowest v_read |
| v_read | analog output | MN1 gate bias of every row of the column, at vss while en is deasserted |

## Rules of operation

The code must change only while every row enable and the replica enable are deasserted, because one code step moves the 20 kOhm current by 1.5 to 2.0 steps of the column. After en is asserted, the first row must be asserted only after the wake time (at most 1000 ns, 291.7 ns at the slowest signed point). After a code change, as after en is asserted, the first row is asserted only after the wake time; a read sooner after a change across the code range is failing. A row read while v_read is still low reads every level as the largest current, and the replica's strobe fires early on the same v_read, so nothing flags such a read. The testbench case tests/dac_early.test shows this misread. The DAC must be disabled in standby, so its off current counts in the standby of the read path and its wake time in the first read after standby. Reads are specified at the held code and at the code nearest the nominal V_READ. At the lowest codes the strobe comes before the 20 kOhm level has settled, so reads there are failing.

## Sizing

`pausense dac` sizes the DAC from the rows of the locked limits signoff/vread_dac.limits.toml and from the best V_READ that the adapt testbench found in the column's last sign-off, and writes design/dac.tcl, which `pausense netlist` and later the layout read, and doc/dac.md, which gives the sizes and the predicted figures at every corner and temperature.

The taps are placed as fractions of the supply. The lowest code lies 10 mV under its limit (0.95 V) at the highest supply, and the highest code reaches as far towards the best V_READ as a largest step of 0.95 times its limit allows at the highest supply. The best V_READ reaches the supply at typical and at slow, 85 C, so the step and not the best V_READ sets the top tap (0.9798 of the supply, 1.112 V at the slow corner's 1.14 V). The total resistance is the least that keeps the enabled current at 0.85 times its limit where the rppd is lowest (fast, 0 C), about 66.0 kOhm at typical and 27 C. The selectors are then sized so that the string's own resistance at the lowest tap and the selector together stay under 0.85 times the output resistance limit at every point. The header and footer are sized so that their resistance moves a tap by at most one code step over the corners and temperatures, and they are split into fingers that fit the band of gates on the 5 nm grid. The top and bottom bars take the rest of their share of the string at typical and 27 C, and every rppd length lies on the 5 nm grid, so the drawn resistor is the one simulated. The output capacitor equals cvread (0.5 pF, 18.3 by 18.3 um), so a read's gate charge moves v_read no more than with the stand-in.

| part | device | size, um |
|---|---|---|
| unit, 31 in series, one a code step | rppd | 1 by 1.67 |
| top bar | rppd | 1 by 2.05 |
| bottom bar | rppd, 10 in series | 1 by 18.74 |
| header | sg13_hv_pmos, 7 fingers | 20.51/0.45 in all |
| footer | sg13_hv_nmos, 9 fingers | 9/0.45 in all |
| selectors, 32 | sg13_lv_pmos | 5/0.5 |
| pull-down | sg13_hv_nmos | 1/0.45 |
| output capacitor | cap_cmim | 18.3 by 18.3 |
| decoder gates | sg13_hv_nmos and sg13_hv_pmos | NMOS 0.5/0.45, PMOS 1/0.45, series devices wider by their count |

The predictions of pausense dac come from single devices in ngspice and the string's divider. At typical and 27 C they gave the lowest code at 0.8952 V, the highest at 1.1757 V, the largest step 9.05 mV, the output resistance 14.79 kOhm and the enabled current 18.14 uA. The dac testbench gave 0.8940 V, 1.1741 V, 9.04 mV, 15.06 kOhm and 18.11 uA on the DAC's schematic (a signoff run of 2026-12-25 before the layout), and 0.8864 V, 1.1745 V, 9.30 mV, 15.52 kOhm and 17.86 uA on the DAC extracted with "rc" (the run of the section Signed figures).

## Layout

layout/vread_dac.tcl draws the DAC flat in one cell from design/dac.tcl, 212.7 by 45.1 um (9607 um2). A band of thick-oxide gates along the bottom, built with the column's gate helpers of layout/logic.tcl, holds from left to right the footer in nine fingers, the enable inverter, the five bit inverters, the four NOR2 and eight NOR3 predecoders, one NAND2 a code, the pull-down and the header in seven fingers. Under the band run 24 metal3 tracks (en, enb, every code bit and its inverse, low0 to low3 and high0 to high7), and every gate input drops to its track on metal2 from its contact above the nmos strip. The NAND2 outputs rise on metal2 to the selectors above the band. Each code has a slice of 3.2 um with its NAND2, its selector and its unit of the string, so tap k lies straight above selector k and the string runs from tap0 on the left to tap31 on the right. The selectors share one NWell with a tap to vdd_read along its top, their drains meet v_read on metal1, and the string lies above them with the top bar at its right end. The bottom bar stands left of the selectors in ten upright segments. The output capacitor lies right of the band, with metal5 on vss from the band's rail and its top plate on v_read through a via stack from the bus.

The decoder and its gates are drawn inside vread_dac and are no cells of their own in the layout. The kit's KLayout DRC (signoff drc), signoff's LVS on the flattened cell, the kit's KLayout LVS in deep mode (make lvs-klayout) and the project's LU.b, wide-metal and ring scripts (make rules) all pass on it. The header and footer fingers are written as parallel devices in the schematic as well, so both netlists hold the same widths on the 5 nm grid.

## Testbenches

| testbench | what it runs | figures |
|---|---|---|
| dac (benches/dac.sp) | the DAC alone, enabled, an operating point and a transfer function to v_read at each of the 32 codes | monotonic, lowest_code_v, highest_code_v, largest_step_mv, output_resistance_kohm, enabled_current_ua |
| dac_off (benches/dac_off.sp) | the DAC alone, disabled, an operating point at each code | current_na, the largest over the codes |
| dac_wake (benches/dac_wake.sp) | the DAC with the extracted column as its load, every enable deasserted, a transient from en at the lowest code, the code nearest the nominal V_READ and the highest code | wake_ns, the slowest of the three to within 1 mV of the settled v_read |
| dac_column (benches/dac_column.tcl) | the DAC's output at every code and at 0, 27 and 85 C, the column's busiest row swept over its levels at each of those outputs for the held code, then the extracted column fed by the DAC, on a supply of its own, with every row swept and row 7 read from rest at the code nearest the nominal V_READ and at the held code | held_code, nominal_code, read_power_uw at the held code, margin_pct (the lesser), trim_gain_pct |

dac_column is a command that signoff runs once for each corner and temperature. The column draws no current from v_read at DC, so the choice takes the DAC's unloaded output at each code and temperature and applies it to the column from a source. Both ways gave the same step and power to ten digits at fast and 0 C (243.806 nA and 39.4410 uW on row 0 at code 12), and the choice took 110 s of the run against about 240 s with the DAC in the circuit, most of it the 96 operating points of the extracted DAC. It sweeps the row that draws the most at the highest code and 0 C, because a choice on row 7 alone let row 0 draw 40.02 uW at the held code (fast, 0 C, with the DAC extracted), while the rows differ only by their wiring. The figures are then taken with the DAC in the circuit, on every row, and the strobe margin on row 7. Each of the three runs of a corner makes the same choice, and PAUSENSE_HELD_CODE, where set, holds a given code instead, which the crossings use. The decks of the DAC set gmin to 1e-15, because with the default the decoder's operating points converged only by source stepping, which took most of the testbench time.

## Signed figures

The figures below come from `make signoff-dac` in the project's root on 2026-12-25, the run that the datasheet names, with the DAC extracted with "rc" from its layout and the column extracted with "rc" as its load. Every row is met, and the verdict is SIGNOFF OPEN only for the listed items of signoff/pending (the body_tap LVS of the column, which signoff cannot judge, and the fault dac_footer_on).

| row | limit | worst | where |
|---|---|---|---|
| code_monotonic | 1 | 1 | every point |
| lowest_code | at most 0.95 V | 0.9297 V | fast, 85 C |
| highest_code | at least 1.10 V | 1.1128 V | slow, 85 C |
| largest_code_step | at most 10 mV | 9.951 mV | fast, 0 C |
| output_resistance | at most 20 kOhm | 17.70 kOhm | slow, 85 C |
| enabled_current | at most 25 uA | 20.84 uA | fast, 0 C |
| off_current | at most 10 nA at 85 C | 3.98 nA | fast, 85 C |
| wake_time | at most 1000 ns | 291.7 ns | slow, 85 C |
| read_power_dac | at most 40 uW | 39.44 uW | fast, 0 C |
| strobe_margin_dac | at least 10 % | 16.43 % | fast, 0 C |
| trim_gain_dac (stretch) | at least 20 % | 20.65 % | fast, 85 C |

| corner | held code | v_read at 27 C | code nearest 1.01 V | smallest step at the held code, 0 / 27 / 85 C | trim gain, 0 / 27 / 85 C |
|---|---|---|---|---|---|
| typical | 31 | 1.1745 V | 13 | 543.2 / 516.8 / 390.6 nA | 173.4 / 170.1 / 125.2 % |
| slow | 31 | 1.1130 V | 19 | 375.9 / 376.6 / 304.1 nA | 78.5 / 87.7 / 71.4 % |
| fast | 12 | 1.0468 V | 8 | 241.2 / 230.7 / 206.8 nA | 26.7 / 24.7 / 20.7 % |

The fast corner is held back by the read power (39.44 uW at 0 C at code 12), and the slow and typical corners take the highest code. The trim gain was checked by hand at typical and 27 C: 516.807 nA at the held code over 191.343 nA at code 13 is 2.70096, a gain of 170.10 %, as printed.

The extracted DAC has larger code steps than its schematic, 9.951 against 9.654 mV at fast and 0 C, and its lowest code lies lower (0.9297 against 0.9387 V at fast and 85 C). The cause was not traced. One candidate is that Magic's extraction writes every rppd with postsim=1, which the kit's model reads as contact resistance left to the extracted wiring, and the units are the shortest resistors of the string. Either way the sizing's margin of 5 % on the step is mostly used up after extraction.

The faults of the DAC were run by the same configuration. Two adjacent taps exchanged (the NAND2 inputs of codes 10 and 11 swapped in the schematic generator and the layout) failed code_monotonic at every point, and thick-oxide selectors failed output_resistance at every point (20.63 to 71.06 kOhm). The footer held on while disabled is not caught: the disabled DAC drew 4.48 nA at most against 3.98 nA, under the 10 nA of off_current, because the header is off while the DAC is disabled, so the string carries the header's leakage whatever the footer does. The fault stays listed in signoff/pending, and the design is not changed to catch it.
