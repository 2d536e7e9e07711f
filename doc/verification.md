# Verification of the read column

signoff/read_column.toml includes the specification, signoff/read_column.limits.toml, lists the six cells and names the testbenches. signoff runs the kit's DRC and LVS, extracts the layouts (the column with wire resistance, parasitics = "rc", the leaf cells with capacitance only) and runs the testbenches on the extracted column at the typical, slow and fast corners and at 0, 27 and 85 C, and in 40 fixed-seed mismatch samples. The document Testbenches of the read column gives what each testbench drives and measures.

The locked corners pair each process with one supply. signoff/read_column_crossings.toml, which `make signoff-crossings` runs in CI after the column's sign-off, holds the strobe testbench to the 10 % of strobe_margin at the crossings of the replica's rppd against the transistors, slow transistors with the low rppd (bcs) and fast ones with the high rppd (wcs), each at 1.14 and at 1.26 V and at 0, 27 and 85 C. Slow transistors with the low rppd at 1.26 V and 0 C have the least strobe margin of every corner, crossing and temperature, 11.18 % (row 7), below the 20.44 % of the locked fast corner at 0 C; its fault chain_one_stage, the chain cut back to one stage, fails that row. In 40 mismatch samples at that crossing the margin runs from 6.71 to 15.27 % (the configuration's stretch row strobe_margin_mc_crossings, listed in signoff/pending as unmet). The document Crossings of the read column gives these figures and the levels, standby and strobe testbenches at the other pairings of supply and process, run outside CI on 2026-12-25, where every row held. The smallest step of the crossings, 126.9 nA at slow, 1.26 V and 85 C, lies far above the 40 nA of min_step.

## Signed figures

Figures of `make signoff` and `make signoff-crossings` on 2026-12-25 in the project's root, the run that the datasheet names (read_column inputs 897a8a39b2f3), on the extracted column at the sizing of design/sizing.tcl (MN1 6/6, MN2 8/4, V_READ 1.01 V, 6 replica load devices, three chain stages). The datasheet was written from the same run:

| row | limit | worst figure | where |
|---|---|---|---|
| min_step | at least 40 nA | 172.8 nA | fast, 85 C |
| step_sign | 1 | 1 | every corner and temperature |
| step_sign_mc | 1 | 1 | 40 samples |
| read_power | at most 40 uW | 37.4 uW | fast, 0 C |
| standby_current | at most 100 nA | 0.41 nA | fast, 85 C |
| strobe_margin | at least 10 % | 20.4 % | fast, 0 C |
| read_pattern | at most 0 decode errors | 0 | every corner and temperature |
| strobe_idle (the project's own row) | at most 0.114 V | 0.34 mV | fast, 85 C |
| strobe_margin_crossings (the project's own row, signoff/read_column_crossings.toml) | at least 10 % | 11.18 % | slow transistors, low rppd (bcs), 1.26 V, 0 C |
| strobe_margin_mc (stretch) | at least 10 % | 17.10 % | fast, 0 C, sample 32 of 40 |
| stage_area (stretch) | at most 400 um2 | 284.8 um2 | read_stage bounding box |
| trim_gain (stretch) | at least 20 % | 26.83 % | fast, 0 C |
| body_gain (stretch) | at least 10 % | 20.54 % | slow, 0 C |
| strobe_ramp (the project's own stretch row) | at least 0 V | -0.134 V, unmet | slow, 0 C |

Over 300 mismatch samples at typical the mean smallest step is 193.1 nA, the sigma 33.6 nA at 5 kOhm and 59.7 nA at 20 kOhm, so the spacing is 5.75 sigma at 5 kOhm and 3.24 sigma at 20 kOhm, against the stretch target of 3. The read stages are those of the sign-off before, which gave 193.0 nA, 37.0 nA and 67.8 nA, 2.84 sigma at 20 kOhm. The read current of the levels testbench does not pass through the chain, so the sigmas moved with the draw of the samples, which changed with the column's devices. A run of 1500 samples on the same extracted column (`signoff sim signoff/read_column.toml levels --corner typical --at temp=27 --samples 1500`, 2026-12-25) gave a mean smallest step of 193.07 nA and sigmas of 34.00 and 62.08 nA, 5.68 and 3.11 sigma, so the 20 kOhm end meets the target near it, and mc_spacing has left signoff/pending; the read stages are the same that gave 2.84 sigma in the earlier draw of 300. The acceptance of pausense size gave 2.982 sigma there on the schematic column (doc/sizing.md). At the sizing signed before (V_READ 1.02 V) the sign-off of commit 3a7d7ff gave 205.0 nA, 37.5 nA and 72.1 nA, also 2.84 sigma at 20 kOhm; that sizing's former acceptance run of the single stage (300 samples) gave 3.27 sigma, and a further run of 1500 single-stage samples gave 3.08 sigma (212.0 nA over 68.9 nA).

## Recovery and strobe margin in mismatch

The rest of this paragraph is of the sign-off of commit 3a7d7ff at the sizing signed before (V_READ 1.02 V, five replica load devices and four chain stages). At the present sizing strobe_margin_mc is met: its least sample gave 17.10 % (sample 32 of 40, fast and 0 C, in the sign-off run that the datasheet names). recovery_ns was 15 to 30 ns over the nine points, 30 ns at slow and 85 C, so the pattern's reads are spaced by 30 ns. The worst decoded read lay 0.22 steps under its level (row 7 at 18 kOhm, fast and 0 C), where the strobe comes earliest against the settling. The strobe_margin_mc stretch row was not met there. Its least sample gave 7.71 % (sample 9), three of the 40 samples lay under 10 %, and the mean was 11.8 % with a sigma of 1.47 points, near the 8.7 % that the change review estimated from schematic samples (finding C6). The replica moved more than the read row. The strobe delay of the 40 samples had a sigma of 0.220 ns against 0.090 ns for the settling, and in sample 9 the strobe came 0.53 ns before the mean of the samples while the settling came 0.26 ns after it.

## Trim and body gains

The paragraph and table below are of the sizing signed before (V_READ 1.02 V, five replica load devices and four chain stages) and were not run again at the present one, whose worst trim gain is 26.83 % at fast and 0 C (section "Signed figures", and the datasheet for every point). The testbench columns of the table below come from `signoff sim signoff/read_column.toml adapt --samples 0`, run in the project's root on 2026-12-24 on the extracted column at that sizing. At every point and every counted setting row 7 has the smallest step and row 0 draws the most power, so reading every row changes the gain only where the budget ends the search. Row 0 reaches 40 uW at a lower V_READ than row 7, and the best V_READ fell from 1.07 to 1.06 V at fast and 27 C (31.69 to 24.70 %) and from 1.10 to 1.09 V at fast and 85 C (45.51 to 38.95 %). At fast and 0 C the read power of row 0 is 38.0 uW at the bias and 39.6 uW at 1.05 V, and the next setting (1.06 V, 40.22 uW) leaves the budget, so trim_gain was 19.45 % there and missed 20 % by half a point. At 1.01 V the same limit leaves 40 mV of trim and the row is met (trim-gain attempt 4). The budget ends the search at the three fast points only. At typical and 0 and 27 C and at slow and 0 and 27 C the best V_READ lies inside the span, and at typical and at slow and 85 C it is the supply itself, the upper end (marked "end" in the table, as is a best body bias at -0.3 V). The smallest step peaks at 1.17 and 1.18 V at typical and 0 and 27 C, where it moves from the 5 to 6 kOhm step to the 19 to 20 kOhm step (533.4 nA at 1.18 V and 502.1 nA at 1.20 V, typical and 27 C), and at 1.10 and 1.12 V at slow and 0 and 27 C. A reverse body bias raises MN2's threshold, so the bitline voltage and the step grow, and the best body bias is -0.3 V at seven of the nine points. At slow and 0 C and 27 C the step falls again beyond -0.2 and -0.25 V, because node B at 20 kOhm then nears MN2's threshold. The reference document (section "Reconfigurable READ current resolution") reports 46 % by V_READ scaling and 15 % by a forward body bias of 0.3 V at its typical point. Here a forward body bias lowers the step at every point (149.0 nA at +0.3 V against 206.6 nA at 0 V, typical and 27 C).

pausense size predicts both gains of the chosen sizing by the model, with the same settings and rules (doc/sizing.md, section "Trim and body gains"). The model figures below were written by `make size` on 2026-12-24 at the sizing signed then (V_READ 1.02 V), over the span of the sizing, up to 100 mV above the bias (1.12 V). The testbench figures are from the run above, with the best setting and whether it lies at an end of its search (best_vread_at_end, best_body_at_end).

| point | trim gain, testbench (%) | trim gain, model (%) | body gain, testbench (%) | body gain, model (%) |
|---|---|---|---|---|
| typical, 0 C | 156.96 at 1.17 V | 89.0 at 1.12 V | 33.90 at -0.30 V (end) | 42.6 at -0.30 V |
| typical, 27 C | 158.23 at 1.18 V | 77.2 at 1.12 V | 31.79 at -0.30 V (end) | 38.9 at -0.30 V |
| typical, 85 C | 139.56 at 1.20 V (end) | 61.3 at 1.12 V | 27.41 at -0.30 V (end) | 31.1 at -0.30 V |
| slow, 0 C | 66.10 at 1.10 V | 91.9 at 1.11 V | 18.55 at -0.20 V | 38.8 at -0.25 V |
| slow, 27 C | 73.99 at 1.12 V | 94.0 at 1.12 V | 21.57 at -0.25 V | 42.7 at -0.25 V |
| slow, 85 C | 84.87 at 1.14 V (end) | 67.7 at 1.12 V | 23.46 at -0.30 V (end) | 39.0 at -0.30 V |
| fast, 0 C | 19.45 at 1.05 V | 18.9 at 1.05 V | 32.73 at -0.30 V (end) | 33.2 at -0.30 V |
| fast, 27 C | 24.70 at 1.06 V | 29.9 at 1.07 V | 30.75 at -0.30 V (end) | 30.6 at -0.30 V |
| fast, 85 C | 38.95 at 1.09 V | 42.4 at 1.10 V | 26.70 at -0.30 V (end) | 25.8 at -0.30 V |

The model columns were taken over the former span of V_READ, up to 100 mV above the bias (1.12 V), and the model is not run above it, so its trim gains cannot be compared with the testbench where the best V_READ now lies above 1.12 V (typical, and slow and 85 C). Against the former testbench over that span, the model found the best setting within one step at every point and the trim gain within 3.2 points except at slow and 0 and 27 C. There, and in the body gain at every slow and typical point, it overstates the gain, by up to a factor of 2.1 (38.8 against 18.55 % at slow and 0 C). The testbench's step falls again beyond -0.2 V of body bias at slow and 0 C, and the model's only beyond -0.25 V. The model's worst body gain (25.8 % at fast and 85 C) is therefore not the testbench's (18.55 % at slow and 0 C), and the model's gains are an estimate for choosing the trim range, not a figure to sign off.

The overstated body gain comes from the square law of MN2 at zero body bias, not from its body term or node B. tests/model_body.tcl, which tests/model.test runs, compares the model at the chosen sizing with ngspice at the nine points and at body biases of -0.3, 0 and +0.3 V. In the run of `tclsh tests/model_body.tcl .` on 2026-12-24, the model's change of MN2's threshold from 0 V was 1.013 to 1.086 times the kit's (the PSP operating-point vth of one 8/4 um sg13_hv_nmos with its gate at the model's node B at 20 kOhm). The model's node B at 20 kOhm lay 8.0 to 10.9 mV below the kit's, and in the model it does not depend on the body bias. The smallest step of the stage at 0 V lies between 5 and 6 kOhm at every point in the model and in the kit (checked over all 16 levels in a run outside the suite on 2026-12-24), where MN2 has the most overdrive, and there the model's step was 10 to 13 % below the kit's at every point (208.2 against 233.1 nA at slow and 0 C). The model's step grows faster than the kit's as MN2's overdrive falls. A reverse body bias lowers the overdrive, so at slow and 0 C and -0.3 V the model's smallest step was 272.3 nA against the kit's 251.3 nA, a change from 0 V of +30.8 % against +7.8 %. Correcting it needs the zero-bias part of MN2's model (vt, kp, n and lambda, or a law other than the square law), and that part fixes the sizing that `pausense size` chooses, so the fit was not changed. A fit of gamma and phi cannot correct it, because the threshold change already agrees with the kit's within 9 %. Whether the same steepness causes the overstated trim gain at slow and 0 and 27 C was not checked.

The comparison takes one deck a point, with MN2 alone and a read stage at 5, 6, 19 and 20 kOhm, both with MN2's body on one source (9 ngspice runs, 0.6 core-seconds). MN2's current must agree with the kit's within 10 %, and its change from 0 V and its threshold change (the model's from vb_over_vt2 of model::level) within a ratio of 0.7 to 1.4. The stage's smallest end step, the least of the steps from 5 to 6 and from 19 to 20 kOhm, must change from 0 V within the same ratio of the kit's change. Every point holds for MN2 alone (at typical and 27 C 8164, 12086 and 14989 nA against 7849, 11609 and 15185 nA, threshold changes of +0.0902 and -0.1068 V against +0.0864 and -0.1015 V). The stage holds at typical and fast within a ratio of 0.88 to 1.26, and at slow under forward bias, while at slow under -0.3 V its change is 3.96, 2.78 and 1.70 times the kit's at 0, 27 and 85 C. Those three cases (model-4.8.4 to model-4.8.6) are listed misses. Three planted bugs in device::threshold, the one place where the model computes a threshold with body bias, must fail the comparison at typical and 27 C: tests/faults/model_body_sign.patch subtracts the body term, tests/faults/threshold_phi_minus.patch takes phi - vsb under the root, and tests/faults/threshold_double_body.patch doubles the body term. Each moves the threshold change outside the ratio at both biases (ratios of -1.044 and -1.053, -1.236 and -0.889, 2.088 and 2.105).

## Power-up ramp

In `signoff sim signoff/read_column.toml ramp --samples 0`, run in the project's root on 2026-12-24 on the extracted column, the strobe rose to 0.344 V (fast, 85 C) to 0.513 V (slow, 0 C), each time in the 10 ns ramp, at a supply of 0.50 to 0.71 V, while the receiver's threshold at that supply was 0.271 to 0.379 V. ramp_headroom_v was -0.072 to -0.134 V, so strobe_ramp is unmet at all nine points. The 100 ns and 1 us ramps failed as well, by at least 0.018 V (fast, 85 C, 1 us). At typical and 27 C the strobe peaked at 0.441 V at a supply of 0.618 V against a threshold of 0.330 V there and 0.601 V at 1.2 V. The same decks run again with a largest step of a quarter of a hundredth of the ramp gave 0.441 V (typical, 27 C) and 0.513 V (slow, 0 C), within 0.4 mV, and the highest sample of the written waveform and the crossing of the written DC sweep, read apart with awk, gave the printed 0.440723 V and 0.329582 V. A receiver inverter loading the strobe in the transient lowered the peak to 0.423 V at typical and 27 C, still 0.082 V over its threshold. Faster ramps raise the strobe further (0.534 V at 1 ns and 0.483 V at 3 ns, typical and 27 C, outside CI), so the three ramps of the testbench do not bound it. A receiver powered from the ramping supply can therefore see a strobe before the first read, and the quantiser must ignore the strobe until the supply is up (a power-on reset, for example). Its design review takes this case, and until then strobe_ramp stays an unmet stretch row. It stands in signoff/pending as pausense:stretch:strobe_ramp. These figures are of the sizing signed before (V_READ 1.02 V, five replica load devices and four chain stages); at the present sizing the sign-off run that the datasheet names gave -0.1342 V at slow and 0 C and -0.0725 V at the best point.

## KLayout LVS

The kit's KLayout LVS deck also runs on every cell, because signoff's Magic extraction separates MN2's pocket by nBuLay alone and passes a pocket without its NWell ring, where KLayout finds MN2's body shorted to vss. `make lvs-klayout` compares each cell's GDS with its CDL view, in the deck's flat mode for a leaf cell and in its deep mode for a cell that places other cells, and leaves each run in build/lvs_klayout/CELL. A cell passes only when the deck's log says that the netlists match. body_tap holds no device, so the deck extracts no circuit from it, and it is reported as skipped.

## Rule scripts

Three KLayout scripts in rules/, run with $PYTHON_EXE by `make rules` on every built cell, measure rules of their own beside the kit's deck. Each prints its count of violations with the worst place and fails on any violation and on a missing, empty or unreadable GDS.

| script | rule |
|---|---|
| rules/latchup_tie.py | every part of an N+ area outside a well lies within 20 um of a contacted substrate tie (LU.b) |
| rules/wide_metal_space.py | 0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, 5 um beside TopMetal2 wider than 5 um over a run above 50 um |
| rules/ring_closure.py | every nBuLay pocket lies inside a closed NWell ring with its tap |

## Faults

Faults are planted by signoff in a copy of the project, each with a patch or build script under tests/faults/ that says it is a deliberate test bug:

| fault | planted bug | must fail |
|---|---|---|
| mn2_base_size | MN2 at 0.5/0.5 um in design/sizing.tcl | spec:min_step, a listed miss |
| replica_reference_shorted | the replica's rppd replaced by a wire in the schematic generator and the layout | spec:strobe_margin |
| guard_ring_removed | the NWell rings deleted from the built GDS | the ring check of `make rules` |
| guard_ring_removed_lvs | the same | signoff's lvs, a listed miss |
| guard_ring_removed_klayout | the same | `make lvs-klayout` |
| cut_spacing | two contacts of read_stage moved closer than Cnt.b in the built GDS | drc |
| compensation_removed | the compensation device left out of the row driver in the schematic generator and the layout, so every row and the replica lose it | spec:read_pattern |
| mn2_base_size_model | MN2 at 0.5/0.5 um in design/sizing.tcl, with the committed Verilog-A model kept | `make model-check` |

mn2_base_size_model is caught. With MN2 at 0.5/0.5 um the schematic's 5 kOhm current at typical and 27 C fell from 15.87 to 10.25 uA, 26.8 steps from the committed model, and the worst error was 40.4 steps (slow, 85 C, 5 kOhm), in `make model-check` on a copy with tests/faults/mn2_base_size.tcl applied (2026-12-24).

## Tests

The figure scripts, the rule scripts, pausense, the port check of body_tap and the view checks have tcltest tests in tests/, run by `tclsh tests/all.tcl`. The document Testbench cost, section "Tests and view checks", gives their cost.

## Repeatable runs

The Makefile runs signoff without address randomisation (`setarch -R`), so that two sign-off runs of one commit give the same figures. Magic orders its extraction by memory address. With randomisation, two extractions of the same GDS wrote the coupling capacitances in a different order, the wire-resistance network then numbered the terminal nodes of a net differently, and a coupling capacitance moved to another terminal of the same net. Two runs of `make signoff` on clean clones of one commit with randomisation (2026-12-24) differed in 52 of their 159 figures. The strobe margins moved by at most 0.005 % of their value (11.9778 against 11.9782 % at fast and 0 C), and the standby currents at 85 C by at most 0.39 % (50.66 against 50.86 pA at slow), while the levels, read power, pattern, mismatch and gain figures were equal. Two runs without randomisation gave the same extracted netlist and the same spec/values.csv to the byte, and so did Magic's extraction of the column run twice alone, which with randomisation wrote different files. pausense strobe extracts through `signoff extract` with randomisation, so its figures can still move in those digits.

## Pending rows

signoff/pending holds the rows of the specification, the cells, views and faults that are not met or built, and `.ci/run` prints it. A stretch row gates nothing, so signoff prints an unmet one as missed and goes on. The project's own stretch row strobe_ramp stands in the list (section "Power-up ramp", and the document Testbenches of the read column, section "Ramp testbench"), which has no attempts because its receiver is a stand-in for the quantiser, so records-2.strobe_ramp of tests/records.test, which asks three records of every unmet stretch row, is a listed miss. trim_gain and strobe_margin_mc left the list with trim-gain attempt 4, and mc_spacing with the sign-off of the column with three chain stages (section "Signed figures"), with no attempt of its own: its three records stay. The fault mn2_base_size is not caught after an analysis and three recorded attempts (below), and the rows whose reason starts with 'tool:' stand for checks that signoff cannot make. A [[fault]] has no route for a row out of reach, so while either stands, `signoff run signoff/read_column.toml --release` fails and no release can be cut.

## Unmet rows and their attempts

A stretch row that stays unmet gets up to three attempts, each a change of the design or of pausense run through the sign-off, and each recorded in doc/attempts/ROW/attempt-N.md with the change and why, its commands and date, the row's figure at its worst point, every binding and stretch row before and after, and what the next attempt takes from it. An attempt is kept only if every binding row still holds and every stretch row stays at or above the lower of its target and its figure before, and the column is then signed again with its views and figures renewed. signoff reads no records on a stretch row, so tests/records.test (lib/pausense/records.tcl) requires every stretch row of signoff/pending to name three records that exist, are not empty and differ, and fails a row that names two.

| row | attempts | kept | best figure | what holds it |
|---|---|---|---|---|
| mc_spacing (20 kOhm) | acceptance on the column; MN1 up to 8 um long; v_read's wake as a constraint of the sweep | none | 3.79 sigma (attempt 1); met since at 3.24 sigma over 300 samples and 3.11 over 1500, with the signed read stages | MN1's gate area, which the spacing needs, is charged through the locked v_read source, and the pattern's first read comes 300 ns after the source steps up |
| strobe_margin_mc (fast, 0 C) | none needed: met by trim-gain attempt 4, and `pausense strobe` now keeps a replica only if all 40 samples hold 10 % | trim-gain attempt 4 | 17.10 % (sample 32, met) | the replica has six load devices and three chain stages, which strobe_margin_crossings attempt 1 chose |
| strobe_margin_crossings (slow transistors, low rppd, 1.26 V, 0 C; the project's own row) | three chain stages, chosen by `pausense strobe` judging both rppd crossings at both ends of the supply | attempt 1 | 11.18 % (met) | the chain's delay follows the transistors, so its stages carry the guard band that slow transistors need against the low rppd |
| fault mn2_base_size | a sizing at least as good on every figure; MN2 at the largest W/L of the area; every first stage whose base-size step falls under 40 nA | none | 143.1 nA at slow and 85 C, not caught | the fault replaces MN2 whatever its drawn size, so only the first stage sets its step, and every first stage that takes that step under 40 nA gives the column about 41 nA at best (mn2_base_size: analysis) |
| trim_gain (fast, 0 C) | power judged at the trimmed V_READ; ranking on the trimmed step; V_READ 10 mV lower; the sizing of the acceptance on the column | attempt 4 | 26.83 % (attempt 4, met) | attempts 1 and 2 failed read_pattern and body_gain, attempt 3 met the row and every binding row but was refused by the project's own row strobe_ramp, which the rule for keeping an attempt no longer counts (design review, finding D6) |

Every attempt on mc_spacing, trim_gain and mn2_base_size was signed off in a clone of the project on 2026-12-25 against the sign-off run of `.ci/run` on commit 3a7d7ff, except attempt 3 of mc_spacing, whose search ended without a sizing. Attempt 4 of trim_gain is the sizing that `make size` writes with the acceptance on the column (MN1 6/6, MN2 8/4, V_READ 1.01 V, the replica sized again to six load devices and one chain stage), signed off on a clean clone of commit 9a29fbd. It held every binding row and met trim_gain (26.83 %) and strobe_margin_mc (11.76 %), so it was kept, and it is the signed column with the replica that it chose; attempt 1 of strobe_margin_crossings later added two chain stages. The rows before and after are in its record. The attempts on mn2_base_size changed no design, so their rows before and after are those of the sign-off of commit 9a29fbd, and their runs are `tclsh benches/review/mn2_base.tcl` on the sweep of `make size` (2026-12-25). Attempt 1 of strobe_margin_crossings was signed off in the project's root on 2026-12-25 (make signoff, make signoff-crossings and make signoff-dac, the runs that the datasheet names) against the runs that the datasheet of commit 28af200 names and a run of signoff/read_column_crossings.toml on commit a57dbd2.
