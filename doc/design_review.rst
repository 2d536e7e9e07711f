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
     - Not covered yet. The strobe bench, the replica_reference_shorted fault and a test of the rejection rule in pausense strobe will cover it.
   * - R2
     - A pocket drawn without its NWell ring still extracts with a separate body in Magic, also after a GDS round trip, and the kit's DRC has no rule that requires the ring.
     - serious
     - The project's ring-closure check is the layout check that must fail. The kit's KLayout LVS deck, which merges an open pocket into the substrate, runs on every cell. The fault against signoff's lvs stays listed with a 'tool:' reason.
     - Not covered yet. The ring-closure rule tests and the guard_ring_removed and guard_ring_removed_lvs faults will cover it.
   * - R3
     - With every enable deasserted and v_read at 0 V, MP1's leakage raised node B to 1.25 V at ff and 85 C. Each row's MN2 then drew 15.8 uA, and the replica's strobe rose without a read.
     - serious
     - The row driver puts vdd_read on MN1's gate while its row is deasserted and v_read while it is asserted. The strobe is held low while rep_readb is deasserted. The standby bench runs with v_read at its bias and at 0 V and reports the larger current.
     - Standby is covered by the row driver and the standby bench (benches/standby.sp, v_read at its bias and at 0 V). The strobe held low is not covered yet, and the pattern bench will cover it.
   * - R4
     - At tt and 27 C the document's final first stage had its largest step at V_READ 0.70 V. There the step did not grow with MN1's width at MP1 0.5/0.5 (55.9, 114.1 and 88.0 nA at 1, 2 and 4 um), although the trend as the requirements word it held.
     - serious
     - The trend is judged as worded (MP1 1/0.5 with MN1 4/0.5 against the base sizing), the growth at every MP1 width is reported beside it, and V_READ is searched in 10 mV steps.
     - Not covered yet. pausense trends and its test will cover it.
   * - R5
     - With the bitline at 0.4 V behind 10 kOhm, MN2 at 20 kOhm was saturated at ss and 0 C (V_DS 0.331 V against the model's V_DSAT of 0.303 V), while the square law showed 60 to 92 mV to spare.
     - moderate
     - The termination is 0.3 V (V_DS 0.235 V, 68 mV to spare at ss and 0 C). The model gets a fitted slope factor for V_DSAT, and the candidates' ngspice runs judge the linear region from the model's own V_DSAT at every corner.
     - The 0.3 V termination is in the specification (vbl). Its test is not covered yet, and the ngspice check of pausense size with a model test at that point will cover it.
   * - R6
     - The strobe chain was to be sized before extraction, and nothing tracked the bitline pole. At tt and 27 C, 1, 20 and 100 fF of bitline wire gave settling times of 4.51, 4.84 and 7.52 ns, while the replica did not change.
     - moderate
     - pausense strobe sizes the chain on the extracted column.
     - Not covered yet. The strobe bench on the extracted column will cover it.
   * - R7
     - The worst-corner step fell from 107 nA at V_READ 1.1 V to 15.8 nA at 1.15 V (ss, 0 C, 1.14 V, 0.4 V termination), because node B at 20 kOhm approached MN2's threshold and MN1 left saturation.
     - moderate
     - The sizing constrains MN1 to saturation and node B at 20 kOhm to stay above MN2's threshold with margin, and ranks candidates on the worst step over V_READ plus and minus the trim span.
     - Not covered yet. A sizing test at that edge will cover it.
   * - R8
     - MN2 at the base size of 0.5/0.5 gave a step of 99.3 nA at ss and 85 C against 99.6 nA at 2/2, so the step row misses the fault. The 5 kOhm current moved by about 4.6 steps.
     - moderate
     - None for the step row, because the design is not weakened to catch a fault. The entry stays as a listed miss with its figures, and a second entry checks the same change against the level currents of the Verilog-A model.
     - Not covered yet. The mn2_base_size and mn2_base_size_model faults will cover it.
   * - R9
     - The sizing tool accepted a single level, a supply of 0 V or 12 V, an empty corner list, rbl of 0 or less and vbl at or above the supply. A bisection with no root returned an edge of its bracket.
     - moderate
     - Each input is rejected with a message that names the entry, and nothing is written. A bisection without a sign change is an error.
     - Not covered yet. One failing test for each case will cover it.
   * - R10
     - Over 40 seeds at tt the adjacent-step spacing was 1.07 sigma of the 5 kOhm read-current mismatch with MN2 2/2, 1.74 with 4/4 and 2.29 with 8/8, against the 3-sigma stretch row. An 8/8 gate adds about 300 fF to node B and raises the recovery to 17 ns.
     - moderate
     - None at these sizes, because MP1 and MN1 set the floor. pausense reports the Pelgrom sigma (7 mV um for the hv NMOS, 4.5 mV um for the hv PMOS) with every candidate, the trade is settled before layout, and the recovery is stated from the slowest corner.
     - Not covered yet. The mc rows and the pattern bench will cover it.
   * - R11
     - MN1 at v_read gives about 3 uA at ss and 0 C, so node B took 7.6 to 10.3 ns to fall after a read instead of 7 ns.
     - moderate
     - The row driver turns MN1 fully on while its row is deasserted.
     - Not covered yet. The recovery figure of the pattern bench will cover it.

Cases from a second reading
---------------------------

Three more cases came from a second reading of the plan, where nothing was simulated. Each was run as a short schematic transient of one block with the kit's cornerMOShv models in ngspice-45. The decks are in benches/review/ and include the netlists that cells/netlist.tcl writes from the probe sizing. The bitline is terminated by 0.3 V behind 10 kOhm and MN2's body is at 0 V in every run. Times are taken from the enable crossing half the supply. A step is the read-current difference between the 19 kOhm and 20 kOhm levels at the same corner, and a settled current is the operating point with the row asserted.

Each deck prints its figures and writes no files. The kit's start-up file loads the PSP model and must sit in the folder that ngspice runs in, for example:

.. code-block:: sh

   cd benches/review
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b kickback.sp

recovery.sp and bitline.sp run the same way.

v_read kickback
~~~~~~~~~~~~~~~

While a row is deasserted, the row driver holds MN1's gate at vdd_read. Asserting the row connects that gate to v_read and dumps its charge there. kickback.sp runs cells/row_driver.spice with cells/read_stage.spice at mos_tt, 27 C and 1.2 V, with the level at 20 kOhm and v_read either ideal or fed from 0.9 V through 20 kOhm with 0.5 pF to ground. The alternative, with MN1's gate tied to v_read and node B cleared by an NMOS of 1/0.45 um gated by v_readb, is a study netlist in the deck only. The settled read current is 8.60 uA, the step 112.7 nA, and the read current moves by 0.188 steps for each mV on v_read. Errors in the table are the read current less its settled value, in steps.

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

Recovery is the shortest deasserted time after which the next strobe delay and read current match those from rest. Every stage of the strobe chain is reset from rep_readb, and reads in the pattern bench are spaced by recovery_ns. The replica is not built, so recovery.sp runs the node B of a real row (cells/row_driver.spice with cells/read_stage.spice) at mos_ss, 0 C and 1.14 V. Each row is held asserted for 40 ns, which leaves node B within 1 uV of its operating point, and then deasserted. Three more MN2 devices, wired as gate load, give node B four MN2 gates as a stand-in for the replica's extra load. MN2's threshold from the model at the asserted operating point is 0.653 V, and the step is 84.8 nA.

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
     - 1.27
     - 3.03
   * - One MN2 gate (a row)
     - 20 kOhm
     - 1.044
     - 1.18
     - 2.96
   * - Four MN2 gates
     - 5 kOhm
     - 1.089
     - 3.10
     - 6.60
   * - Four MN2 gates
     - 20 kOhm
     - 1.044
     - 2.82
     - 6.33

With the row driver, node B of a row falls below MN2's threshold in 1.2 to 1.3 ns at this corner. Four MN2 gates take 2.1 to 2.2 times as long as a row to a quiet bitline and 2.4 times as long to the threshold.

Bitline capacitance
~~~~~~~~~~~~~~~~~~~

bitline.sp runs cells/read_column.spice with row 0 asserted at 20 kOhm and rows 1 to 7 deasserted, so the bitline carries seven deselected MN2 drains. A capacitor from bl to ground is added, and the settling time of the read current to half a step is measured at two corners. The settled current and step are 8.60 uA and 112.7 nA at mos_tt, 27 C and 1.2 V, and 11.27 uA and 146.9 nA at mos_ff, 0 C and 1.26 V.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Bitline capacitor
     - mos_tt, 27 C, 1.2 V (ns)
     - mos_ff, 0 C, 1.26 V (ns)
   * - 0
     - 5.46
     - 4.81
   * - 20 fF
     - 5.73 (+4.9 %)
     - 5.06 (+5.2 %)
   * - 100 fF
     - 7.83 (+43 %)
     - 6.96 (+45 %)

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
     - kickback.sp, tt, 27 C. The case holds. v_read jumps 15 mV, returns within 1 mV after 31 ns, and the 20 kOhm level settles to half a step in 22.4 ns instead of 5.4 ns. With the alternative the jump is 3.5 mV and the settling 6.0 ns.
     - The v_read source is part of the read path. The strobe and pattern benches drive v_read through the output resistance and capacitance of its source, with the replica asserted on the same node. Either the source resistance stays low enough that Q R / T remains a small fraction of a step (about 0.6 kOhm for a tenth of a step with the replica at a 20 ns period), or the alternative replaces the row driver and then passes the standby bench and a recovery run of its own.
     - still open
   * - Replica recovery
     - recovery.sp, ss, 0 C, 1.14 V. The case holds for what can be run now. A row's read current falls below a tenth of a step 3.0 ns after deassertion, and with four MN2 gates on node B it takes 6.3 to 6.6 ns.
     - The pattern bench measures recovery_ns on the replica with its final node B load and chain, at the slowest corner, and not on a row. The chain is reset from rep_readb, and the pattern bench spaces its reads by recovery_ns.
     - not built yet
   * - Bitline capacitance
     - bitline.sp, tt at 27 C and ff at 0 C. The case holds. 20 fF lengthens the settling by about 5 % and 100 fF by 43 to 45 % at both corners, and the replica sees neither.
     - Bitline capacitance that the strobe was not sized with comes straight out of the margin, and 20 fF takes about half of the specification's 10 %. pausense strobe sizes on the extracted column (R6), which covers the wiring. The termination model has no capacitance, so the strobe bench and pausense strobe must also load bl with a stated maximum input capacitance of the quantiser, which the port table and the datasheet then give.
     - not built yet
