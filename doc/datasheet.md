<!-- written by pausense datasheet from build/signoff/read_column/report.json -->

# read_column datasheet

read_column is the read path of a 4-bit resistive synaptic memory in IHP SG13G2. It holds eight rows of the current-controlled 3T1R read stage with their row drivers on one bitline, and a replica column whose strobe rises when the read row's current has settled. A read asserts one row enable and rep_readb together, and the quantiser samples bl on the rising strobe. MN1's gate is biased at V_READ = 1.02 V, and the chain holds 4 stages.

Every figure below is taken from the signoff run of read_column, verdict OPEN, inputs 4e3cc719701f (report build/signoff/read_column/report.json and the bench runs beside it). This file is written by pausense datasheet and is not edited.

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
| replica gate load, each of 5 | 8 / 4 |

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
| min_step | at least 40 nA | 181.363 nA | fast, 85 C | 9 values, 181.36 to 228.11 | met |
| step_sign | at least 1 | 1 | typical, 0 C | 9 values, 1 to 1 | met |
| step_sign_mc | at least 1 | 1 | typical, sample 1 | 40 values, 1 to 1 | met |
| read_power | at most 40 uW | 37.9662 uW | fast, 0 C | 9 values, 22.123 to 37.966 | met |
| standby_current | at most 100 nA | 0.427739 nA | fast, 85 C | 3 values, 0.050369 to 0.42774 | met |
| strobe_margin | at least 10 % | 11.9778 % | fast, 0 C | 72 values, 11.978 to 72.634 | met |
| read_pattern | at most 0 | 0 | typical, 0 C | 9 values, 0 to 0 | met |
| strobe_idle | at most 0.114 V | 0.000346711 V | fast, 85 C | 9 values, 0.00033698 to 0.00034671 | met |
| mc_step_mean (stretch) | no limit | 204.969 nA | typical, mean of 300 samples | 1 value | measured |
| mc_sigma_5k (stretch) | no limit | 37.4828 nA | typical, sigma of 300 samples | 1 value | measured |
| mc_sigma_20k (stretch) | no limit | 72.11 nA | typical, sigma of 300 samples | 1 value | measured |
| strobe_margin_mc (stretch) | at least 10 % | 7.70539 % | fast, 0 C, sample 9 | 40 values, 7.7054 to 14.79 | not met |
| trim_gain (stretch) | at least 20 % | 19.4518 % | fast, 0 C | 9 values, 19.452 to 158.23 | not met |
| body_gain (stretch) | at least 10 % | 18.5473 % | slow, 0 C | 9 values, 18.547 to 33.895 | met |
| stage_area (stretch) | at most 400 um2 | 284.76 um2 | the bounding box of read_stage | 1 value | met |
| strobe_ramp (stretch) | at least 0 V | -0.134095 V | slow, 0 C | 9 values, -0.13409 to -0.072443 | not met |
| strobe_ramp_peak (stretch) | no limit | 0.456793 V | typical, 0 C | 9 values, 0.34357 to 0.51274 | measured |
| strobe_receiver_threshold (stretch) | no limit | 0.336852 V | typical, 0 C | 9 values, 0.27113 to 0.37865 | measured |

Table from the signoff run of read_column, verdict OPEN, inputs 4e3cc719701f.

The smallest step at each corner and temperature, in nA:

| corner | 0 C | 27 C | 85 C |
|---|---|---|---|
| typical | 216.1 | 206.6 | 184.4 |
| slow | 228.1 | 215.7 | 188.2 |
| fast | 206.1 | 198.9 | 181.4 |

Table from the levels runs of the signoff run of read_column, verdict OPEN, inputs 4e3cc719701f.

![read current against level](datasheet/current.svg)

![smallest step against temperature](datasheet/step.svg)

## Timing

Times are taken from the falling edge of rep_readb in the strobe bench, for the row of least margin at each point. Both enables must stay deasserted for at least 30 ns between reads.

| corner | temperature | row | settling (ns) | strobe (ns) | margin (%) |
|---|---|---|---|---|---|
| typical | 0 C | 7 | 20.28 | 26.19 | 29.2 |
| typical | 27 C | 7 | 20.42 | 26.89 | 31.7 |
| typical | 85 C | 7 | 20.91 | 27.91 | 33.5 |
| slow | 0 C | 7 | 20.63 | 35.33 | 71.2 |
| slow | 27 C | 7 | 20.79 | 35.34 | 70.0 |
| slow | 85 C | 7 | 21.30 | 35.31 | 65.8 |
| fast | 0 C | 7 | 19.76 | 22.12 | 12.0 |
| fast | 27 C | 7 | 19.92 | 22.62 | 13.6 |
| fast | 85 C | 7 | 20.49 | 23.21 | 13.3 |

Table from the strobe runs of the signoff run of read_column, verdict OPEN, inputs 4e3cc719701f.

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
| slow | 85 C | 0.458 | 0.365 | -0.093 |
| fast | 0 C | 0.400 | 0.290 | -0.110 |
| fast | 27 C | 0.384 | 0.288 | -0.096 |
| fast | 85 C | 0.344 | 0.271 | -0.072 |

Table from the ramp runs of the signoff run of read_column, verdict OPEN, inputs 4e3cc719701f.

## Mismatch

The read current of row 0 was simulated in every mismatch sample at the typical corner. The offsets are from the mean of the samples, in nA.

| level | samples | mean (nA) | least offset | greatest offset |
|---|---|---|---|---|
| 5 kOhm | 300 | 15846.5 | -132.1 | 96.8 |
| 20 kOhm | 300 | 11941.4 | -186.8 | 185.3 |

Table from the mismatch runs of the levels bench in the signoff run of read_column, verdict OPEN, inputs 4e3cc719701f.

| goal | spacing (sigma) |
|---|---|
| mc_spacing_sigmas | 5.468 |
| mc_spacing_sigmas_20k | 2.842 |

![mismatch spread at both level ends](datasheet/mismatch.svg)

## Area

| item | value |
|---|---|
| read stage bounding box | 284.8 um2 |
| column, from views/read_column.lef | 30.66 by 166.19 um |

The read stage's area is from the signoff run of read_column, verdict OPEN, inputs 4e3cc719701f.

## Unmet rows

| row | reason |
|---|---|
| strobe_margin_mc (stretch) | unmet at fast and 0 C: the least of 40 mismatch samples of the extracted column gave 7.71 % (sample 9) against the stretch target of 10 %, and 3 of the 40 samples lay under 10 % (mean 11.8 %); the replica's strobe delay had a sigma of 0.220 ns against 0.090 ns for the settling (signoff run of 2026-12-24 in .ci/run on 33b08f7) |
| trim_gain (stretch) | unmet at fast and 0 C: 19.45 % at the best V_READ of 1.05 V against the stretch target of 20 %, because 1.06 V takes the read power of row 0 at 5 kOhm to 40.22 uW; 24.7 to 158.2 % at the other eight points, with every row read and V_READ swept up to the supply (signoff sim of the adapt testbench, 2026-12-24) |
| strobe_ramp (stretch) | not listed in signoff/pending |
| mc_spacing (stretch) | unmet at 20 kOhm: on the extracted column the mean smallest step of 300 mismatch samples was 204.97 nA over a sigma of 72.11 nA at 20 kOhm, so 2.84 sigma against the stretch target of 3 (5.47 sigma at 5 kOhm); the sizing's own acceptance run of the single stage gave 3.27 over 300 samples and a run of 1500 samples 3.08 (signoff run and pausense size of 2026-12-24) |
