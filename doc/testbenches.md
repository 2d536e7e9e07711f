# Testbenches of the read column

signoff runs the testbenches below on the extracted column (the document Verification of the read column), and pausense size runs the levels, strobe, adapt and standby testbenches on the schematic column (the document Sizing method, section "Acceptance on the column").

| testbench | deck | figures | cost of one run (core-seconds) |
|---|---|---|---|
| levels | benches/levels.sp, one DC sweep of each row's level resistor, with benches/levels.tcl | min_step_na, same_sign, read_power_uw, i_read_5k_na, i_read_20k_na (row 0) | 2.3 |
| standby | benches/standby.sp, every enable deasserted, v_read at its bias and at 0 V, with benches/standby.tcl | supply_na | 0.5 |
| strobe | benches/strobe.sp, each row read at 20 kOhm from rest with the replica, v_read through rvread and cvread and cbl on bl, and row 0 again with an ideal v_read | margin_pct, settle_ns, strobe_ns, strobe_idle_v, kick_ratio | 49 |
| pattern | benches/pattern.sp, eight rows holding a pattern of levels read in turn from power-up, and reads after a fixed list of gaps, with benches/pattern.tcl | decode_errors, worst_error_steps, strobe_idle_v, recovery_ns, pattern_gap_ns | 29 |
| strobe_mc | benches/strobe_mc.sp, row 7 read at 20 kOhm from rest, as in the strobe testbench | margin_pct, settle_ns, strobe_ns | 4.4 a sample |
| adapt | benches/adapt.sp, every row swept over v_read up to the supply and over the MN2 body, all 16 levels at each setting, with benches/adapt.tcl | trim_gain_pct, best_vread_v, best_vread_at_end, body_gain_pct, best_body_v, best_body_at_end | 22 |
| ramp | benches/ramp.sp, the supply ramped from 0 V in 10 ns, 100 ns and 1 us with every enable following it, against an inverter of the chain's gates swept in DC | strobe_ramp_v, ramp_supply_v, receiver_threshold_v, receiver_threshold_final_v, ramp_headroom_v | 8 |

The cost is the user and system time of one ngspice run on one core, on the extracted column at the typical corner and 27 C. It was measured on 2026-12-24 by running the decks that `signoff sim signoff/read_column.toml BENCH --corner typical --at temp=27 --samples 0` wrote once more with ngspice alone under /usr/bin/time, pinned by taskset to one core. The document Testbench cost gives the runs (section "Cost of one run") and compares the strobe testbench with its former timing, which cost 149 core-seconds. The adapt and ramp testbenches were timed in a session in which other jobs loaded the machine, and the levels testbench took 3.3 to 3.5 s in the same session against the 2.3 s above, so both figures of the table are high by about a third (Testbench cost, sections "Adapt testbench" and "Ramp testbench").

## Strobe testbench

The strobe testbench measures the settling of the 20 kOhm level to half a step (half the current difference between 19 and 20 kOhm at the same corner) from the falling edge of rep_readb, and the strobe from the same edge to its rising crossing of half the supply. margin_pct is the strobe delay over the settling time, less one, and every row prints its own, so the worst row is judged. strobe_idle_v is the highest strobe voltage before assertion. kick_ratio is row 0's settling with rvread and cvread over its settling with v_read straight from its source. Every read runs to 80 ns with a largest step of 50 ps. A strobe that has not risen by then fails its measure, and so does a current that is outside the half-step band at the stop, which voids the run.

## Pattern testbench

The pattern testbench writes 5, 20, 6, 19, 12, 13, 7 and 18 kOhm into rows 0 to 7, so that every read follows a read of a distant level and one-level neighbours are read back to back. It starts with the supply up, the source of v_read at 0 V and every enable deasserted, brings the source to its bias from 1 ns and reads the rows in turn from 300 ns, each for 45 ns with 30 ns between reads. benches/pattern.tcl samples the bitline current at the rising strobe of each read and judges it against the currents that a DC sweep of the same row gives in the same run, so the testbench judges the dynamic error of the read and not the spread of the corners. A read is a decode error when its current lies more than half the adjacent step above or below its own level's current, where the step towards the larger current counts above the level and the other below it. The 5 and 20 kOhm levels use half of their one step on both sides, because a nearest-level rule would leave them open outwards. A read whose strobe does not rise while it is asserted is an error too. worst_error_steps is the largest distance of a read from its own level, in steps of the side it lies on. strobe_idle_v is the highest strobe voltage before the first read, which the project's own row strobe_idle in signoff/read_column.toml holds under 0.114 V, a tenth of the slow corner's supply.

The same run measures the recovery. Row 7 is read at 20 kOhm from rest, and then again after a read of row 0 at 5 kOhm and a gap of 10, 15, 20, 25, 30 or 40 ns. A gap recovers when the second read's strobe delay lies within 2 % of the delay from rest and its current within a tenth of row 7's step from 19 to 20 kOhm. recovery_ns is the shortest gap of the list from which every longer one recovers. When none does, the script says so and prints no recovery_ns. The transients take a largest step of 200 ps. The design review (section "Read pattern") gives the recovery at every point, a hand check of one decoded read, and the comparison with the strobe testbench and with smaller steps. The supply is not ramped in the pattern testbench, and the ramp testbench covers power-up.

## strobe_mc testbench

The strobe_mc testbench is the strobe testbench's read of row 7, the far end of the bitline and the worst row at every corner of the extracted column, without the other rows and the kick read. signoff runs it only for the stretch row strobe_margin_mc, in 40 mismatch samples at the fast corner and 0 C, where the replica and the read row mismatch independently.

## Adapt testbench

The adapt testbench reads every row, in one run for each corner. v_read is moved from 100 mV below its bias up to the supply of the corner in steps of 10 mV with the body at 0 V, and then the body from -0.3 V to +0.3 V in steps of 50 mV with v_read at its bias. Each search of each row is one nested DC sweep, the row's level resistor inside and the setting outside, which carries the solution from one setting to the next instead of solving every setting from zero. The currents agree with one sweep a setting within 2.1 pA. benches/adapt.tcl counts a setting only where all 15 steps of every row have one sign and the read power at 5 kOhm of every row is within 40 uW. The smallest step of a setting is the least over the rows. trim_gain_pct is the largest smallest step of the counted v_read settings over the smallest step at the bias, less one, in percent, and body_gain_pct is the same over the body settings. The best v_read and body bias are printed beside them (best_vread_v, best_body_v), and best_vread_at_end and best_body_at_end are 1 where the best setting is the lowest or the highest of its search and 0 where it lies inside. A setting at the bias that does not count voids the run, and so does a run that lacks a row at a setting or whose v_read search ends more than 10 mV under the supply. signoff runs the testbench at the nine locked points only, and no fault runs it. The nine points took 221 core-seconds of user time in the `signoff sim` run of the document Verification of the read column, section "Trim and body gains", against 97 for the former testbench, which read row 7 only up to 100 mV above the bias (Testbench cost, section "Adapt testbench").

## Ramp testbench

The ramp testbench ramps vdd_read linearly from 0 V, with every row enable and rep_readb following the supply, the source of v_read at 0 V behind rvread and cvread, and the termination and cbl of the pattern testbench on bl. It runs ramps of 10 ns, 100 ns and 1 us, each with a largest step of a hundredth of the ramp and on to 100 ns after the supply has reached its final value. For each ramp it takes the strobe's highest voltage and the supply at that moment. The strobe's receiver, the quantiser, is not built, so an inverter of the chain's gates (sg13_hv_pmos 1/0.45 um and sg13_hv_nmos 0.5/0.45 um, the sizes of design/replica.tcl) stands in for it. Its switching threshold, the input at which its output equals its input, is found by a DC sweep in the same deck at the supply where the strobe peaks, in steps of 10 mV and then of 1 mV. That threshold is used because the receiver runs from the same supply at that moment, and it is the lower one. The threshold at the corner's final supply is printed beside it (receiver_threshold_final_v) and lies 0.2 to 0.35 V higher. strobe_ramp_v is the highest peak over the three ramps, receiver_threshold_v the threshold at its supply, and ramp_headroom_v the least over the ramps of the threshold less the peak. The project's own row strobe_ramp in signoff/read_column.toml holds ramp_headroom_v against 0 V at the nine locked points, and the rows strobe_ramp_peak and strobe_receiver_threshold record the other two figures. strobe_ramp is a stretch row, printed and gating nothing, because its receiver is a stand-in while the quantiser is not designed. tests/ramp.test runs the deck on stand-in columns, one whose strobe is coupled from the supply through 1 pF onto 10 kOhm, where the peak of each ramp is known by hand, and one whose strobe is highest at the end of the slowest ramp, and checks that the receiver's sizes are those of design/replica.tcl.
