<!-- written by pausense dac; do not edit -->
# V_READ trim DAC sizing

pausense dac sized the string from the rows of the DAC's locked limits and the adapt bench's best V_READ of build/signoff/read_column/spec/adapt. The taps span 0.7460 to 0.9798 of the supply, the lowest code as close to its limit as a margin of 10 mV lets it at the highest supply and the highest as close to the best V_READ as the largest step allows. Each figure below is predicted from single devices in ngspice at the point and the string's divider, before any run of the DAC's benches.

| part | device | size |
|---|---|---|
| unit, one a code step | rppd | 1 by 1.67 um, 31 in series |
| top bar | rppd | 1 of 1 by 2.05 um |
| bottom bar | rppd | 10 of 1 by 18.74 um |
| header | sg13_hv_pmos | 20.51/0.45 um in 7 fingers |
| footer | sg13_hv_nmos | 9/0.45 um in 9 fingers |
| selectors, 32 | sg13_lv_pmos | 5/0.5 um |
| pull-down | sg13_hv_nmos | 1/0.45 um |
| output capacitor | cap_cmim | 18.3 by 18.3 um |

| corner | temperature | lowest code | highest code | largest step | output resistance | enabled current | wake-up |
|---|---|---|---|---|---|---|---|
| typical | 0 C | 0.8943 V | 1.1761 V | 9.09 mV | 14.64 kOhm | 18.21 uA | 207 ns |
| typical | 27 C | 0.8951 V | 1.1757 V | 9.05 mV | 14.79 kOhm | 18.13 uA | 209 ns |
| typical | 85 C | 0.8969 V | 1.1750 V | 8.97 mV | 15.11 kOhm | 17.94 uA | 212 ns |
| slow | 0 C | 0.8502 V | 1.1143 V | 8.52 mV | 16.39 kOhm | 15.72 uA | 224 ns |
| slow | 27 C | 0.8510 V | 1.1141 V | 8.49 mV | 16.57 kOhm | 15.66 uA | 225 ns |
| slow | 85 C | 0.8528 V | 1.1138 V | 8.42 mV | 16.92 kOhm | 15.49 uA | 229 ns |
| fast | 0 C | 0.9371 V | 1.2369 V | 9.67 mV | 13.11 kOhm | 21.19 uA | 193 ns |
| fast | 27 C | 0.9379 V | 1.2364 V | 9.63 mV | 13.23 kOhm | 21.11 uA | 194 ns |
| fast | 85 C | 0.9398 V | 1.2355 V | 9.54 mV | 13.50 kOhm | 20.89 uA | 197 ns |

The limits are lowest code at most 0.95 V, highest code at least 1.1 V, largest step at most 10 mV, output resistance at most 20 kOhm, enabled current at most 25 uA and wake-up at most 1000 ns. The wake-up is a prediction to 1 mV through the largest output resistance into the output capacitor and the gates of the column's rows and replica on v_read.

| corner | best V_READ at 0, 27 and 85 C |
|---|---|
| typical | 1.170 V, 1.180 V, 1.200 V |
| slow | 1.100 V, 1.120 V, 1.140 V |
| fast | 1.050 V, 1.060 V, 1.090 V |
