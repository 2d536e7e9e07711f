<!-- written by pausense datasheet from build/signoff/read_column/report.json and build/signoff/vread_dac/report.json -->

# read_column datasheet

read_column is the read path of a 4-bit resistive synaptic memory in IHP SG13G2. It holds eight rows of the current-controlled 3T1R read stage with their row drivers on one bitline, and a replica column whose strobe rises when the read row's current has settled. A read asserts one row enable and rep_readb together, and the quantiser samples bl on the rising strobe. MN1's gate is biased at V_READ = 1.01 V, and the chain holds 3 stages.

Every figure below is taken from the signoff run of read_column, verdict OPEN, inputs 897a8a39b2f3 (report build/signoff/read_column/report.json and the bench runs beside it), and those of the section V_READ trim DAC from the signoff run of vread_dac, verdict OPEN, inputs ca65fa38767a (report build/signoff/vread_dac/report.json and the bench runs beside it). This file is written by pausense datasheet and is not edited.

## Ports

| port | direction | function |
|---|---|---|
| vdd_read | supply | read supply |
| vss | ground | ground |
| v_read | analog input | MN1 gate bias of every row |
| v_readb0 to v_readb7 | input | row enables, active low |
| rep_readb | input | replica enable, active low, asserted with the row enable |
| mem_a0 to mem_a7, mem_b0 to mem_b7 | analog | the two pins of each row's stored resistance |
| bl | analog output | bitline, to the quantiser input |
| body | analog input | MN2 body of every row and of the replica |
| strobe | output | rises when the read row's current has settled |

## Sizing

Widths and lengths are in um, from design/sizing.tcl and design/replica.tcl.

| device | W / L |
|---|---|
| MP1 | 4 / 0.5 |
| MN1 | 6 / 6 |
| MN2 | 8 / 4 |
| clear device | 1 / 0.45 |
| compensation device | 2.28 / 6 |
| replica rppd | 0.5 / 39.11 |
| replica gate load, each of 6 | 8 / 4 |

## Operating conditions

Every row is judged on the extracted column at the corners below. The bitline is terminated at 0.3 V behind 10 kOhm and loaded by 100 fF, and v_read is fed through 20 kOhm with 0.5 pF to vss.

| corner | process | rppd | supply | temperatures |
|---|---|---|---|---|
| typical | tt | typ | 1.2 V | 0, 27, 85 C |
| slow | ss | wcs | 1.14 V | 0, 27, 85 C |
| fast | ff | bcs | 1.26 V | 0, 27, 85 C |

## Specification

Each row gives the worst figure of the run and where it occurred. Stretch rows gate nothing.

| row | limit | worst figure | where | values | status |
|---|---|---|---|---|---|
| min_step | at least 40 nA | 172.833 nA | fast, 85 C | 9 values, 172.83 to 213.05 | met |
| step_sign | at least 1 | 1 | typical, 0 C | 9 values, 1 to 1 | met |
| step_sign_mc | at least 1 | 1 | typical, sample 1 | 40 values, 1 to 1 | met |
| read_power | at most 40 uW | 37.4325 uW | fast, 0 C | 9 values, 21.9 to 37.432 | met |
| standby_current | at most 100 nA | 0.41368 nA | fast, 85 C | 3 values, 0.049648 to 0.41368 | met |
| strobe_margin | at least 10 % | 20.4354 % | fast, 0 C | 72 values, 20.435 to 79.808 | met |
| read_pattern | at most 0 | 0 | typical, 0 C | 9 values, 0 to 0 | met |
| strobe_idle | at most 0.114 V | 0.000342932 V | fast, 85 C | 9 values, 0.00033333 to 0.00034293 | met |
| mc_step_mean (stretch) | no limit | 193.09 nA | typical, mean of 300 samples | 1 value | measured |
| mc_sigma_5k (stretch) | no limit | 33.5903 nA | typical, sigma of 300 samples | 1 value | measured |
| mc_sigma_20k (stretch) | no limit | 59.6509 nA | typical, sigma of 300 samples | 1 value | measured |
| strobe_margin_mc (stretch) | at least 10 % | 17.0985 % | fast, 0 C, sample 32 | 40 values, 17.099 to 24.244 | met |
| trim_gain (stretch) | at least 20 % | 26.8254 % | fast, 0 C | 9 values, 26.825 to 174.12 | met |
| body_gain (stretch) | at least 10 % | 20.5355 % | slow, 0 C | 9 values, 20.535 to 33.886 | met |
| stage_area (stretch) | at most 400 um2 | 284.76 um2 | the bounding box of read_stage | 1 value | met |
| strobe_ramp (stretch) | at least 0 V | -0.134153 V | slow, 0 C | 9 values, -0.13415 to -0.072463 | not met |
| strobe_ramp_peak (stretch) | no limit | 0.456841 V | typical, 0 C | 9 values, 0.34359 to 0.5128 | measured |
| strobe_receiver_threshold (stretch) | no limit | 0.336852 V | typical, 0 C | 9 values, 0.27113 to 0.37865 | measured |

Table from the signoff run of read_column, verdict OPEN, inputs 897a8a39b2f3.

The smallest step at each corner and temperature, in nA:

| corner | 0 C | 27 C | 85 C |
|---|---|---|---|
| typical | 202.7 | 194.6 | 175.2 |
| slow | 213.1 | 202.4 | 178.3 |
| fast | 194.1 | 188.0 | 172.8 |

Table from the levels runs of the signoff run of read_column, verdict OPEN, inputs 897a8a39b2f3.

![read current against level](datasheet/current.svg)

![smallest step against temperature](datasheet/step.svg)

## Timing

Times are taken from the falling edge of rep_readb in the strobe bench, for the row of least margin at each point. Both enables must stay deasserted for at least 30 ns between reads.

| corner | temperature | row | settling (ns) | strobe (ns) | margin (%) |
|---|---|---|---|---|---|
| typical | 0 C | 7 | 20.68 | 28.24 | 36.6 |
| typical | 27 C | 7 | 20.77 | 29.00 | 39.7 |
| typical | 85 C | 7 | 21.17 | 30.12 | 42.3 |
| slow | 0 C | 7 | 21.07 | 37.60 | 78.5 |
| slow | 27 C | 7 | 21.17 | 37.62 | 77.7 |
| slow | 85 C | 7 | 21.59 | 37.65 | 74.4 |
| fast | 0 C | 7 | 20.05 | 24.14 | 20.4 |
| fast | 27 C | 7 | 20.19 | 24.66 | 22.1 |
| fast | 85 C | 7 | 20.70 | 25.25 | 22.0 |

Table from the strobe runs of the signoff run of read_column, verdict OPEN, inputs 897a8a39b2f3.

![settling and strobe against corner](datasheet/timing.svg)

## Power-up

The supply is ramped from 0 V in 10 ns, 100 ns and 1 us with every enable following it and the source of v_read at 0 V. The table gives the highest strobe voltage over the three ramps, up to 100 ns after the supply has reached its final value, and the switching threshold of an inverter of the chain's gates at the supply where the strobe is highest, which stands in for the strobe's receiver. The headroom is the least over the ramps of that threshold less the strobe, and the stretch row strobe_ramp holds it against 0 V. The receiver is a stand-in while the quantiser is not designed, and a receiver powered from the ramping supply can see the strobe, so the quantiser must ignore it until the supply is up.

| corner | temperature | highest strobe (V) | receiver threshold (V) | headroom (V) |
|---|---|---|---|---|
| typical | 0 C | 0.457 | 0.337 | -0.120 |
| typical | 27 C | 0.441 | 0.330 | -0.111 |
| typical | 85 C | 0.401 | 0.320 | -0.081 |
| slow | 0 C | 0.513 | 0.379 | -0.134 |
| slow | 27 C | 0.497 | 0.378 | -0.119 |
| slow | 85 C | 0.458 | 0.365 | -0.094 |
| fast | 0 C | 0.400 | 0.290 | -0.110 |
| fast | 27 C | 0.384 | 0.288 | -0.096 |
| fast | 85 C | 0.344 | 0.271 | -0.072 |

Table from the ramp runs of the signoff run of read_column, verdict OPEN, inputs 897a8a39b2f3.

## Mismatch

The read current of row 0 was simulated in every mismatch sample at the typical corner. The offsets are from the mean of the samples, in nA.

| level | samples | mean (nA) | least offset | greatest offset |
|---|---|---|---|---|
| 5 kOhm | 300 | 15938.9 | -102.5 | 89.8 |
| 20 kOhm | 300 | 12296.7 | -201.6 | 201.8 |

Table from the mismatch runs of the levels bench in the signoff run of read_column, verdict OPEN, inputs 897a8a39b2f3.

| goal | spacing (sigma) |
|---|---|
| mc_spacing_sigmas | 5.748 |
| mc_spacing_sigmas_20k | 3.237 |

![mismatch spread at both level ends](datasheet/mismatch.svg)

## Area

| item | value |
|---|---|
| read stage bounding box | 284.8 um2 |
| column, from views/read_column.lef | 30.66 by 166.19 um |

The read stage's area is from the signoff run of read_column, verdict OPEN, inputs 897a8a39b2f3.

## Unmet rows

| row | reason |
|---|---|
| strobe_ramp (stretch) | unmet at every locked point: the project's own power-up row gives -0.1342 V at slow and 0 C (the strobe peaks at 0.513 V against 0.379 V of the stand-in receiver's threshold at that supply; the sign-off run that the datasheet names, 2026-12-25), judged against an inverter that stands in for the quantiser until the quantiser is designed |

## V_READ trim DAC

vread_dac drives v_read of the column from a string of 32 rppd taps across vdd_read, through one selector a tap that a 5-to-32 decoder chooses, with an output capacitor to vss. Each process corner holds one code at every temperature. The code changes only while every row enable and the replica enable are deasserted, and after en is asserted the first row is asserted only after the wake time. After a code change, as after en is asserted, the first row is asserted only after the wake time; a read sooner after a change across the code range is failing. Reads are specified at the held code and at the code nearest the nominal V_READ. At the lowest codes the strobe comes before the 20 kOhm level has settled, so reads there are failing.

Every figure of this section is taken from the signoff run of vread_dac, verdict OPEN, inputs ca65fa38767a (report build/signoff/vread_dac/report.json and the bench runs beside it).

### Ports

| port | direction | function |
|---|---|---|
| vdd_read | supply | read supply |
| vss | ground | ground |
| en | input | enable, active high, deasserted in standby |
| code0 to code4 | input | code, code0 the least significant bit; code 0 gives the lowest v_read |
| v_read | analog output | MN1 gate bias of every row of the column, at vss while en is deasserted |

### Specification

Each row gives the worst figure of the run and where it occurred. Stretch rows gate nothing.

| row | limit | worst figure | where | values | status |
|---|---|---|---|---|---|
| code_monotonic | at least 1 | 1 | typical, 0 C | 9 values, 1 to 1 | met |
| lowest_code | at most 0.95 V | 0.929684 V | fast, 85 C | 9 values, 0.84245 to 0.92968 | met |
| highest_code | at least 1.1 V | 1.1128 V | slow, 85 C | 9 values, 1.1128 to 1.2356 | met |
| largest_code_step | at most 10 mV | 9.95075 mV | fast, 0 C | 9 values, 8.6334 to 9.9507 | met |
| output_resistance | at most 20 kOhm | 17.6953 kOhm | slow, 85 C | 9 values, 13.786 to 17.695 | met |
| enabled_current | at most 25 uA | 20.8436 uA | fast, 0 C | 9 values, 15.275 to 20.844 | met |
| off_current | at most 10 nA | 3.98409 nA | fast, 85 C | 3 values, 1.7546 to 3.9841 | met |
| wake_time | at most 1000 ns | 291.704 ns | slow, 85 C | 9 values, 230.97 to 291.7 | met |
| read_power_dac | at most 40 uW | 39.441 uW | fast, 0 C | 9 values, 24.289 to 39.441 | met |
| strobe_margin_dac | at least 10 % | 16.4257 % | fast, 0 C | 9 values, 16.426 to 70.894 | met |
| trim_gain_dac (stretch) | at least 20 % | 20.6507 % | fast, 85 C | 9 values, 20.651 to 173.36 | met |

Table from the signoff run of vread_dac, verdict OPEN, inputs ca65fa38767a.

### Codes

v_read of the enabled DAC without load at each code at 27 C, in V, with each corner at its supply of the operating conditions.

| code | typical | slow | fast |
|---|---|---|---|
| 0 | 0.8864 | 0.8433 | 0.9279 |
| 1 | 0.8957 | 0.8520 | 0.9378 |
| 2 | 0.9050 | 0.8607 | 0.9477 |
| 3 | 0.9143 | 0.8694 | 0.9576 |
| 4 | 0.9235 | 0.8781 | 0.9675 |
| 5 | 0.9328 | 0.8868 | 0.9774 |
| 6 | 0.9421 | 0.8955 | 0.9874 |
| 7 | 0.9514 | 0.9042 | 0.9973 |
| 8 | 0.9607 | 0.9129 | 1.0072 |
| 9 | 0.9700 | 0.9216 | 1.0171 |
| 10 | 0.9793 | 0.9303 | 1.0270 |
| 11 | 0.9886 | 0.9390 | 1.0369 |
| 12 | 0.9979 | 0.9477 | 1.0468 |
| 13 | 1.0072 | 0.9564 | 1.0567 |
| 14 | 1.0165 | 0.9651 | 1.0667 |
| 15 | 1.0258 | 0.9738 | 1.0766 |
| 16 | 1.0351 | 0.9825 | 1.0865 |
| 17 | 1.0444 | 0.9912 | 1.0964 |
| 18 | 1.0537 | 0.9999 | 1.1063 |
| 19 | 1.0630 | 1.0086 | 1.1162 |
| 20 | 1.0723 | 1.0173 | 1.1261 |
| 21 | 1.0816 | 1.0260 | 1.1361 |
| 22 | 1.0909 | 1.0347 | 1.1460 |
| 23 | 1.1002 | 1.0434 | 1.1559 |
| 24 | 1.1095 | 1.0521 | 1.1658 |
| 25 | 1.1188 | 1.0608 | 1.1757 |
| 26 | 1.1281 | 1.0695 | 1.1856 |
| 27 | 1.1374 | 1.0782 | 1.1955 |
| 28 | 1.1467 | 1.0869 | 1.2054 |
| 29 | 1.1560 | 1.0956 | 1.2153 |
| 30 | 1.1652 | 1.1043 | 1.2253 |
| 31 | 1.1745 | 1.1130 | 1.2352 |

Table from the dac runs of the signoff run of vread_dac, verdict OPEN, inputs ca65fa38767a.

![v_read against code](datasheet/dac_code.svg)

### Held codes

Each corner holds one code at 0, 27 and 85 C, chosen at its supply by the dac_column bench with the column as the load. The nominal code is the code whose v_read lies nearest V_READ = 1.01 V at each temperature, and the trim gain is the gain in the column's smallest step from the nominal code to the held code.

| corner | held code | v_read at 0 C (V) | v_read at 27 C (V) | v_read at 85 C (V) | nominal code at 0 / 27 / 85 C |
|---|---|---|---|---|---|
| typical | 31 | 1.1749 | 1.1745 | 1.1739 | 13 / 13 / 13 |
| slow | 31 | 1.1131 | 1.1130 | 1.1128 | 19 / 19 / 19 |
| fast | 12 | 1.0465 | 1.0468 | 1.0476 | 8 / 8 / 8 |

The trim gain at each corner and temperature, in %:

| corner | 0 C | 27 C | 85 C |
|---|---|---|---|
| typical | 173.4 | 170.1 | 125.2 |
| slow | 78.5 | 87.7 | 71.4 |
| fast | 26.7 | 24.7 | 20.7 |

Tables from the dac_column runs of the signoff run of vread_dac, verdict OPEN, inputs ca65fa38767a.

![trim gain against temperature](datasheet/dac_gain.svg)

### Unmet rows

Every row of the DAC's run is met.
