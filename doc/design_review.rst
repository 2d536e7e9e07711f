Design review
=============

The review covered the plan of the read column before any design work. The column holds eight current-controlled 3T1R read stages of sg13_hv devices on one bitline, each with its row driver, and a replica column that times the strobe. Cases were worked at the probe sizing (MP1 2/0.5, MN1 2/2, MN2 2/2, V_READ 0.9 V) in short schematic ngspice runs with assumed loads on nodes A and B and on the bitline. Nothing was extracted.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 23

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Shorting the replica's rppd moved the strobe margin only from 16.6 % to 2.3 % with 12 chain stages and from 31.6 % to 17.3 % with 14, because the chain carried about three quarters of the strobe delay.
     - serious
     - Extra MOS gate load on the replica's node B lets the rppd set most of the delay, and the chain adds only the guard band. pausense strobe rejects a chain whose shorted margin stays at or above 10 % at every locked corner. The fault replaces the rppd by a wire in schematic and layout.
     - The strobe bench (benches/strobe.sp), the replica_reference_shorted fault and tests strobe-1.1 to strobe-1.8 of the rejection rule. In the run of `bin/pausense strobe` of 2026-12-24 on the extracted column (doc/strobe.md), 5 load devices of 8/4 um with four chain stages gave a least margin of 12.0 % (fast, 0 C). With the rppd shorted the margin fell to -35.0 % at fast and 0 C and to -9.7 to -10.8 % at typical, while at slow it stayed at 28.5 to 40.3 %, where MP1 alone charges the load slowly. At one chain stage a sixth load device added 15.5 points of margin, and at five load devices each chain stage added about 2.9. The sign-off run of .ci/run on 2026-12-24 gave 11.98 % at fast and 0 C (Datasheet, section "Specification").
   * - R2
     - A pocket drawn without its NWell ring still extracts with a separate body in Magic, also after a GDS round trip, and the kit's DRC has no rule that requires the ring.
     - serious
     - The project's ring-closure check is the layout check that must fail. The kit's KLayout LVS deck, which merges an open pocket into the substrate, runs on every cell. The fault against signoff's lvs stays listed with a 'tool:' reason.
     - rules/ring_closure.py with its tests in tests/rules.test, and three faults that delete the NWell rings from the built GDS. In the signoff run of 2026-12-24, guard_ring_removed was caught by `make rules` (one open pocket in body_tap, read_stage and read_replica, nine in read_column) and guard_ring_removed_klayout by `make lvs-klayout` (read_stage, read_replica and read_column no longer match). guard_ring_removed_lvs stays a listed miss with a 'tool:' reason, because signoff's lvs matched every cell as on the clean copy.
   * - R3
     - With every enable deasserted and v_read at 0 V, MP1's leakage raised node B to 1.25 V at ff and 85 C. Each row's MN2 then drew 15.8 uA, and the replica's strobe rose without a read.
     - serious
     - The row driver first put vdd_read on MN1's gate while its row was deasserted. It was replaced after the kickback case below by a clear device that holds node B at vss while the row is deasserted, with MN1's gate on v_read. The strobe is held low while rep_readb is deasserted. The standby bench runs with v_read at its bias and at 0 V and reports the larger current.
     - Standby is covered by the clear device and the standby bench (benches/standby.sp, v_read at its bias and at 0 V), 0.43 nA at fast and 85 C in the sign-off run of .ci/run on 2026-12-24 (Datasheet, section "Specification"). The strobe held low is covered by the pattern bench, which starts with the supply up, v_read at 0 V and every enable deasserted, and by the project's own row strobe_idle (at most 0.114 V, a tenth of the slow corner's supply). In the signoff run of 2026-12-24 the strobe stayed under 0.35 mV until the first read at all nine points. A supply ramp is covered by the ramp bench (benches/ramp.sp) and the project's own row strobe_ramp, which fails at all nine points in `signoff sim signoff/read_column.toml ramp --samples 0` of 2026-12-24 (read pattern section below).
   * - R4
     - At tt and 27 C the document's final first stage had its largest step at V_READ 0.70 V. There the step did not grow with MN1's width at MP1 0.5/0.5 (55.9, 114.1 and 88.0 nA at 1, 2 and 4 um), although the trend as the requirements word it held.
     - serious
     - The trend is judged as worded (MP1 1/0.5 with MN1 4/0.5 against the base sizing), the growth at every MP1 width is reported beside it, and V_READ is searched in 10 mV steps.
     - pausense trends (doc/trends.md) and tests/trends.test. In ngspice with the termination the first trend held at its chosen V_READ of 0.72 V (175.3 nA against 53.8 nA), and the MN1 growth check failed there, as found here.
   * - R5
     - With the bitline at 0.4 V behind 10 kOhm, MN2 at 20 kOhm was saturated at ss and 0 C (V_DS 0.331 V against the model's V_DSAT of 0.303 V), while the square law showed 60 to 92 mV to spare.
     - moderate
     - The termination is 0.3 V (V_DS 0.235 V, 68 mV to spare at ss and 0 C). The model gets a fitted slope factor for V_DSAT, and the candidates' ngspice runs judge the linear region from the model's own V_DSAT at every corner.
     - The 0.3 V termination is in the specification (vbl). Tests model-5.1 and model-5.2 of tests/model.test run the kit's model at that point (V_DS 0.331 V against V_DSAT 0.303 V at 0.4 V, 68 mV to spare at 0.3 V), and the ngspice runs of pausense size judge MN2 from the kit's V_DSAT.
   * - R6
     - The strobe chain was to be sized before extraction, and nothing tracked the bitline pole. At tt and 27 C, 1, 20 and 100 fF of bitline wire gave settling times of 4.51, 4.84 and 7.52 ns, while the replica did not change.
     - moderate
     - pausense strobe sizes the chain on the extracted column.
     - pausense strobe sizes the replica load and the chain from the column extracted with "rc" and with cbl on bl, and the strobe bench runs on the same extracted column. In the run of `bin/pausense strobe` of 2026-12-24 (doc/strobe.md) the settling of the 20 kOhm level to half a step was 19.60 to 21.37 ns over every corner, temperature and crossing, worst on row 7 at every point.
   * - R7
     - The worst-corner step fell from 107 nA at V_READ 1.1 V to 15.8 nA at 1.15 V (ss, 0 C, 1.14 V, 0.4 V termination), because node B at 20 kOhm approached MN2's threshold and MN1 left saturation.
     - moderate
     - The sizing constrains MN1 to saturation and node B at 20 kOhm to stay above MN2's threshold with margin, and ranks candidates on the worst step over V_READ plus and minus the trim span.
     - Tests model-6.1 to model-6.4 of tests/model.test, at and beyond that edge.
   * - R8
     - MN2 at the base size of 0.5/0.5 gave a step of 99.3 nA at ss and 85 C against 99.6 nA at 2/2, so the step row misses the fault. The 5 kOhm current moved by about 4.6 steps.
     - moderate
     - None for the step row, because the design is not weakened to catch a fault. The entry stays as a listed miss with its figures, and a second entry checks the same change against the level currents of the Verilog-A model.
     - The mn2_base_size_model fault, caught by `make model-check`. The mn2_base_size fault stays a listed miss in signoff/pending, because the design is not weakened to catch it. With MN2 at 0.5/0.5 the extracted column's smallest step was 147.9 nA at slow and 85 C against 181.4 nA at the chosen 8/4, both far above 40 nA, while the 5 kOhm current of the schematic fell from 15.87 to 10.25 uA at typical and 27 C and the worst error against the committed model was 40.4 steps (slow, 85 C).
   * - R9
     - The sizing tool accepted a single level, a supply of 0 V or 12 V, an empty corner list, rbl of 0 or less and vbl at or above the supply. A bisection with no root returned an edge of its bracket.
     - moderate
     - Each input is rejected with a message that names the entry, and nothing is written. A bisection without a sign change is an error.
     - Tests spec-2, spec-3 and spec-4 of tests/spec.test, one for each input, and model-1.3 for the bisection.
   * - R10
     - Over 40 seeds at tt the adjacent-step spacing was 1.07 sigma of the 5 kOhm read-current mismatch with MN2 2/2, 1.74 with 4/4 and 2.29 with 8/8, against the 3-sigma stretch row. An 8/8 gate adds about 300 fF to node B and raises the recovery to 17 ns.
     - moderate
     - None at these sizes, because MP1 and MN1 set the floor. pausense reports the Pelgrom sigma (7 mV um for the hv NMOS, 4.5 mV um for the hv PMOS) with every candidate, the trade is settled before layout, and the recovery is stated from the slowest corner.
     - pausense size keeps the predicted spacing at 3 sigma or more. At the chosen sizing (MN1 6/6, MN2 8/4 um) the sign-off run of .ci/run on 2026-12-24 gave a mean smallest step of 205.0 nA over 300 samples against sigmas of 37.5 nA at 5 kOhm and 72.1 nA at 20 kOhm, so 5.47 and 2.84 sigma (Datasheet, section "Mismatch"). The 20 kOhm end is not covered: it misses the stretch target of 3 and is listed in signoff/pending, because the column's step is 3 % lower after extraction and a 300-sample sigma carries 4.1 % of noise, while the sizing's own acceptance run of the single stage gave 3.27 sigma. recovery_ns of the pattern bench is 15 to 30 ns, the slowest at slow and 85 C (read pattern section below).
   * - R11
     - MN1 at v_read gives about 3 uA at ss and 0 C, so node B took 7.6 to 10.3 ns to fall after a read instead of 7 ns.
     - moderate
     - The clear device discharges node B after a read. In recovery.sp at ss, 0 C and 1.14 V, a row's read current falls below a tenth of a step 0.9 ns after deassertion.
     - recovery_ns of the pattern bench on the extracted column. A row's node B is no longer what sets it. The replica's node B, with five gate loads of 8/4 um on one clear device of 1/0.45 um, brings the next strobe 26 % early after a gap of 10 ns at slow and 85 C, and the pattern's reads are spaced by 30 ns (read pattern section below).

Cases from a second reading
---------------------------

Three more cases came from a second reading of the plan, where nothing was simulated. Each was run as a short schematic transient of one block with the kit's cornerMOShv models in ngspice-45. The decks are in benches/review/ and include the netlists in cells/, which pausense netlist writes from design/sizing.tcl. The figures below were taken while those held the probe sizing, except where the chosen sizing is named. The first case led to the present row driver, and recovery.sp and bitline.sp were run again on it. Their earlier figures, from the row driver that switched MN1's gate, are kept beside the new ones. The bitline is terminated by 0.3 V behind 10 kOhm and MN2's body is at 0 V in every run. Times are taken from the enable crossing half the supply. A step is the read-current difference between the 19 kOhm and 20 kOhm levels at the same corner, and a settled current is the operating point with the row asserted.

Each deck prints its figures and writes no files. The kit's start-up file loads the PSP model and must sit in the folder that ngspice runs in, for example:

.. code-block:: sh

   cd benches/review
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b kickback.sp

recovery.sp and bitline.sp run the same way.

v_read kickback
~~~~~~~~~~~~~~~

This case was run on the earlier row driver, and its deck has since been rewritten for the present one (see the change review below). While a row was deasserted, that row driver held MN1's gate at vdd_read. Asserting the row connects that gate to v_read and dumps its charge there. kickback.sp runs cells/row_driver.spice with cells/read_stage.spice at mos_tt, 27 C and 1.2 V, with the level at 20 kOhm and v_read either ideal or fed from 0.9 V through 20 kOhm with 0.5 pF to ground. The alternative, with MN1's gate tied to v_read and node B cleared by an NMOS of 1/0.45 um gated by v_readb, is a study netlist in the deck only. The settled read current is 8.60 uA, the step 112.7 nA, and the read current moves by 0.188 steps for each mV on v_read. Errors in the table are the read current less its settled value, in steps.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Configuration
     - v_read jump (mV)
     - v_read back within 1 mV (ns)
     - Charge into v_read (fC)
     - Settled to half a step (ns)
     - Error at 3 ns (steps)
     - Error at 5 ns (steps)
     - Error at 10 ns (steps)
   * - Row driver, ideal v_read
     -
     -
     -
     - 5.36
     - -8.49
     - -0.76
     - -0.00
   * - Row driver, 20 kOhm and 0.5 pF
     - 15.0
     - 30.7
     - 9.3
     - 22.4
     - -10.62
     - -3.26
     - -1.66
   * - Row driver, two stages on one 20 kOhm source
     - 29.2
     - 38.9
     - 18.6
     - 30.2
     - -12.90
     - -5.80
     - -3.33
   * - MN1 gate on v_read with node B cleared, ideal v_read
     -
     -
     -
     - 3.91
     - -2.15
     - -0.09
     - 0.00
   * - MN1 gate on v_read with node B cleared, 20 kOhm and 0.5 pF
     - 3.5
     - 14.6
     - 2.0
     - 6.00
     - -2.76
     - -0.62
     - -0.33

As a hand check, 9.3 fC on 0.5 pF would lift v_read by 18.6 mV if none of it left through the 20 kOhm during the transfer, against the 15.0 mV seen. The two-stage row stands in for a row asserted together with a replica of the same MN1 and driver. Against the ideal v_read, the kickback alone costs the row driver 2.1, 2.5 and 1.7 steps at 3, 5 and 10 ns, and the alternative 0.6, 0.5 and 0.3 steps. In a pattern of reads the row driver moves the same charge from vdd_read into v_read on every read, and the source must carry it as a mean current. v_read then sits about Q R / T above its bias, where Q is the charge, R the source resistance and T the read period. At 20 kOhm and an assumed read period of 20 ns that is 9.3 mV for a row alone and 18.6 mV with the replica (1.7 and 3.5 steps). This is an estimate from the charge in the run and was not simulated. The alternative should draw no mean current from v_read, because its MN1 gate returns to the same state after every read, and that was not simulated either.

Replica recovery
~~~~~~~~~~~~~~~~

Recovery is the shortest deasserted time after which the next strobe delay and read current match those from rest. Every stage of the strobe chain is reset from rep_readb, and reads in the pattern bench are spaced by recovery_ns. The replica is not built, so recovery.sp runs the node B of a real row (cells/row_driver.spice with cells/read_stage.spice) at mos_ss, 0 C and 1.14 V. Each row is held asserted for 40 ns, which leaves node B within 1 uV of its operating point, and then deasserted. Three more MN2 devices, wired as gate load, give node B four MN2 gates as a stand-in for the replica's extra load. The last two rows have that load and no row driver, so node B is discharged by MN1 alone. MN2's threshold from the model at the asserted operating point is 0.653 V, and the step is 84.8 nA. Times are from deassertion, with the earlier row driver first and the present one second.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - Node B load
     - Level
     - Asserted node B (V)
     - Node B below MN2's threshold (ns)
     - Read current below a tenth of a step (ns)
   * - One MN2 gate (a row)
     - 5 kOhm
     - 1.089
     - 1.27, 0.27
     - 3.03, 0.88
   * - One MN2 gate (a row)
     - 20 kOhm
     - 1.044
     - 1.18, 0.24
     - 2.96, 0.86
   * - Four MN2 gates
     - 5 kOhm
     - 1.089
     - 3.10, 0.84
     - 6.60, 2.16
   * - Four MN2 gates
     - 20 kOhm
     - 1.044
     - 2.82, 0.75
     - 6.33, 2.08
   * - Four MN2 gates, no clear device
     - 5 kOhm
     - 1.089
     - 9.66
     - 18.43
   * - Four MN2 gates, no clear device
     - 20 kOhm
     - 1.044
     - 8.60
     - 17.37

With the clear device, node B of a row falls below MN2's threshold within 0.3 ns at this corner, and four MN2 gates take 2.4 to 3.1 times as long as a row. Without the clear device the same load takes about 18 ns to a quiet bitline.

Bitline capacitance
~~~~~~~~~~~~~~~~~~~

bitline.sp runs cells/read_column.spice with row 0 asserted at 20 kOhm and rows 1 to 7 deasserted, so the bitline carries seven deselected MN2 drains. A capacitor from bl to ground is added, and the settling time of the read current to half a step is measured at two corners. The settled current and step are 8.60 uA and 112.7 nA at mos_tt, 27 C and 1.2 V, and 11.27 uA and 146.9 nA at mos_ff, 0 C and 1.26 V. v_read is ideal in this deck. The earlier row driver's figure comes first and the present one's second.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Bitline capacitor
     - mos_tt, 27 C, 1.2 V (ns)
     - mos_ff, 0 C, 1.26 V (ns)
   * - 0
     - 5.46, 4.03
     - 4.81, 3.70
   * - 20 fF
     - 5.73 (+4.9 %), 4.36 (+8.2 %)
     - 5.06 (+5.2 %), 4.00 (+8.1 %)
   * - 100 fF
     - 7.83 (+43 %), 6.91 (+71 %)
     - 6.96 (+45 %), 6.18 (+67 %)

Results
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 40 16

   * - Case
     - What was run and seen
     - Rule for the part not built
     - Status
   * - v_read kickback
     - kickback.sp, tt, 27 C. The case held on the earlier row driver. v_read jumped 15 mV, returned within 1 mV after 31 ns, and the 20 kOhm level settled to half a step in 22.4 ns instead of 5.4 ns. With the alternative the jump was 3.5 mV and the settling 6.0 ns.
     - The alternative replaced the row driver, with a compensation device added after C1. The source of v_read (rvread, cvread) and the bitline load (cbl) are parameters of every corner. The present row driver passes the standby bench (0.43 nA at fast and 85 C), and the full column with the compensation device settles within 3 % of its settling with an ideal v_read (change review below).
     - settled by the present row driver; covered by the strobe and pattern benches
   * - Replica recovery
     - recovery.sp, ss, 0 C, 1.14 V. The case holds for what can be run now. With the present row driver a row's read current falls below a tenth of a step 0.9 ns after deassertion, and with four MN2 gates on node B it takes 2.1 to 2.2 ns (3.0 and 6.3 to 6.6 ns with the earlier one).
     - The pattern bench measures recovery_ns on the replica with its final node B load and chain, at the slowest corner, and not on a row. The chain is reset from rep_readb, and the pattern bench spaces its reads by recovery_ns.
     - covered by recovery_ns of the pattern bench, 15 to 30 ns
   * - Bitline capacitance
     - bitline.sp, tt at 27 C and ff at 0 C. The case holds. With the present row driver 20 fF lengthens the settling by about 8 % and 100 fF by 67 to 71 % at both corners, and the replica sees neither.
     - Bitline capacitance that the strobe was not sized with comes straight out of the margin. pausense strobe sizes on the extracted column (R6), which covers the wiring. The strobe bench and pausense strobe load bl with cbl (100 fF), the largest quantiser input and wiring capacitance, which the specification gives at every corner and the port table states.
     - covered by the strobe bench with cbl on bl and by pausense strobe on the extracted column (R6)

Change review of the row driver
-------------------------------

The row driver was replaced by a clear device from node B to vss, gated by the row enable, with MN1's gate tied to v_read. The source of v_read (rvread, 20 kOhm, and cvread, 0.5 pF) and the bitline load (cbl, 100 fF) became parameters of every corner, recovery was defined on the full column, the sizing gained a mismatch constraint, and the column is extracted with "rc". The change was reviewed in short schematic ngspice runs, and the findings were worked again here.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 23

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - MN1's gate charge still kicks v_read, and the kick grows with MN1. A cleared row has MN1 at zero V_DS and a read row has it saturated, so about a third of its channel charge leaves the gate at assertion. In a full column at MP1 4/0.5, MN1 8/4 and MN2 4/4, with a second stage asserted with the row, the 20 kOhm level took 58.4 ns to settle to half a step at tt against 11.2 ns with an ideal v_read.
     - serious
     - Every row driver holds a compensation device, an sg13_hv_nmos at MN1's length with its gate on v_read and its source and drain on the row enable. At the swept widths nearest 0.38 times MN1's width (0.8 and 3.0 um) the full column settles within 3 % of its settling with an ideal v_read at all three corners and both sizings (table below).
     - The kickback study below, and kick_ratio of the strobe bench (row 0 with rvread and cvread against an ideal v_read) on the extracted column, the pattern bench and the compensation_removed fault, which leaves the compensation device out of every row driver and the replica in the netlist generator and the layout. In the signoff run of 2026-12-24 that fault was caught by spec:read_pattern with 5 to 7 decode errors at each of the nine points (worst 1.39 steps, fast and 0 C), where the clean column gave none.
   * - C2
     - The replica does not follow a tail of v_read. Without compensation the row settled in 58 to 59 ns while a replica's node B, which sees no level step, settles in a fraction of that, so the chain would carry most of the strobe delay, which R1 rejects.
     - serious
     - The compensation of C1 removes the tail (v_read within 0.05 mV of its bias 80 ns after deassertion at 3.0 um, against 1.2 to 1.7 mV without). The replica carries the same compensation device on rep_readb, its load is sized from what remains, and pausense strobe's shorted-reference rule is checked again at the final sizing.
     - The strobe bench, the replica_reference_shorted fault and the rejection tests of pausense strobe, as for R1. With the compensation device the column settles in 19.8 to 21.3 ns at the locked corners, set by node B and not by v_read, and the rppd with 5 load devices carries most of the strobe delay. In the run of `bin/pausense strobe` of 2026-12-24 the strobe came at 22.1 to 35.3 ns at the locked corners, and the shorted margin fell to -35.0 % at fast and 0 C.
   * - C3
     - The predicted and the signed-off mismatch spacing used different sigmas. Over 40 samples at MP1 4/0.5, MN1 8/4 and MN2 4/4 the sigma was 44.8 nA at 5 kOhm and 69.6 nA at 20 kOhm over a mean step of 250 nA, so 3.6 against 5.6 sigma.
     - moderate
     - The specification has the stretch row mc_sigma_20k and the goal mc_spacing_sigmas_20k, and the levels bench prints i_read_20k_na (row 0 at 20 kOhm). The sizing tool compares each predicted sigma with a mismatch run at its own level.
     - The levels bench and its tests (tests/levels.test). In the signoff run of 2026-12-24 at the probe sizing, mc_sigma_20k was 119.6 nA against 86.2 nA at 5 kOhm. tests/mismatch.test compares the predicted sigmas at the chosen sizing with a 40-sample schematic run, which in its run by .ci/run of 2026-12-24 gave 24.3 against 19.4 nA at 5 kOhm and 40.1 against 33.5 nA at 20 kOhm (ratios of 1.26 and 1.20).
   * - C4
     - The search could not keep to a three-hundredth of the brute-force grid. A candidate costs 27 stage runs, so two batches of five, a refinement of 14 variants and a 300-sample mismatch run took 948 stage runs against 856, and eight batches would take 1758.
     - serious
     - pausense size fixes its count of stage runs (856) before its first run and prints it. The refinement moves only V_READ and MN2's width and length, and the mismatch acceptance is counted apart, because the brute-force grid applies no mismatch.
     - Tests search-8.1 (the count is kept), search-8.8 (the count is spent while the batches still improve) and the benchmark section of doc/sizing.md with both counts. The run of `bin/pausense size` of 2026-12-24 on the default specification used 648 of 856 stage runs in three batches and two refinements, and one mismatch run of 300 samples.
   * - C5
     - A nearest-level decode can never fail the end levels. At fast and 0 C the 19 and 20 kOhm currents were 13.420 and 13.201 uA, so any current below 13.311 uA decoded as 20 kOhm, and a read of a cleared node B sampled at assertion (0 uA) would pass. The 5 kOhm level is open upwards in the same way.
     - serious
     - Each read is judged in a window of half the adjacent step on each side of its own level's current, and the 5 and 20 kOhm levels use half of their one step on both sides. The level currents come from a DC sweep of the same row in the same run. The pattern bench prints the worst error of any read in steps beside decode_errors.
     - The pattern bench (benches/pattern.sp with benches/pattern.tcl) and tests pattern-2.1 to pattern-2.9 of tests/pattern.test, which put a read at half a step and just past it on either side of an inner level and on the open side of both end levels, and a 20 kOhm read at 0 A. The planted bug pattern_open_end.patch, which counts a read beyond an end level as on it, fails pattern-2.6, 2.8 and 2.9 (planted-1.5). In the signoff run of 2026-12-24 decode_errors was 0 at all nine points, and the worst error was 0.22 steps (row 7 at 18 kOhm, sampled low, fast and 0 C). One read of that run is checked by hand in the read pattern section below.
   * - C6
     - The strobe row under mismatch ran at the corner with the most margin. The extracted margin is 12.1 % at fast and 0 C and 23.0 to 35.3 % at typical. Over 40 schematic samples at fast and 0 C the worst sample lay 3.4 points under the nominal worst row, which puts the extracted column near 8.7 %, while typical would report a pass.
     - moderate
     - strobe_margin_mc runs at the fast corner and 0 C, on row 7 only (benches/strobe_mc.sp), because row 7 is the worst row at every point and a run of the whole strobe bench in each of 40 samples would not fit in CI.
     - The stretch row strobe_margin_mc. In the signoff run of 2026-12-24 the least margin of 40 samples of the extracted column was 7.71 % (sample 9), three samples lay under 10 %, and the mean was 11.8 % with a sigma of 1.47 points. The strobe delay spread more than the settling (sigmas of 0.220 and 0.090 ns about means of 22.12 and 19.78 ns), and in sample 9 the strobe came 0.53 ns before the mean while the settling came 0.26 ns after it, so the replica moved more than the read row. The row is a stretch row and stays unmet.
   * - C7
     - A 300-sample acceptance decides a binding constraint by seed luck. The walked candidates sat at predicted spacings of 3.05 to 3.18, a 300-sample sigma has a relative error of 4.1 %, so a candidate at a true 3.05 fails about one time in three, and trying the next best had no bound.
     - moderate
     - The sweep filters the predicted spacing at the target plus two standard errors (3.245 for 3). A failed mismatch run makes its ratio of measured to predicted sigma a fifth correction, and at most two runs are made before the search stops with a message that names the spacing row.
     - Tests search-5.3 (the floor), search-7.1 to search-7.5 (the acceptance at and just past the target at either end), search-8.6 (every candidate fails its mismatch run) and search-8.7 (a correction that leaves no candidate). In the run of `bin/pausense size` of 2026-12-24 the chosen sizing met the target in its first mismatch run, at 6.52 sigma at 5 kOhm and 3.27 sigma at 20 kOhm, with measured sigmas of 32.5 and 64.8 nA against 31.4 and 65.2 nA predicted. A further run of 1500 single-stage samples gave 35.4 and 68.9 nA, so 3.08 sigma at 20 kOhm. On the extracted column the signoff run of 2026-12-24 gave 2.84 sigma at 20 kOhm over 300 samples (a mean step of 205.0 nA over 72.1 nA), under the stretch target, and the miss is listed in signoff/pending.

The change review of the sizing search left four cases unchecked, and each is covered as follows. Recovery at the slowest corner is recovery_ns of the pattern bench, 30 ns at slow and 85 C. Transients of the extracted column are the strobe, strobe_mc and pattern benches, which signoff runs on the column extracted with "rc". Whether 5 kOhm reads settle within their narrower half step is judged by the pattern bench, which reads row 0 at 5 kOhm and found no decode error at the nine points. Power-up with a supply ramp is the ramp bench, whose row strobe_ramp fails at every point (read pattern section below).

Kickback study
~~~~~~~~~~~~~~

kickback.sp holds the full eight-row column with row 0 asserted at 20 kOhm, a second read stage with its own row driver asserted with it on rep_readb as a stand-in for the replica, v_read from its 0.9 V bias through rvread with cvread from the v_read pin to ground, and cbl on the bitline beside the 0.3 V and 10 kOhm termination. Every MN1 gate and every compensation gate of the column and the stand-in is on v_read. The row is held asserted for 100 ns and then deasserted. Settling is the last time, up to 1 ns before deassertion, at which the read current is more than half a step from its asserted operating point, measured from the enable crossing half the supply. The jump is the largest excursion of v_read from its bias after assertion, and the tail its distance from the bias 80 ns after deassertion. All runs are schematic runs at 27 C. The study is run by

.. code-block:: sh

   tclsh benches/review/kickback.tcl

which writes the sizing, netlists, deck and log of each of its 174 cases under build/review/kickback/ and prints the table below. The compensation width was swept from 0.1 to 1.0 times MN1's width in steps of 0.05 times, and more finely near the fastest width, never below 0.3 um.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 10 12 12 12 10 10

   * - Sizing
     - Corner
     - Ideal v_read (ns)
     - No compensation (ns)
     - Compensation at 0.8 or 3.0 um (ns)
     - Fastest width (um), its settling (ns)
     - Jump, none and 0.8 or 3.0 um (mV)
     - Tail, none (mV)
     - Tail, 0.8 or 3.0 um (mV)
   * - MP1 2/0.5, MN1 2/2, MN2 2/2
     - tt, 1.2 V
     - 6.91
     - 13.70
     - 6.93
     - 1.45, 5.97
     - 5.6, -8.2
     - -0.014
     - 0.000
   * - same
     - ss, 1.14 V
     - 7.69
     - 15.20
     - 7.78
     - 1.45, 6.71
     - 4.9, -7.3
     - -0.012
     - -0.001
   * - same
     - ff, 1.26 V
     - 6.25
     - 12.74
     - 6.23
     - 1.40, 5.42
     - 6.4, -9.2
     - -0.017
     - 0.000
   * - MP1 4/0.5, MN1 8/4, MN2 4/4
     - tt, 1.2 V
     - 11.17
     - 58.39
     - 11.06
     - 3.9, 9.63
     - 15.0, -23.2
     - -1.47
     - -0.005
   * - same
     - ss, 1.14 V
     - 11.90
     - 58.84
     - 11.99
     - 4.0, 10.38
     - 13.3, -20.3
     - -1.23
     - -0.048
   * - same
     - ff, 1.26 V
     - 10.70
     - 58.86
     - 10.42
     - 3.8, 9.15
     - 16.8, -26.2
     - -1.74
     - 0.049

The fastest width lies at a cliff and must not be used. Settling falls steadily as the width grows and then nearly doubles from one swept width to the next (5.97 ns at 1.45 um and 11.34 ns at 1.50 um at the probe sizing and tt, 9.63 ns at 3.9 um and 20.05 ns at 4.0 um at MN1 8/4). The fastest widths overcompensate, so the read current overshoots by about half a step and decays over tens of ns, and the cliff is where the overshoot passes half a step. At the probe sizing the cliff of ff lies at 0.73 times MN1's width and at MN1 8/4 at 0.49 times.

The width at which v_read returns to its bias after a read lies at 0.40 times MN1's width at the probe sizing and at 0.37 to 0.39 times at MN1 8/4, and at the swept widths nearest that (0.8 um, which is 0.40 times, and 3.0 um, which is 0.375 times) the column settles within 3 % of its settling with an ideal v_read. The sizing tool therefore sizes the compensation device at MN1's length and 0.38 times MN1's width, rounded to 0.01 um and never under 0.3 um. The rule gives 0.76/2 um at the probe sizing, which the present column uses. With compensation the largest excursion of v_read is a dip at the enable edge, while the channel of the compensation device forms faster than MN1 gives back its charge. It depends on the 100 ps edge of the ideal enable source in the deck and is not a figure of the design.

As a hand check of the jump without compensation, the charge leaving two asserted MN1 gates is taken as a third of W L Cox times MN1's gate overdrive, with Cox of 4.65 fF/um2 from the kit's oxide thickness of 7.43 nm at tt, and the capacitance on v_read as cvread plus nine gates of W L Cox. That gives 5.8 mV at the probe sizing against 5.6 mV simulated, and 17.8 mV at MN1 8/4 against 15.0 mV, so the estimate is 3 % and 18 % high at tt.

The sizing that pausense size chose later (MP1 4/0.5, MN1 8/6, MN2 8/6) was run the same way with `tclsh benches/review/kickback.tcl --chosen`, at 0.30 to 0.50 times MN1's width and at the rule's 3.04 um. v_read returns to its bias at 3.02 to 3.24 um (0.38 to 0.41 times MN1's width), and at 3.04 um the column settles in 31.6, 32.6 and 30.5 ns at tt, ss and ff against 31.8, 32.4 and 31.0 ns with an ideal v_read and 85.6, 85.2 and 86.9 ns without compensation. The tail 80 ns after deassertion is at most 0.15 mV at 3.04 um against 2.4 to 3.2 mV without. The larger devices slow node B, so this column settles in about 32 ns where the probe sizing took 7 ns, and the sizing tool does not weigh that time. Widths up to 4.0 um settle faster at this sizing, and the cliff seen at the two others was not reached within the widths run.

Read pattern
~~~~~~~~~~~~

benches/pattern.sp reads rows 0 to 7, holding 5, 20, 6, 19, 12, 13, 7 and 18 kOhm, in turn on the extracted column with the replica, v_read through rvread and cvread and cbl on bl. It starts with the supply up, v_read's source at 0 V and every enable deasserted, brings the source to its bias after 1 ns and reads the first row at 300 ns. Each read asserts the row and rep_readb for 45 ns, and both are then deasserted for 30 ns. The recovery runs read row 7 at 20 kOhm from rest, and then after a read of row 0 at 5 kOhm and a gap of 10, 15, 20, 25, 30 or 40 ns. The figures below are those of the signoff run of 2026-12-24, whose logs are in build/signoff/read_column/spec/pattern/. Each cell of the recovery columns gives the change of the strobe delay and of the read current against the read from rest, and a gap recovers when both lie within 2 % and a tenth of a step.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 14 14 14 10

   * - Point
     - decode_errors
     - Worst error (steps)
     - 15 ns gap (%, steps)
     - 20 ns gap (%, steps)
     - 25 ns gap (%, steps)
     - recovery_ns
   * - typical, 0 C
     - 0
     - 0.068
     - -1.47, +0.067
     - -0.36, +0.068
     - -0.11, +0.061
     - 15
   * - typical, 27 C
     - 0
     - 0.053
     - -2.26, +0.073
     - -0.45, +0.075
     - -0.14, +0.068
     - 20
   * - typical, 85 C
     - 0
     - 0.046
     - -4.57, +0.079
     - -1.25, +0.090
     - -0.38, +0.084
     - 20
   * - slow, 0 C
     - 0
     - 0.056
     - -5.11, +0.114
     - -1.39, +0.097
     - -0.43, +0.084
     - 20
   * - slow, 27 C
     - 0
     - 0.062
     - -6.77, +0.125
     - -2.05, +0.108
     - -0.67, +0.094
     - 25
   * - slow, 85 C
     - 0
     - 0.071
     - -10.36, +0.137
     - -3.75, +0.129
     - -1.38, +0.113
     - 30
   * - fast, 0 C
     - 0
     - 0.223
     - -0.80, +0.035
     - -0.01, +0.043
     - -0.00, +0.039
     - 15
   * - fast, 27 C
     - 0
     - 0.204
     - -0.87, +0.046
     - -0.04, +0.052
     - -0.02, +0.047
     - 15
   * - fast, 85 C
     - 0
     - 0.192
     - -2.04, +0.046
     - -0.42, +0.064
     - -0.14, +0.061
     - 20

After a gap of 10 ns the strobe came 3.6 to 26.1 % early at every point, because the replica's node B, loaded by five gates of 8/4 um, is cleared through one device of 1/0.45 um and the detector fires from the charge that is left. The read current carries a further tail of v_read, about a tenth of a step at slow and 85 C even after 30 ns (+0.099 steps), so the 30 ns spacing holds there with little to spare. The pattern's reads are spaced by 30 ns, the largest recovery_ns. A copy of the bench with the reads spaced by 10 ns, run outside CI at slow and 85 C, gave 6 decode errors and a worst error of 21.5 steps.

The figure script's arithmetic was checked by hand on the read of row 1 (20 kOhm) at typical and 27 C. The enable crosses 0.6 V midway between 374.98 ns (0.84 V) and 375.02 ns (0.36 V), so at 375.00 ns. The strobe crosses 0.6 V between 401.716 ns (9.85 mV) and 401.916 ns (660.6 mV), at a fraction of 0.9069 of that interval, so at 401.898 ns, 26.898 ns after assertion. The bitline current there lies between 11.92196 and 11.92457 uA, so 11.92433 uA. The DC sweep of row 1 gives 12.24721 uA at 19 kOhm and 11.93194 uA at 20 kOhm, a step of 0.31528 uA, so the read lies (11.92433 - 11.93194) / 0.31528 = -0.0241 steps from its level. The script printed 11.9243 uA, 26.90 ns and -0.024 steps. The same current judged against 19 kOhm would lie 1.02 steps off, and the current at deassertion (11.9459 uA) would give +0.045 steps, so a level off by one or the wrong edge would show.

The read from rest in the recovery runs is the read of row 7 at 20 kOhm that the strobe bench also makes. Its strobe delay agreed with the strobe bench's strobe_ns within 0.04 to 0.09 ns (0.2 to 0.4 %) at the nine points of the same signoff run, 22.217 against 22.123 ns at fast and 0 C and 35.353 against 35.307 ns at slow and 85 C. The pattern bench takes its largest step as 200 ps and the strobe bench as 50 ps. Copies of the pattern bench run outside CI at 50, 100, 200, 500 and 1000 ps, at typical and 27 C and at slow and 85 C, gave the same recovery_ns at 50 to 500 ps (40 and 15 ns at 1000 ps), and 200 ps moved the strobe delay changes by at most 0.18 points and the current changes by at most 0.003 steps from those at 50 ps. A copy with gaps of 5, 10, 12, 14, 16, 18, 20, 25, 30 and 40 ns found the same recovery at slow and 85 C (30 ns) and 12 to 25 ns at the other points.

The pattern bench starts with the supply up, and the ramp bench (benches/ramp.sp) covers power-up. It ramps the supply of the extracted column from 0 V in 10 ns, 100 ns and 1 us, with every enable following the supply and the source of v_read at 0 V behind rvread and cvread, and takes the strobe's highest voltage up to 100 ns after the ramp. A DC sweep of the supply left the strobe under 16 mV at every supply in runs outside CI, so the rise comes from coupling through the gates and junctions on rep_readb and vdd_read while no device of the chain conducts, before the hv NMOS pull-downs of the last NOR2 turn on. The quantiser is not built, so an inverter of the chain's gates (1/0.45 um and 0.5/0.45 um) stands in for the strobe's receiver. Its switching threshold is taken in the same deck at the supply where the strobe peaks, where the receiver would run at that moment, which is also the lower and therefore the conservative choice against the threshold at the final supply. In `signoff sim signoff/read_column.toml ramp --samples 0` of 2026-12-24 the strobe rose highest in the 10 ns ramp at every point, to 0.344 V (fast, 85 C) to 0.513 V (slow, 0 C), at supplies of 0.50 to 0.71 V, where the receiver's threshold was 0.271 to 0.379 V. The headroom, ramp_headroom_v, was -0.072 to -0.134 V, so the project's own row strobe_ramp (at least 0 V) fails at all nine points, and the 100 ns and 1 us ramps fail too. At typical and 27 C the strobe peaked at 0.441 V at 0.618 V of supply against a threshold of 0.330 V there and of 0.601 V at 1.2 V. A second run of the same decks at a quarter of the largest step moved the peak by at most 0.4 mV (0.441 V at typical and 27 C, 0.513 V at slow and 0 C), and the written waveform and DC sweep, read apart, gave the printed peak and threshold. A receiver whose gates load the strobe lowered the peak to 0.423 V at typical and 27 C, still 0.082 V over its threshold, and ramps of 3 ns and 1 ns raised it to 0.483 and 0.534 V, outside CI. A receiver of the chain's gates would therefore see the strobe as high while the supply comes up, and the design must keep it lower or the quantiser must ignore it until the supply has settled.


Change review of the next release
---------------------------------

The change added the route for the unmet rows (an analysis and up to three recorded attempts each) and the plan of the next release, which replaces the stand-ins of the column by the V_READ trim DAC, a sixteen-row column, the level quantiser with the read path and the body-bias generator, with the locked limits of the DAC and of the sixteen-row column. The review looked for faults at limits, errors and mode changes, with the adapt runs of a sign-off and short ngspice probes on the extracted netlist. Every finding below covers a block or a rule that is not built yet, so most of the last column names the work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 23

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - A trim code chosen at each temperature breaks the read power when the part keeps it. At fast and 1.26 V the best code at 85 C (1.10 V, 39.9 uW) drew 42.5 uW at 0 C. A code set at 1.2 V and run at 1.26 V rises with the supply (1.12 V becomes 1.176 V, about 47.6 uW), and a termination 10 % low at bcs takes fast and 0 C to 40.84 uW at 1.05 V. The slow corner at 85 C peaks at about 1.16 V on a 1.14 V supply, which no string across vdd_read reaches.
     - serious
     - One code for each process corner, chosen at its locked supply and held at 0, 27 and 85 C with the read power within 40 uW at every temperature. The binding row read_power_dac is judged at that code, and so are the strobe margin and the trim gain. The supply crossings and the termination at both rppd corners run outside CI with the code held.
     - Partly covered. signoff/vread_dac.toml includes the DAC's locked limits, and its dac_column testbench chooses one code for each corner over 0, 27 and 85 C with the read power within 40 uW at every temperature on the column's busiest row, prints it, and judges read_power_dac, strobe_margin_dac and trim_gain_dac at it. On the DAC extracted from its layout, with the extracted column as its load, every row is met (read power 39.44 uW at fast and 0 C at the held code 12, strobe margin 16.43 % at least, trim gain 20.65 % at least). The crossings with the code held (Crossings of the read column, section "V_READ trim DAC") found what the finding foresaw: 44.55 uW at typical, 1.26 V and 0 C with code 31, and 40.84 uW at fast and 0 C with the termination 10 % low. Both stay listed in signoff/pending, since a code held from the corner's own supply cannot avoid them.
   * - D2
     - Enable, wake-up and code changes were not sequenced against reads. With v_read at 0 to 0.5 V every level read 17.59 uA at tt and 27 C, about nine steps above the 5 kOhm level, and the replica's strobe fired early on the same v_read, so nothing flagged the read. One code step moves the 20 kOhm current by 1.5 to 2.0 steps. A DAC left on draws about 16.5 uA against the standby limit of 100 nA, and the wake time grows with the load (about 166 fF a row).
     - serious
     - The code changes only while every enable is deasserted, the first row is asserted only after the wake time, and the DAC is disabled in standby, so its off current counts in standby and its wake time in the first read after standby. The README and the datasheet state both rules, and a testbench case shows the misread when the wake time is cut. read_path judges the wake time and the read power again on its real load.
     - Partly covered. off_current (3.98 nA at most) and wake_time (291.7 ns at most, with the column as the load) are met on the extracted DAC. The README and the document Design of the V_READ trim DAC state both rules, the datasheet gives the DAC's ports, codes and held codes, and tests/dac_early.test asserts row 0 two nanoseconds after the enable and shows every level read alike (17.58 to 17.69 uA against 15.95 uA settled at 5 kOhm, typical and 27 C). The read path is not planned in detail yet.
   * - D3
     - The route for rows out of reach did not match how signoff judges it. out_of_reach must name three existing files of different contents, so one record file for a row makes the row unable to run. signoff reads out_of_reach only on binding rows, so the records of a stretch row go unchecked. A [[fault]] has no out_of_reach, so while mn2_base_size is not caught, and while the rows whose reason starts with 'tool:' stand, `signoff run --release` fails.
     - serious
     - One record file for each attempt (doc/attempts/ROW/attempt-N.md), a test of the project that every unmet stretch row in signoff/pending names three records that exist and differ, and a statement beside the pending list that the fault and the 'tool:' rows block a release. The only way through for the fault is a sizing at least as good on every figure that fails the step row at the base size.
     - tests/records.test with lib/pausense/records.tcl, which requires three records that exist, are not empty and differ for every stretch row of signoff/pending and fails a row with two (records-1.2). mc_spacing and trim_gain name three records each (doc/attempts/), none of which was kept. strobe_margin_mc is met since trim-gain attempt 4 (11.76 %) and has left the list, and strobe_ramp, the project's own row without attempts, is now the listed miss records-2.strobe_ramp. The fault mn2_base_size has an analysis and three records in doc/attempts/mn2_base_size/, none kept, and stays in signoff/pending.
   * - D4
     - The rule for keeping an attempt could not see a stretch row that was already unmet. A cut of the first-stage current by 10 % for the trim gain takes the 20 kOhm spacing from 2.84 to about 2.56 sigma (first order), and a larger MN1 adds gate charge to v_read and can lower strobe_margin_mc without any row noticing.
     - serious
     - Every stretch testbench runs for every attempt, each record gives every binding and stretch row before and after, and an attempt is kept only if every binding row still holds and every stretch row stays at or above the lower of its target and its figure before the attempt.
     - Each record of doc/attempts/ gives every binding and stretch row before and after, from a whole sign-off run of the attempt. The rule refused all six attempts on mc_spacing and trim_gain of 2026-12-25. Attempt 1 of trim_gain met the trim gain (42.60 %) and the spacing (3.745 sigma) while the body gain fell to 4.64 %, and attempt 3 of trim_gain met the trim gain with every binding row but lowered the project's stretch row strobe_ramp by 0.65 mV, which the rule as worded also refuses.
   * - D5
     - The plan allowed CI twice the time of the requirements. The column alone took 1339 to 1567 s on two cores and 2114 s with the 300-sample rows (spec stage 1335 s, faults 678 s), and a sixteen-row column running every row's transients would take about four times the column's strobe cost.
     - serious
     - CI ends within 60 minutes on two cores, and each new block is budgeted in core-seconds before it is added. ngspice's KLU solver runs every simulation of the sign-off and of pausense. read_column16 runs its transients on its end rows only, backed by one full-row run outside CI, and its mismatch rows read row 15, the far end.
     - The [spice] options of signoff/read_column.toml and the decks of pausense select KLU. With them `.ci/run` on a clean clone of commit 3a7d7ff took 1011 s on two cores (`taskset -c 0,1`, 2026-12-24), of which signoff's spec stage took 589 s and its faults 312 s, against 2114 s before. Each block of the next release times CI again in its own issue.

Checked and not found faulty: the locked limits of read_column16 equal those of the column with the cell and the far row renamed, and the DAC's rows validate with `signoff validate`. Both were run again here on the copied limits on 2026-12-24 (`signoff validate` on each file, and a comparison of the two limits files with the cell's name replaced, which left only the header, the pattern's wording of sixteen rows and the rows that measure the read stage itself).

Change review of the body-bias generator, the sizing acceptance and the keep rule
---------------------------------------------------------------------------------

The change moved the body-bias generator ahead of the sixteen-row column and planned it as a switched-capacitor inverter with a held code per corner, made the acceptance of pausense size judge every row of the schematic column before it writes, and narrowed the rule for keeping an attempt to the binding rows and the stretch rows of the locked limits. The reviewer's cases were schematic ngspice runs of the generator's feasibility circuit and of one MN2 behind the termination. Finding D6 came from the review of the landed attempts at the same turn.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 23

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D6
     - The rule for keeping an attempt refused trim-gain attempt 3 (V_READ 1.01 V, replica sized again), which held every binding row, met trim_gain (26.83 %) and strobe_margin_mc (11.76 %) and raised strobe_margin from 11.98 to 14.78 %, because the project's own stretch row strobe_ramp, unmet at -0.134 V against an inverter that stands in for the quantiser, fell by 0.65 mV.
     - serious
     - The rule counts every binding row and the stretch rows of the locked limits, and each record reports the project's own stretch rows without their deciding.
     - Trim-gain attempt 4 (doc/attempts/trim_gain/attempt-4.md), the sizing that `make size` now writes, signed again with its replica; see that record for every row before and after.
   * - E1
     - A read moves the held body by 5 to 7 mV. With the body held on a 4 pF tank, node B rising to 0.9 V puts about 25 fC of MN2's depletion charge into the body, and the read current 50 ns later is 57 to 82 nA off a copy on an ideal source, twice that with the replica's MN2, against read_error's 18 nA. A tank alone would need about 40 pF.
     - serious
     - A compensation capacitor of about 20 fF from each row's enable and the replica's to the body, sized by pausense bias against read_error, and the column signed again with it.
     - Not covered yet: the row read_error and a fault that removes the compensation capacitors come with the issues "body_bias, part 1: sizing, schematic and benches of the body-bias generator" and "body_bias, part 2: layout, faults and crossings of the body-bias generator". The generator stands in signoff/pending as body_bias:* and pausense:tool:bias.
   * - E2
     - The driver-rail fault passes once the tank is large: with the drivers' low rail joined to the body, 10 pF flying and a 40 pF tank, the ripple, the deepest code and code 0 all stay inside their limits, and read_error is judged against the generator's own settled body.
     - serious
     - E1's compensation keeps the tank small, and the row body_accuracy holds the settled body within 2 mV of minus its tap at every code.
     - Not covered yet: body_accuracy and the driver-rail fault come with the two body_bias issues named under E1.
   * - E3
     - The column's rows with the generator had no bench that CI can afford. A switched-capacitor circuit has no DC answer, and min_step_bias and step_sign_bias as transients need 1,152 reads, about 3,900 core-seconds.
     - serious
     - Each point is one deck that settles the generator at the held code in a transient and then sweeps the column in DC with the body at the settled voltage, and read_error bounds the difference by a transient of the column with the generator running.
     - Not covered yet: the bias_column bench and the CI time of the generator come with the issue "body_bias, part 1: sizing, schematic and benches of the body-bias generator".
   * - E4
     - A read soon after a code change reads the old body: a change from code 6 to 7 (50 mV) moves the 5 kOhm current by 498 nA, about 2.8 steps, and settling to 1.5 mV takes about 3 us, while wake_time's 2 mV was looser than the plan's 1.5 mV.
     - moderate
     - A code change is treated as an enable, and wake_time is the slower of an enable and a one-code change, to within 1.5 mV.
     - Not covered yet: the row wake_time of the body_bias limits comes with the issue "body_bias, part 1: sizing, schematic and benches of the body-bias generator".
   * - E5
     - The acceptance of pausense size could refuse the signed sizing and choose a worse one. A floor at the signed sizing's own spacing refuses it about half the time, since a 300-sample sigma is good to about 4.1 %, and the fixed seed repeats the refusal. A stretch row already met was floored only at its target, so a sizing at 10 % body gain and 400 um2 could win on step against the signed 18.55 % and 284.8 um2.
     - moderate
     - The spacing target is an objective and not a filter, and the committed sizing is judged by the same acceptance as a candidate and gives way only to a candidate at least as good on every stretch row. The reviewer's proposal to keep strobe_ramp in the keep rule with a tolerance was not taken, because the signed column misses that row by 134 mV against a stand-in receiver and the quantiser's own rows will judge the power-up strobe.
     - tests/choice.test (choice-6.1 to choice-6.11: the spacing-best outside the read window, a body gain under 10 %, unequal stretch counts in both orders, no candidate at the spacing target, the committed sizing against a larger step with a lower body gain and against a candidate at least as good on every row) and search-8.6 of tests/search.test. The run of `make size` recorded in doc/sizing.md judged the committed sizing beside 15 candidates.

Faults found after sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 23

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Slow transistors, low rppd, 1.26 V: strobe margin 3.3 % (0 C).
     - serious
     - Three chain stages; pausense strobe judges both rppd crossings at both supply ends.
     - signoff/read_column_crossings.toml and its fault chain_one_stage.
   * - F2
     - Reads soon after a code change or at the lowest codes fail; the Verilog-A view misses extracted rows.
     - moderate
     - Rules and the view's limits stated.
     - README, Design of the V_READ trim DAC, Views of the read column, datasheet.
