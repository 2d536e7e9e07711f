<!-- written by pausense trends from spec/read_path.tcl; do not edit -->

# Sizing trends of the read stage

The trend study repeats the two sizing sweeps of "Enhanced Read Resolution in Reconfigurable Memristive Synapses for Spiking Neural Networks" (section "READ current resolution enhancement with proper device scaling") on the read stage built from sg13_hv_pmos and sg13_hv_nmos. In the document's 65 nm process, MP1 at 1 um with MN1 at 4 um, both at 0.5 um length, gave a resolution of about 81 nA against 19 nA at the smallest first stage. Behind that first stage a wider MN2 alone or a longer MN2 alone lowered the resolution, and MN2 at 4/4 um raised it to about 98 nA. The document's final sizing is MP1 1/0.5 um, MN1 4/0.5 um and MN2 4/4 um.

## Method

Every sizing is evaluated at the typical corner (tt, 1.2 V) and 27 C, at V_READ from 0.60 to 0.75 V in 10 mV steps, over the levels of 5 to 20 kOhm. Each point is computed by the square-law equations with the fitted parameters of model/params.tcl and in ngspice on one schematic read stage with ideal level resistors. Both are run with the specification's termination (0.3 V behind 10 kOhm) and with an ideal clamp, which holds the bitline at 0.3 V without the resistor. The smallest step is the signed smallest of the 15 steps between neighbouring levels, positive where the read current falls as the resistance rises. The equations give no step where V_READ is at or below MN1's fitted threshold.

| sweep | MP1 W/L (um) | MN1 W/L (um) | MN2 W/L (um) |
|---|---|---|---|
| first stage | 0.5/0.5, 1/0.5, 2/0.5, 4/0.5 | 1/0.5, 2/0.5, 4/0.5 | 0.5/0.5 |
| second stage, width | 1/0.5 | 4/0.5 | 0.5/0.5, 1/0.5, 2/0.5, 4/0.5 |
| second stage, length | 1/0.5 | 4/0.5 | 0.5/0.5, 0.5/1, 0.5/2, 0.5/4 |
| second stage, both | 1/0.5 | 4/0.5 | 0.5/0.5, 1/1, 2/2, 4/4 |

## Rule

The first trend holds at a V_READ where MP1 1/0.5 with MN1 4/0.5 gives a larger smallest step than MP1 0.5/0.5 with MN1 1/0.5, both with MN2 0.5/0.5. The second trend holds where MN2 4/4 gives a larger smallest step than both MN2 4/0.5 and MN2 0.5/4, with the first stage at MP1 1/0.5 and MN1 4/0.5. A trend does not hold where one of its sizings has no step or steps that are not all of one sign, and an equal step does not count as larger. A trend is reproduced where it holds at the chosen V_READ, which gives the final first stage (MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5) its largest smallest step among the V_READ values where its steps have one sign. The choice is made separately for each method and termination, and of two equal steps the lower V_READ is chosen. The MN1 growth check is reported beside the trends. It asks whether the step rises with every increase of MN1's width at every MP1 width of the first sweep.

## Verdicts at the chosen V_READ

| method | bitline | V_READ (V) | final first stage (nA) | first trend | second trend | MN1 growth |
|---|---|---|---|---|---|---|
| equations | termination (0.3 V, 10 kOhm) | 0.73 | 176.3 | reproduced (176.3 nA against 55.3 nA) | reproduced (176.5 nA against 112.1 and 21.9 nA) | no (the steps of MP1 0.5/0.5, MN1 4/0.5, MN2 0.5/0.5 are not all of one sign) |
| equations | ideal clamp | 0.72 | 186.6 | reproduced (186.6 nA against 92.6 nA) | not reproduced (180.1 nA against 1563.1 and 22.2 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 116.9 nA and 4/0.5 gives 13.5 nA) |
| ngspice | termination (0.3 V, 10 kOhm) | 0.72 | 175.3 | reproduced (175.3 nA against 53.8 nA) | reproduced (161.2 nA against 130.9 and 21.1 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 107.1 nA and 4/0.5 gives 0.0 nA) |
| ngspice | ideal clamp | 0.72 | 192.7 | reproduced (192.7 nA against 87.2 nA) | not reproduced (170.2 nA against 1562.5 and 21.2 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 117.3 nA and 4/0.5 gives 0.0 nA) |

## Verdicts at every V_READ

The final first stage's step is given in nA, and each verdict gives the favoured sizing's step against the others.

### Equations with the specification's termination

| V_READ (V) | final first stage (nA) | first trend | second trend | MN1 growth |
|---|---|---|---|---|
| 0.60 | no step | does not hold (MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5 has no step, MN1 is off) | does not hold (MP1 1/0.5, MN1 4/0.5, MN2 4/4 has no step, MN1 is off) | no (MP1 0.5/0.5, MN1 4/0.5, MN2 0.5/0.5 has no step, MN1 is off) |
| 0.61 | 0.0 | does not hold (0.0 nA against 1.0 nA) | holds (0.0 nA against 0.0 and 0.0 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 2.4 nA and 4/0.5 gives 0.0 nA) |
| 0.62 | 1.3 | does not hold (1.3 nA against 2.2 nA) | holds (1.2 nA against 0.5 and 0.3 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 5.0 nA and 4/0.5 gives 1.3 nA) |
| 0.63 | 4.4 | holds (4.4 nA against 3.8 nA) | holds (4.1 nA against 1.6 and 1.0 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 8.6 nA and 4/0.5 gives 4.4 nA) |
| 0.64 | 9.4 | holds (9.4 nA against 6.0 nA) | holds (8.7 nA against 3.5 and 2.2 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 13.4 nA and 4/0.5 gives 9.6 nA) |
| 0.65 | 16.5 | holds (16.5 nA against 8.6 nA) | holds (15.3 nA against 6.1 and 3.7 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 19.5 nA and 4/0.5 gives 17.0 nA) |
| 0.66 | 25.9 | holds (25.9 nA against 11.8 nA) | holds (23.8 nA against 9.8 and 5.7 nA) | yes |
| 0.67 | 38.0 | holds (38.0 nA against 15.6 nA) | holds (34.7 nA against 14.6 and 8.0 nA) | yes |
| 0.68 | 53.1 | holds (53.1 nA against 20.0 nA) | holds (48.1 nA against 20.9 and 10.8 nA) | yes |
| 0.69 | 72.1 | holds (72.1 nA against 25.2 nA) | holds (64.6 nA against 29.2 and 13.9 nA) | yes |
| 0.70 | 95.9 | holds (95.9 nA against 31.2 nA) | holds (84.9 nA against 40.3 and 17.4 nA) | yes |
| 0.71 | 126.3 | holds (126.3 nA against 38.1 nA) | holds (109.7 nA against 55.5 and 21.2 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 104.3 nA and 4/0.5 gives 100.5 nA) |
| 0.72 | 166.1 | holds (166.1 nA against 46.0 nA) | holds (140.8 nA against 77.5 and 22.2 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 112.3 nA and 4/0.5 gives 13.5 nA) |
| 0.73 (chosen) | 176.3 | holds (176.3 nA against 55.3 nA) | holds (176.5 nA against 112.1 and 21.9 nA) | no (the steps of MP1 0.5/0.5, MN1 4/0.5, MN2 0.5/0.5 are not all of one sign) |
| 0.74 | 160.2 | holds (160.2 nA against 66.1 nA) | does not hold (160.6 nA against 175.8 and 20.0 nA) | no (at MP1 0.5/0.5, MN1 1/0.5 gives 66.1 nA and 2/0.5 gives 62.1 nA) |
| 0.75 | 122.4 | holds (122.4 nA against 78.9 nA) | does not hold (124.7 nA against 352.6 and 15.6 nA) | no (the steps of MP1 0.5/0.5, MN1 2/0.5, MN2 0.5/0.5 are not all of one sign) |

### Equations with the ideal clamp

| V_READ (V) | final first stage (nA) | first trend | second trend | MN1 growth |
|---|---|---|---|---|
| 0.60 | no step | does not hold (MP1 1/0.5, MN1 4/0.5, MN2 0.5/0.5 has no step, MN1 is off) | does not hold (MP1 1/0.5, MN1 4/0.5, MN2 4/4 has no step, MN1 is off) | no (MP1 0.5/0.5, MN1 4/0.5, MN2 0.5/0.5 has no step, MN1 is off) |
| 0.61 | 0.1 | does not hold (0.1 nA against 2.6 nA) | does not hold (0.1 nA against 0.8 and 0.0 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 6.2 nA and 4/0.5 gives 0.1 nA) |
| 0.62 | 3.4 | does not hold (3.4 nA against 5.7 nA) | does not hold (2.8 nA against 29.2 and 0.3 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 12.8 nA and 4/0.5 gives 3.4 nA) |
| 0.63 | 11.4 | holds (11.4 nA against 9.9 nA) | does not hold (9.4 nA against 97.9 and 1.1 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 21.7 nA and 4/0.5 gives 11.4 nA) |
| 0.64 | 24.1 | holds (24.1 nA against 15.2 nA) | does not hold (19.9 nA against 206.0 and 2.4 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 32.9 nA and 4/0.5 gives 24.0 nA) |
| 0.65 | 41.2 | holds (41.2 nA against 21.7 nA) | does not hold (34.0 nA against 352.4 and 4.1 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 46.1 nA and 4/0.5 gives 40.8 nA) |
| 0.66 | 62.5 | holds (62.5 nA against 29.2 nA) | does not hold (51.6 nA against 535.3 and 6.2 nA) | yes |
| 0.67 | 87.9 | holds (87.9 nA against 37.7 nA) | does not hold (72.5 nA against 752.4 and 8.7 nA) | yes |
| 0.68 | 116.9 | holds (116.9 nA against 47.2 nA) | does not hold (96.5 nA against 1000.9 and 11.5 nA) | yes |
| 0.69 | 144.3 | holds (144.3 nA against 57.6 nA) | does not hold (123.2 nA against 1223.5 and 14.7 nA) | yes |
| 0.70 | 164.7 | holds (164.7 nA against 69.0 nA) | does not hold (152.1 nA against 1392.9 and 18.2 nA) | yes |
| 0.71 | 179.7 | holds (179.7 nA against 81.1 nA) | does not hold (172.6 nA against 1513.3 and 21.3 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 119.5 nA and 4/0.5 gives 103.2 nA) |
| 0.72 (chosen) | 186.6 | holds (186.6 nA against 92.6 nA) | does not hold (180.1 nA against 1563.1 and 22.2 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 116.9 nA and 4/0.5 gives 13.5 nA) |
| 0.73 | 182.6 | holds (182.6 nA against 101.3 nA) | does not hold (177.6 nA against 1516.9 and 22.0 nA) | no (the steps of MP1 0.5/0.5, MN1 4/0.5, MN2 0.5/0.5 are not all of one sign) |
| 0.74 | 163.8 | holds (163.8 nA against 108.7 nA) | does not hold (161.2 nA against 1341.4 and 20.0 nA) | no (at MP1 0.5/0.5, MN1 1/0.5 gives 108.7 nA and 2/0.5 gives 62.5 nA) |
| 0.75 | 123.7 | holds (123.7 nA against 114.5 nA) | does not hold (125.0 nA against 981.8 and 15.6 nA) | no (the steps of MP1 0.5/0.5, MN1 2/0.5, MN2 0.5/0.5 are not all of one sign) |

### ngspice with the specification's termination

| V_READ (V) | final first stage (nA) | first trend | second trend | MN1 growth |
|---|---|---|---|---|
| 0.60 | 16.9 | holds (16.9 nA against 5.1 nA) | holds (16.7 nA against 5.6 and 3.8 nA) | yes |
| 0.61 | 21.6 | holds (21.6 nA against 6.5 nA) | holds (21.2 nA against 7.3 and 4.8 nA) | yes |
| 0.62 | 27.4 | holds (27.4 nA against 8.2 nA) | holds (26.9 nA against 9.4 and 6.0 nA) | yes |
| 0.63 | 34.5 | holds (34.5 nA against 10.3 nA) | holds (33.7 nA against 12.0 and 7.3 nA) | yes |
| 0.64 | 43.2 | holds (43.2 nA against 12.7 nA) | holds (42.0 nA against 15.2 and 8.9 nA) | yes |
| 0.65 | 53.5 | holds (53.5 nA against 15.7 nA) | holds (51.8 nA against 19.4 and 10.7 nA) | yes |
| 0.66 | 66.0 | holds (66.0 nA against 19.1 nA) | holds (63.6 nA against 24.6 and 12.6 nA) | yes |
| 0.67 | 80.8 | holds (80.8 nA against 23.1 nA) | holds (77.4 nA against 31.3 and 14.7 nA) | yes |
| 0.68 | 98.2 | holds (98.2 nA against 27.7 nA) | holds (93.6 nA against 40.1 and 16.8 nA) | yes |
| 0.69 | 118.5 | holds (118.5 nA against 33.0 nA) | holds (112.4 nA against 51.9 and 18.8 nA) | yes |
| 0.70 | 141.8 | holds (141.8 nA against 39.1 nA) | holds (134.0 nA against 68.2 and 20.4 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 91.3 nA and 4/0.5 gives 82.9 nA) |
| 0.71 | 164.7 | holds (164.7 nA against 46.0 nA) | holds (154.4 nA against 92.2 and 21.3 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 103.6 nA and 4/0.5 gives 20.7 nA) |
| 0.72 (chosen) | 175.3 | holds (175.3 nA against 53.8 nA) | holds (161.2 nA against 130.9 and 21.1 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 107.1 nA and 4/0.5 gives 0.0 nA) |
| 0.73 | 168.9 | holds (168.9 nA against 62.6 nA) | does not hold (150.9 nA against 203.7 and 19.3 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 92.6 nA and 4/0.5 gives 0.0 nA) |
| 0.74 | 134.5 | holds (134.5 nA against 72.4 nA) | does not hold (120.6 nA against 386.9 and 15.4 nA) | no (at MP1 0.5/0.5, MN1 1/0.5 gives 72.4 nA and 2/0.5 gives 47.0 nA) |
| 0.75 | 65.4 | does not hold (65.4 nA against 83.1 nA) | does not hold (70.2 nA against 470.3 and 8.9 nA) | no (at MP1 0.5/0.5, MN1 1/0.5 gives 83.1 nA and 2/0.5 gives 1.6 nA) |

### ngspice with the ideal clamp

| V_READ (V) | final first stage (nA) | first trend | second trend | MN1 growth |
|---|---|---|---|---|
| 0.60 | 34.9 | holds (34.9 nA against 10.9 nA) | does not hold (35.4 nA against 306.7 and 4.1 nA) | yes |
| 0.61 | 43.9 | holds (43.9 nA against 13.8 nA) | does not hold (44.2 nA against 384.5 and 5.2 nA) | yes |
| 0.62 | 54.4 | holds (54.4 nA against 17.2 nA) | does not hold (54.7 nA against 476.5 and 6.4 nA) | yes |
| 0.63 | 66.7 | holds (66.7 nA against 21.3 nA) | does not hold (66.8 nA against 583.1 and 7.8 nA) | yes |
| 0.64 | 80.7 | holds (80.7 nA against 26.0 nA) | does not hold (80.5 nA against 704.1 and 9.5 nA) | yes |
| 0.65 | 96.4 | holds (96.4 nA against 31.5 nA) | does not hold (95.5 nA against 838.3 and 11.3 nA) | yes |
| 0.66 | 113.5 | holds (113.5 nA against 37.6 nA) | does not hold (111.6 nA against 983.2 and 13.3 nA) | yes |
| 0.67 | 131.6 | holds (131.6 nA against 44.5 nA) | does not hold (128.1 nA against 1134.2 and 15.3 nA) | yes |
| 0.68 | 149.9 | holds (149.9 nA against 52.0 nA) | does not hold (144.2 nA against 1284.3 and 17.4 nA) | yes |
| 0.69 | 167.5 | holds (167.5 nA against 60.1 nA) | does not hold (158.7 nA against 1422.6 and 19.2 nA) | yes |
| 0.70 | 182.5 | holds (182.5 nA against 68.8 nA) | does not hold (169.6 nA against 1532.8 and 20.7 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 117.3 nA and 4/0.5 gives 85.3 nA) |
| 0.71 | 192.3 | holds (192.3 nA against 77.9 nA) | does not hold (174.4 nA against 1591.0 and 21.5 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 121.7 nA and 4/0.5 gives 20.8 nA) |
| 0.72 (chosen) | 192.7 | holds (192.7 nA against 87.2 nA) | does not hold (170.2 nA against 1562.5 and 21.2 nA) | no (at MP1 0.5/0.5, MN1 2/0.5 gives 117.3 nA and 4/0.5 gives 0.0 nA) |
| 0.73 | 177.4 | holds (177.4 nA against 96.5 nA) | does not hold (153.7 nA against 1399.4 and 19.3 nA) | no (at MP1 0.5/0.5, MN1 1/0.5 gives 96.5 nA and 2/0.5 gives 96.1 nA) |
| 0.74 | 137.2 | holds (137.2 nA against 105.4 nA) | does not hold (121.2 nA against 1045.5 and 15.4 nA) | no (at MP1 0.5/0.5, MN1 1/0.5 gives 105.4 nA and 2/0.5 gives 47.4 nA) |
| 0.75 | 65.8 | does not hold (65.8 nA against 113.5 nA) | does not hold (70.3 nA against 486.0 and 8.9 nA) | no (at MP1 0.5/0.5, MN1 1/0.5 gives 113.5 nA and 2/0.5 gives 1.6 nA) |

## Smallest steps

Steps are in nA. A step marked (not one sign) is the smallest of steps that are not all of one sign, which includes a zero step where MN2 is off at neighbouring levels.

### First stage, Equations with the specification's termination

Widths are in um, every length is 0.5 um and MN2 is 0.5/0.5 um.

| V_READ (V) | MP1 0.5, MN1 1 | MP1 0.5, MN1 2 | MP1 0.5, MN1 4 | MP1 1, MN1 1 | MP1 1, MN1 2 | MP1 1, MN1 4 | MP1 2, MN1 1 | MP1 2, MN1 2 | MP1 2, MN1 4 | MP1 4, MN1 1 | MP1 4, MN1 2 | MP1 4, MN1 4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.60 | 0.3 | 0.7 | no step | 0.3 | 0.7 | no step | 0.3 | 0.7 | no step | 0.3 | 0.7 | no step |
| 0.61 | 1.0 | 2.4 | 0.0 | 1.0 | 2.4 | 0.0 | 1.0 | 2.4 | 0.0 | 1.0 | 2.4 | 0.0 |
| 0.62 | 2.2 | 5.0 | 1.3 | 2.2 | 5.0 | 1.3 | 2.2 | 4.9 | 1.3 | 2.2 | 4.9 | 1.3 |
| 0.63 | 3.8 | 8.6 | 4.4 | 3.8 | 8.5 | 4.4 | 3.8 | 8.4 | 4.4 | 3.8 | 8.4 | 4.4 |
| 0.64 | 6.0 | 13.4 | 9.6 | 5.9 | 13.1 | 9.4 | 5.9 | 13.0 | 9.3 | 5.9 | 12.9 | 9.3 |
| 0.65 | 8.6 | 19.5 | 17.0 | 8.5 | 18.8 | 16.5 | 8.4 | 18.5 | 16.3 | 8.4 | 18.3 | 16.1 |
| 0.66 | 11.8 | 27.1 | 27.3 | 11.6 | 25.8 | 25.9 | 11.4 | 25.1 | 25.3 | 11.4 | 24.8 | 25.0 |
| 0.67 | 15.6 | 36.4 | 41.0 | 15.2 | 34.0 | 38.0 | 15.0 | 32.9 | 36.5 | 14.9 | 32.4 | 35.9 |
| 0.68 | 20.0 | 47.8 | 59.6 | 19.3 | 43.7 | 53.1 | 19.0 | 41.9 | 50.3 | 18.8 | 41.0 | 49.1 |
| 0.69 | 25.2 | 62.2 | 85.7 | 24.1 | 55.2 | 72.1 | 23.5 | 52.2 | 66.9 | 23.3 | 50.9 | 64.7 |
| 0.70 | 31.2 | 80.4 | 114.3 | 29.5 | 68.6 | 95.9 | 28.6 | 63.9 | 86.7 | 28.3 | 62.0 | 83.0 |
| 0.71 | 38.1 | 104.3 | 100.5 | 35.5 | 84.3 | 126.3 | 34.3 | 77.3 | 110.2 | 33.8 | 74.4 | 104.2 |
| 0.72 | 46.0 | 112.3 | 13.5 | 42.3 | 102.8 | 166.1 | 40.6 | 92.4 | 138.2 | 39.8 | 88.2 | 128.7 |
| 0.73 | 55.3 | 101.0 | 0.0 (not one sign) | 49.9 | 124.9 | 176.3 | 47.5 | 109.4 | 171.6 | 46.4 | 103.6 | 157.0 |
| 0.74 | 66.1 | 62.1 | 0.0 (not one sign) | 58.3 | 151.6 | 160.2 | 55.0 | 128.7 | 211.8 | 53.6 | 120.6 | 189.5 |
| 0.75 | 78.9 | 0.0 (not one sign) | 0.0 (not one sign) | 67.7 | 177.7 | 122.4 | 63.3 | 150.5 | 252.3 | 61.4 | 139.4 | 227.0 |

### Second stage, Equations with the specification's termination

The first stage is MP1 1/0.5 um with MN1 4/0.5 um, and MN2 is given as W/L in um.

| V_READ (V) | MN2 0.5/0.5 | MN2 1/0.5 | MN2 2/0.5 | MN2 4/0.5 | MN2 0.5/1 | MN2 0.5/2 | MN2 0.5/4 | MN2 1/1 | MN2 2/2 | MN2 4/4 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.60 | no step | no step | no step | no step | no step | no step | no step | no step | no step | no step |
| 0.61 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| 0.62 | 1.3 | 1.1 | 0.8 | 0.5 | 1.0 | 0.6 | 0.3 | 1.2 | 1.2 | 1.2 |
| 0.63 | 4.4 | 3.9 | 2.6 | 1.6 | 3.3 | 2.0 | 1.0 | 4.1 | 4.2 | 4.1 |
| 0.64 | 9.4 | 8.4 | 5.6 | 3.5 | 7.0 | 4.2 | 2.2 | 8.9 | 8.9 | 8.7 |
| 0.65 | 16.5 | 14.8 | 9.8 | 6.1 | 12.1 | 7.3 | 3.7 | 15.5 | 15.6 | 15.3 |
| 0.66 | 25.9 | 23.5 | 15.6 | 9.8 | 18.8 | 11.2 | 5.7 | 24.3 | 24.3 | 23.8 |
| 0.67 | 38.0 | 34.8 | 23.2 | 14.6 | 27.1 | 16.0 | 8.0 | 35.4 | 35.4 | 34.7 |
| 0.68 | 53.1 | 49.3 | 33.1 | 20.9 | 37.1 | 21.6 | 10.8 | 49.4 | 49.2 | 48.1 |
| 0.69 | 72.1 | 68.1 | 46.1 | 29.2 | 49.0 | 28.1 | 13.9 | 66.6 | 66.1 | 64.6 |
| 0.70 | 95.9 | 92.7 | 63.2 | 40.3 | 63.1 | 35.5 | 17.4 | 87.9 | 86.9 | 84.9 |
| 0.71 | 126.3 | 125.7 | 86.5 | 55.5 | 79.5 | 43.8 | 21.2 | 114.6 | 112.6 | 109.7 |
| 0.72 | 166.1 | 172.4 | 120.0 | 77.5 | 92.8 | 50.6 | 22.2 | 148.6 | 144.9 | 140.8 |
| 0.73 | 176.3 | 243.9 | 172.2 | 112.1 | 91.8 | 50.3 | 21.9 | 193.5 | 172.0 | 176.5 |
| 0.74 | 160.2 | 332.5 | 268.6 | 175.8 | 83.6 | 46.4 | 20.0 | 177.4 | 155.7 | 160.6 |
| 0.75 | 122.4 | 257.8 | 536.2 | 352.6 | 64.8 | 37.0 | 15.6 | 138.9 | 119.4 | 124.7 |

### First stage, Equations with the ideal clamp

Widths are in um, every length is 0.5 um and MN2 is 0.5/0.5 um.

| V_READ (V) | MP1 0.5, MN1 1 | MP1 0.5, MN1 2 | MP1 0.5, MN1 4 | MP1 1, MN1 1 | MP1 1, MN1 2 | MP1 1, MN1 4 | MP1 2, MN1 1 | MP1 2, MN1 2 | MP1 2, MN1 4 | MP1 4, MN1 1 | MP1 4, MN1 2 | MP1 4, MN1 4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.60 | 0.7 | 1.9 | no step | 0.7 | 2.0 | no step | 0.7 | 2.0 | no step | 0.7 | 2.0 | no step |
| 0.61 | 2.6 | 6.2 | 0.1 | 2.6 | 6.2 | 0.1 | 2.6 | 6.2 | 0.1 | 2.6 | 6.2 | 0.1 |
| 0.62 | 5.7 | 12.8 | 3.4 | 5.7 | 12.9 | 3.4 | 5.7 | 12.9 | 3.4 | 5.7 | 12.9 | 3.4 |
| 0.63 | 9.9 | 21.7 | 11.4 | 9.9 | 21.8 | 11.4 | 9.9 | 21.9 | 11.4 | 9.9 | 21.9 | 11.5 |
| 0.64 | 15.2 | 32.9 | 24.0 | 15.3 | 33.1 | 24.1 | 15.3 | 33.2 | 24.1 | 15.3 | 33.3 | 24.2 |
| 0.65 | 21.7 | 46.1 | 40.8 | 21.8 | 46.6 | 41.2 | 21.8 | 46.8 | 41.3 | 21.8 | 46.9 | 41.4 |
| 0.66 | 29.2 | 61.3 | 61.7 | 29.3 | 62.1 | 62.5 | 29.4 | 62.6 | 62.9 | 29.5 | 62.8 | 63.1 |
| 0.67 | 37.7 | 78.3 | 86.2 | 38.0 | 79.7 | 87.9 | 38.2 | 80.5 | 88.7 | 38.2 | 80.8 | 89.2 |
| 0.68 | 47.2 | 94.7 | 105.1 | 47.7 | 99.2 | 116.9 | 48.0 | 100.4 | 118.5 | 48.1 | 101.0 | 119.3 |
| 0.69 | 57.6 | 106.6 | 117.4 | 58.4 | 120.5 | 144.3 | 58.8 | 122.3 | 152.0 | 59.0 | 123.1 | 153.3 |
| 0.70 | 69.0 | 115.4 | 119.5 | 70.1 | 140.1 | 164.7 | 70.7 | 146.0 | 186.1 | 71.0 | 147.2 | 190.9 |
| 0.71 | 81.1 | 119.5 | 103.2 | 82.8 | 155.5 | 179.7 | 83.6 | 171.4 | 212.2 | 84.0 | 173.2 | 227.2 |
| 0.72 | 92.6 | 116.9 | 13.5 | 96.3 | 168.6 | 186.6 | 97.5 | 192.7 | 234.4 | 98.0 | 200.9 | 255.8 |
| 0.73 | 101.3 | 103.7 | 0.0 (not one sign) | 110.7 | 178.5 | 182.6 | 112.3 | 210.8 | 251.1 | 113.0 | 225.8 | 280.9 |
| 0.74 | 108.7 | 62.5 | 0.0 (not one sign) | 125.8 | 184.5 | 163.8 | 128.0 | 227.0 | 260.8 | 129.0 | 246.4 | 301.1 |
| 0.75 | 114.5 | 0.0 (not one sign) | 0.0 (not one sign) | 139.0 | 185.5 | 123.7 | 144.5 | 240.7 | 262.0 | 145.8 | 265.4 | 315.1 |

### Second stage, Equations with the ideal clamp

The first stage is MP1 1/0.5 um with MN1 4/0.5 um, and MN2 is given as W/L in um.

| V_READ (V) | MN2 0.5/0.5 | MN2 1/0.5 | MN2 2/0.5 | MN2 4/0.5 | MN2 0.5/1 | MN2 0.5/2 | MN2 0.5/4 | MN2 1/1 | MN2 2/2 | MN2 4/4 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.60 | no step | no step | no step | no step | no step | no step | no step | no step | no step | no step |
| 0.61 | 0.1 | 0.2 | 0.4 | 0.8 | 0.0 | 0.0 | 0.0 | 0.1 | 0.1 | 0.1 |
| 0.62 | 3.4 | 7.0 | 14.7 | 29.2 | 1.5 | 0.7 | 0.3 | 3.2 | 2.9 | 2.8 |
| 0.63 | 11.4 | 23.5 | 49.3 | 97.9 | 5.2 | 2.5 | 1.1 | 10.8 | 9.6 | 9.4 |
| 0.64 | 24.1 | 49.6 | 103.7 | 206.0 | 10.9 | 5.3 | 2.4 | 22.8 | 20.1 | 19.9 |
| 0.65 | 41.2 | 84.8 | 177.4 | 352.4 | 18.7 | 9.0 | 4.1 | 38.9 | 34.4 | 34.0 |
| 0.66 | 62.5 | 128.8 | 269.5 | 535.3 | 28.4 | 13.7 | 6.2 | 59.1 | 52.3 | 51.6 |
| 0.67 | 87.9 | 181.0 | 378.8 | 752.4 | 39.9 | 19.3 | 8.7 | 83.1 | 73.5 | 72.5 |
| 0.68 | 116.9 | 240.8 | 504.0 | 1000.9 | 53.1 | 25.7 | 11.5 | 110.5 | 97.8 | 96.5 |
| 0.69 | 144.3 | 303.0 | 638.9 | 1223.5 | 67.8 | 32.8 | 14.7 | 141.1 | 124.8 | 123.2 |
| 0.70 | 164.7 | 346.1 | 730.0 | 1392.9 | 82.6 | 40.5 | 18.2 | 174.3 | 154.1 | 152.1 |
| 0.71 | 179.7 | 377.8 | 797.1 | 1513.3 | 90.4 | 48.5 | 21.3 | 191.9 | 169.7 | 172.6 |
| 0.72 | 186.6 | 392.8 | 829.1 | 1563.1 | 94.3 | 50.9 | 22.2 | 200.4 | 176.7 | 180.1 |
| 0.73 | 182.6 | 385.0 | 813.2 | 1516.9 | 92.9 | 50.6 | 22.0 | 197.7 | 173.5 | 177.6 |
| 0.74 | 163.8 | 346.3 | 732.3 | 1341.4 | 84.2 | 46.5 | 20.0 | 179.9 | 156.6 | 161.2 |
| 0.75 | 123.7 | 263.0 | 557.7 | 981.8 | 65.1 | 37.0 | 15.6 | 139.9 | 119.8 | 125.0 |

### First stage, ngspice with the specification's termination

Widths are in um, every length is 0.5 um and MN2 is 0.5/0.5 um.

| V_READ (V) | MP1 0.5, MN1 1 | MP1 0.5, MN1 2 | MP1 0.5, MN1 4 | MP1 1, MN1 1 | MP1 1, MN1 2 | MP1 1, MN1 4 | MP1 2, MN1 1 | MP1 2, MN1 2 | MP1 2, MN1 4 | MP1 4, MN1 1 | MP1 4, MN1 2 | MP1 4, MN1 4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.60 | 5.1 | 11.2 | 17.3 | 5.1 | 11.0 | 16.9 | 5.1 | 10.9 | 16.8 | 5.0 | 10.9 | 16.7 |
| 0.61 | 6.5 | 14.3 | 22.2 | 6.4 | 14.0 | 21.6 | 6.4 | 13.9 | 21.3 | 6.4 | 13.8 | 21.2 |
| 0.62 | 8.2 | 18.1 | 28.3 | 8.1 | 17.7 | 27.4 | 8.1 | 17.5 | 27.0 | 8.1 | 17.4 | 26.7 |
| 0.63 | 10.3 | 22.7 | 36.0 | 10.1 | 22.1 | 34.5 | 10.1 | 21.8 | 33.8 | 10.0 | 21.6 | 33.4 |
| 0.64 | 12.7 | 28.3 | 45.4 | 12.5 | 27.4 | 43.2 | 12.4 | 26.9 | 42.0 | 12.4 | 26.7 | 41.4 |
| 0.65 | 15.7 | 35.1 | 56.8 | 15.4 | 33.7 | 53.5 | 15.2 | 32.9 | 51.7 | 15.1 | 32.6 | 50.8 |
| 0.66 | 19.1 | 43.2 | 70.6 | 18.6 | 41.1 | 66.0 | 18.4 | 40.0 | 63.3 | 18.3 | 39.4 | 61.9 |
| 0.67 | 23.1 | 52.8 | 86.5 | 22.4 | 49.8 | 80.8 | 22.1 | 48.1 | 76.8 | 21.9 | 47.3 | 74.8 |
| 0.68 | 27.7 | 64.0 | 101.5 | 26.8 | 59.8 | 98.2 | 26.3 | 57.5 | 92.7 | 26.0 | 56.3 | 89.8 |
| 0.69 | 33.0 | 76.9 | 105.3 | 31.7 | 71.4 | 118.5 | 31.0 | 68.2 | 111.0 | 30.6 | 66.5 | 107.0 |
| 0.70 | 39.1 | 91.3 | 82.9 | 37.2 | 84.8 | 141.8 | 36.3 | 80.3 | 132.2 | 35.8 | 78.0 | 126.7 |
| 0.71 | 46.0 | 103.6 | 20.7 | 43.5 | 100.0 | 164.7 | 42.2 | 94.0 | 156.5 | 41.5 | 90.9 | 149.1 |
| 0.72 | 53.8 | 107.1 | 0.0 | 50.5 | 117.2 | 175.3 | 48.7 | 109.3 | 184.2 | 47.8 | 105.3 | 174.5 |
| 0.73 | 62.6 | 92.6 | 0.0 | 58.3 | 136.4 | 168.9 | 55.9 | 126.6 | 215.4 | 54.7 | 121.3 | 203.2 |
| 0.74 | 72.4 | 47.0 | 0.0 | 66.9 | 157.4 | 134.5 | 63.8 | 145.8 | 244.0 | 62.3 | 139.0 | 235.4 |
| 0.75 | 83.1 | 1.6 | 0.0 | 76.5 | 172.4 | 65.4 | 72.6 | 167.1 | 255.6 | 70.6 | 158.5 | 271.3 |

### Second stage, ngspice with the specification's termination

The first stage is MP1 1/0.5 um with MN1 4/0.5 um, and MN2 is given as W/L in um.

| V_READ (V) | MN2 0.5/0.5 | MN2 1/0.5 | MN2 2/0.5 | MN2 4/0.5 | MN2 0.5/1 | MN2 0.5/2 | MN2 0.5/4 | MN2 1/1 | MN2 2/2 | MN2 4/4 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.60 | 16.9 | 14.9 | 9.1 | 5.6 | 12.3 | 7.3 | 3.8 | 15.9 | 16.9 | 16.7 |
| 0.61 | 21.6 | 19.1 | 11.7 | 7.3 | 15.6 | 9.2 | 4.8 | 20.4 | 21.6 | 21.2 |
| 0.62 | 27.4 | 24.5 | 15.0 | 9.4 | 19.6 | 11.5 | 6.0 | 25.9 | 27.3 | 26.9 |
| 0.63 | 34.5 | 31.1 | 19.1 | 12.0 | 24.4 | 14.3 | 7.3 | 32.6 | 34.3 | 33.7 |
| 0.64 | 43.2 | 39.5 | 24.3 | 15.2 | 30.1 | 17.5 | 8.9 | 40.7 | 42.7 | 42.0 |
| 0.65 | 53.5 | 49.8 | 30.8 | 19.4 | 36.8 | 21.3 | 10.7 | 50.6 | 52.8 | 51.8 |
| 0.66 | 66.0 | 62.8 | 39.1 | 24.6 | 44.6 | 25.5 | 12.6 | 62.5 | 64.9 | 63.6 |
| 0.67 | 80.8 | 79.0 | 49.6 | 31.3 | 53.1 | 30.2 | 14.7 | 76.7 | 79.1 | 77.4 |
| 0.68 | 98.2 | 99.6 | 63.3 | 40.1 | 62.4 | 35.1 | 16.8 | 93.7 | 95.8 | 93.6 |
| 0.69 | 118.5 | 126.0 | 81.5 | 51.9 | 71.9 | 40.1 | 18.8 | 113.8 | 115.2 | 112.4 |
| 0.70 | 141.8 | 160.4 | 106.6 | 68.2 | 80.8 | 44.7 | 20.4 | 137.2 | 137.3 | 134.0 |
| 0.71 | 164.7 | 205.5 | 143.2 | 92.2 | 87.6 | 48.1 | 21.3 | 163.8 | 153.7 | 154.4 |
| 0.72 | 175.3 | 264.5 | 200.7 | 130.9 | 90.2 | 49.1 | 21.1 | 179.8 | 158.6 | 161.2 |
| 0.73 | 168.9 | 332.0 | 301.9 | 203.7 | 85.2 | 46.3 | 19.3 | 176.1 | 147.7 | 150.9 |
| 0.74 | 134.5 | 278.6 | 494.1 | 386.9 | 68.5 | 37.8 | 15.4 | 145.0 | 117.0 | 120.6 |
| 0.75 | 65.4 | 140.5 | 296.7 | 470.3 | 36.8 | 22.2 | 8.9 | 79.9 | 65.8 | 70.2 |

### First stage, ngspice with the ideal clamp

Widths are in um, every length is 0.5 um and MN2 is 0.5/0.5 um.

| V_READ (V) | MP1 0.5, MN1 1 | MP1 0.5, MN1 2 | MP1 0.5, MN1 4 | MP1 1, MN1 1 | MP1 1, MN1 2 | MP1 1, MN1 4 | MP1 2, MN1 1 | MP1 2, MN1 2 | MP1 2, MN1 4 | MP1 4, MN1 1 | MP1 4, MN1 2 | MP1 4, MN1 4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.60 | 10.9 | 23.0 | 34.3 | 11.0 | 23.3 | 34.9 | 11.0 | 23.4 | 35.2 | 11.0 | 23.5 | 35.4 |
| 0.61 | 13.8 | 28.9 | 42.9 | 13.9 | 29.3 | 43.9 | 13.9 | 29.5 | 44.3 | 13.9 | 29.6 | 44.6 |
| 0.62 | 17.2 | 35.8 | 52.9 | 17.4 | 36.4 | 54.4 | 17.4 | 36.7 | 55.2 | 17.5 | 36.9 | 55.6 |
| 0.63 | 21.3 | 43.8 | 64.2 | 21.5 | 44.8 | 66.7 | 21.6 | 45.3 | 67.9 | 21.7 | 45.5 | 68.5 |
| 0.64 | 26.0 | 52.9 | 76.7 | 26.3 | 54.4 | 80.7 | 26.5 | 55.2 | 82.6 | 26.6 | 55.5 | 83.5 |
| 0.65 | 31.5 | 63.1 | 89.9 | 31.9 | 65.4 | 96.4 | 32.2 | 66.5 | 99.3 | 32.3 | 67.0 | 100.6 |
| 0.66 | 37.6 | 74.1 | 102.9 | 38.3 | 77.6 | 113.5 | 38.6 | 79.2 | 117.9 | 38.8 | 80.0 | 119.9 |
| 0.67 | 44.5 | 85.7 | 114.1 | 45.4 | 91.0 | 131.6 | 45.9 | 93.4 | 138.2 | 46.1 | 94.5 | 141.2 |
| 0.68 | 52.0 | 97.4 | 120.2 | 53.3 | 105.5 | 149.9 | 54.0 | 109.0 | 160.0 | 54.3 | 110.5 | 164.3 |
| 0.69 | 60.1 | 108.4 | 114.9 | 62.0 | 120.8 | 167.5 | 62.9 | 125.8 | 182.8 | 63.4 | 128.0 | 189.1 |
| 0.70 | 68.8 | 117.3 | 85.3 | 71.5 | 136.6 | 182.5 | 72.7 | 143.6 | 206.0 | 73.3 | 146.7 | 214.9 |
| 0.71 | 77.9 | 121.7 | 20.8 | 81.6 | 152.3 | 192.3 | 83.3 | 162.4 | 228.4 | 84.1 | 166.6 | 241.4 |
| 0.72 | 87.2 | 117.3 | 0.0 | 92.4 | 167.4 | 192.7 | 94.7 | 181.8 | 248.9 | 95.7 | 187.5 | 267.5 |
| 0.73 | 96.5 | 96.1 | 0.0 | 103.7 | 180.7 | 177.4 | 106.8 | 201.3 | 265.5 | 108.1 | 209.2 | 292.2 |
| 0.74 | 105.4 | 47.4 | 0.0 | 115.5 | 190.9 | 137.2 | 119.6 | 220.4 | 275.9 | 121.4 | 231.2 | 314.0 |
| 0.75 | 113.5 | 1.6 | 0.0 | 127.6 | 196.0 | 65.8 | 133.0 | 238.6 | 276.9 | 135.3 | 253.1 | 331.1 |

### Second stage, ngspice with the ideal clamp

The first stage is MP1 1/0.5 um with MN1 4/0.5 um, and MN2 is given as W/L in um.

| V_READ (V) | MN2 0.5/0.5 | MN2 1/0.5 | MN2 2/0.5 | MN2 4/0.5 | MN2 0.5/1 | MN2 0.5/2 | MN2 0.5/4 | MN2 1/1 | MN2 2/2 | MN2 4/4 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.60 | 34.9 | 72.3 | 151.1 | 306.7 | 17.2 | 8.8 | 4.1 | 36.0 | 35.1 | 35.4 |
| 0.61 | 43.9 | 90.7 | 189.7 | 384.5 | 21.6 | 11.1 | 5.2 | 45.2 | 43.9 | 44.2 |
| 0.62 | 54.4 | 112.6 | 235.6 | 476.5 | 26.8 | 13.8 | 6.4 | 56.1 | 54.2 | 54.7 |
| 0.63 | 66.7 | 138.1 | 289.0 | 583.1 | 32.9 | 16.9 | 7.8 | 68.7 | 66.2 | 66.8 |
| 0.64 | 80.7 | 167.3 | 350.1 | 704.1 | 39.7 | 20.5 | 9.5 | 83.2 | 79.7 | 80.5 |
| 0.65 | 96.4 | 199.9 | 418.5 | 838.3 | 47.4 | 24.5 | 11.3 | 99.3 | 94.5 | 95.5 |
| 0.66 | 113.5 | 235.5 | 493.3 | 983.2 | 55.7 | 28.9 | 13.3 | 116.8 | 110.3 | 111.6 |
| 0.67 | 131.6 | 273.2 | 572.8 | 1134.2 | 64.5 | 33.6 | 15.3 | 135.4 | 126.6 | 128.1 |
| 0.68 | 149.9 | 311.7 | 654.0 | 1284.3 | 73.4 | 38.5 | 17.4 | 154.2 | 142.4 | 144.2 |
| 0.69 | 167.5 | 348.7 | 732.1 | 1422.6 | 81.9 | 43.1 | 19.2 | 172.1 | 156.4 | 158.7 |
| 0.70 | 182.5 | 380.5 | 799.8 | 1532.8 | 89.0 | 47.0 | 20.7 | 187.5 | 167.1 | 169.6 |
| 0.71 | 192.3 | 401.7 | 845.4 | 1591.0 | 93.7 | 49.7 | 21.5 | 197.6 | 171.8 | 174.4 |
| 0.72 | 192.7 | 403.6 | 850.7 | 1562.5 | 93.9 | 50.0 | 21.2 | 198.6 | 167.6 | 170.2 |
| 0.73 | 177.4 | 372.8 | 787.4 | 1399.4 | 87.0 | 46.7 | 19.3 | 184.6 | 151.0 | 153.7 |
| 0.74 | 137.2 | 290.3 | 615.1 | 1045.5 | 69.1 | 38.0 | 15.4 | 147.5 | 117.9 | 121.2 |
| 0.75 | 65.8 | 142.0 | 303.1 | 486.0 | 36.9 | 22.2 | 8.9 | 80.2 | 66.0 | 70.3 |

## Runs

The figures come from the run of `bin/pausense trends spec/read_path.tcl`. The equations use the fitted parameters in model/params.tcl, and the ngspice 45 decks and logs are kept in build/pausense/trends/, one folder a V_READ. Only the typical corner at 27 C was run. No other corner or temperature, no mismatch, no extracted layout and no row driver was simulated.
