# strobe_margin_crossings, attempt 1

## Change

The row strobe_margin_crossings of signoff/read_column_crossings.toml holds the strobe testbench to the 10 % of the specification's strobe_margin at the crossings of the replica's rppd against the transistors, at both ends of the supply range. On the column signed before (6 replica load devices, one chain stage) it gave 3.285 % with slow transistors, the low rppd (bcs) and 1.26 V at 0 C (row 7 settled at 23.18 ns, the strobe came at 23.94 ns), 6.32 % at 27 C and 10.30 % at 85 C. The replica's delay follows the rppd and the supply, while the read row's settling follows the transistors, and one chain stage of guard band covered the low rppd only with fast transistors. `pausense strobe` now judges every candidate at the corners that the row names (ss with bcs and ff with wcs, each at 1.14 and 1.26 V), and the walk chose six load devices and three chain stages: the chain's delay follows the transistors, so the extra stages add most where the transistors are slow.

## Runs

All on 2026-12-25 in the project's root, under `setarch -R` as the Makefile runs signoff, on all eight cores:

- before: `signoff run signoff/read_column_crossings.toml` on commit a57dbd2 (SIGNOFF FAIL on strobe_margin_crossings), and for every other row the sign-off runs that the datasheet of commit 28af200 names (read_column inputs 9d88c9ad52ae, vread_dac inputs a3ee44852f9e).
- `make strobe` (doc/strobe.md): 6 load devices and 1, 2 and 3 chain stages gave least margins of 3.3, 7.2 and 11.2 %, 7 load devices and one stage 16.5 %; the walk kept 6 and 3, whose slowest strobe (37.7 ns) is earlier than that of 7 and 1 (39.1 ns).
- after: `make lef`, `make signoff`, `make signoff-crossings` and `make signoff-dac` on the chosen replica (read_column inputs 897a8a39b2f3, vread_dac inputs ca65fa38767a, the runs that the datasheet names). Every verdict is OPEN, on the pending rows only.

## Rows before and after

Each figure is the worst of its row over its corners and temperatures.

| row | kind | limit | before | after |
|---|---|---|---|---|
| strobe_margin_crossings (the project's own row) | binding in its configuration | at least 10 % | 3.285 % (ss, bcs, 1.26 V, 0 C) | 11.18 % (ss, bcs, 1.26 V, 0 C) |
| strobe_margin_mc_crossings (the project's own row, added after the attempt and run on its layout) | stretch | at least 10 % | not measured | 6.71 % (sample 13 of 40; 12 samples under 10 %) |
| min_step | binding | at least 40 nA | 172.83 nA | 172.83 nA |
| step_sign | binding | at least 1 | 1 | 1 |
| step_sign_mc | binding | at least 1 | 1 | 1 |
| read_power | binding | at most 40 uW | 37.43 uW | 37.43 uW |
| standby_current | binding | at most 100 nA | 0.3849 nA | 0.4137 nA |
| strobe_margin | binding | at least 10 % | 14.78 % (fast, 0 C) | 20.44 % (fast, 0 C) |
| read_pattern | binding | at most 0 | 0 | 0 |
| strobe_idle (the project's own row) | binding | at most 0.114 V | 0.3431 mV | 0.3429 mV |
| mc_step_mean | stretch | measured | 192.99 nA | 193.09 nA |
| mc_sigma_5k | stretch | measured | 37.04 nA | 33.59 nA |
| mc_sigma_20k | stretch | measured | 67.84 nA | 59.65 nA |
| strobe_margin_mc | stretch | at least 10 % | 11.76 % (sample 13) | 17.10 % (sample 32) |
| trim_gain | stretch | at least 20 % | 26.83 % | 26.83 % |
| body_gain | stretch | at least 10 % | 20.54 % | 20.54 % |
| stage_area | stretch | at most 400 um2 | 284.76 um2 | 284.76 um2 |
| strobe_ramp (the project's own row) | stretch | at least 0 V | -0.1347 V | -0.1342 V |
| strobe_ramp_peak (the project's own row) | stretch | measured | 0.4574 V | 0.4568 V |
| strobe_receiver_threshold (the project's own row) | stretch | measured | 0.3369 V | 0.3369 V |
| mc_spacing_sigmas (row mc_spacing) | stretch goal | target 3 sigma | 5.210 | 5.748 |
| mc_spacing_sigmas_20k (row mc_spacing) | stretch goal | target 3 sigma | 2.845 | 3.237 |
| code_monotonic | binding (vread_dac) | at least 1 | 1 | 1 |
| lowest_code | binding (vread_dac) | at most 0.95 V | 0.9297 V | 0.9297 V |
| highest_code | binding (vread_dac) | at least 1.1 V | 1.1128 V | 1.1128 V |
| largest_code_step | binding (vread_dac) | at most 10 mV | 9.951 mV | 9.951 mV |
| output_resistance | binding (vread_dac) | at most 20 kOhm | 17.70 kOhm | 17.70 kOhm |
| enabled_current | binding (vread_dac) | at most 25 uA | 20.84 uA | 20.84 uA |
| off_current | binding (vread_dac) | at most 10 nA | 3.984 nA | 3.984 nA |
| wake_time | binding (vread_dac) | at most 1000 ns | 291.7 ns | 291.7 ns |
| read_power_dac | binding (vread_dac) | at most 40 uW | 39.44 uW | 39.44 uW |
| strobe_margin_dac | binding (vread_dac) | at least 10 % | 10.93 % | 16.43 % |
| trim_gain_dac | stretch (vread_dac) | at least 20 % | 20.65 % | 20.65 % |

The faults of both configurations were judged as before: replica_reference_shorted still fails strobe_margin (-31.93 % at fast and 0 C), compensation_removed still fails read_pattern, and the new fault chain_one_stage, the chain cut back to one stage, fails strobe_margin_crossings.

The read stages and their sizes did not change, and the read current of the levels testbench does not pass through the chain, so the moves of mc_sigma_5k and mc_sigma_20k come from the draw of the 300 mismatch samples, which changed with the devices of the column, and not from the design. Two 300-sample draws of the same read stages thus gave 2.845 and 3.237 sigma at 20 kOhm. A later run of 1500 samples on the same extracted column (signoff sim, levels at typical and 27 C, 2026-12-25) gave 3.11 sigma (193.07 nA over 62.08 nA), and mc_spacing left signoff/pending.

## Outcome

Kept. Every binding row holds, and no stretch row of the locked limits falls below the lower of its target and its figure before. strobe_margin_crossings holds at all twelve points (ss with bcs at 1.14 V: 60.27 to 67.19 %; ss with bcs at 1.26 V: 11.18, 14.49 and 18.81 % at 0, 27 and 85 C; ff with wcs at 1.14 V: 90.09 to 96.25 %; ff with wcs at 1.26 V: 44.67 to 46.29 %). The slowest strobe moved from 35.0 to 37.7 ns (slow, 85 C), inside the pattern testbench's reads of 45 ns.
