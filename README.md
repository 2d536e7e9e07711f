# pausense

pausense sizes and signs off the read path of a 4-bit resistive synaptic memory on IHP SG13G2. The cell is the current-controlled 3T1R read stage of "Enhanced Read Resolution in Reconfigurable Memristive Synapses for Spiking Neural Networks" (section "Current-Controlled Memristive Synapse"), built from thick-oxide sg13_hv_pmos and sg13_hv_nmos devices.

## Design

MP1 connects vdd_read to node A while the row enable v_readb is asserted (low). The stored resistance, one of 16 levels from 5 to 20 kOhm, lies between node A (pin mem_a) and node B (pin mem_b). MN1 sinks the first-stage current from node B with its gate at v_read. MN2 has its gate on node B, its source on vss and its drain on the bitline bl, and it sits in an isolated p-well pocket (nBuLay under the pocket, an NWell guard ring tied to vdd_read) whose body is the separate terminal body. A larger resistance lowers node B, so the bitline current falls by one step for each 1 kOhm level.

MN1's gate is tied to v_read in every row. Each row has a row driver of two sg13_hv_nmos devices. The clear device, from node B to vss with its gate on the row enable, holds node B at vss while the row is deasserted and is off while it is read. A deasserted row therefore has MP1 off, nodes A and B at vss and MN2 off, whatever v_read is, also at power-up with v_read at 0 V. The compensation device has its gate on v_read and its source and drain on the row enable, at MN1's length and about a third of MN1's width. MN1 moves from zero V_DS to saturation as the row is asserted, so part of its channel charge leaves v_read, and the channel of the compensation device, which forms as the enable falls, takes up that charge. The column read_column holds eight rows on one bitline and a replica column that times the strobe.

The replica is a read stage with its own row driver on rep_readb, whose resistance is a kit rppd of 20 kOhm (0.5 by 39.11 um, bar 0), the slowest level. Its MN2 has drain and source on vss and only loads node B. Node B also carries the gate load, sg13_hv_pmos devices of 8/4 um with source, drain and well on vdd_read, so that the rppd times this load carries most of the strobe delay. A detector inverter on node B and a NOR2 with rep_readb give det, and a chain of strobe_delay stages (a NAND2 with rep_read, then a NOR2 with rep_readb) adds the guard band and drives strobe. Every gate of the path is reset by rep_readb, so strobe is low while rep_readb is deasserted and the chain holds no state from the previous read. A read asserts one row enable and rep_readb together, the quantiser samples bl on the rising strobe, and both enables are deasserted. Both enables must then stay deasserted for at least 30 ns before the next read, the largest recovery time over the corners of the specification (slow, 85 C). The replica's node B is cleared through the row driver's 1/0.45 um device under five gate loads, and a read that starts earlier gets an early strobe. The rppd follows the kit's resistor corners (bcs and wcs), while the stored resistance does not, so the guard band covers the fast rppd.

| port | direction | function |
|---|---|---|
| vdd_read | supply | read supply, 1.2 V +/- 5 % |
| vss | ground | |
| v_read | analog input | MN1 gate bias of every row (1.01 V at the present sizing), fed from its bias source through 20 kOhm (rvread) with 0.5 pF from the pin to vss (cvread) |
| v_readb0 to v_readb7 | input | row enables, active low |
| rep_readb | input | replica enable, active low, asserted together with the row enable |
| mem_a0 to mem_a7, mem_b0 to mem_b7 | analog | the two pins of each row's stored resistance |
| bl | analog output | bitline, terminated by the quantiser input (0.3 V behind 10 kOhm in every testbench) and loaded by at most 100 fF (cbl) |
| body | analog input | MN2 body of every row and of the replica, 0 V unless trimmed |
| strobe | output | rises when the read row's current has settled, low while rep_readb is deasserted |

The source of v_read and the bitline load are parameters of every corner of the specification. The DC testbenches draw no current through rvread and leave both out.

The sizing of the read stage and row driver in design/sizing.tcl is written by `pausense size` (MP1 4/0.5 um, MN1 6/6 um, MN2 8/4 um, V_READ 1.01 V, clear device 1/0.45 um, compensation device 2.28/6 um), and doc/sizing.md gives the corrections, batches, refinement, acceptance on the column and mismatch runs of the search that chose it. The replica and the chain in design/replica.tcl (6 load devices of 8/4 um, one chain stage) are written by `pausense strobe`. Every reader of the sizing (pausense netlist and strobe, the layout scripts) takes both files.

## Views

| view | file | checked by |
|---|---|---|
| xschem symbol | views/read_column.sym, placed by the testbench views/read_column_tb.sch | `make symbol` |
| LEF | views/read_column.lef, written by `make lef` | signoff's lef and rebuilt checks |
| Verilog-A | views/read_stage.va with views/read_stage_coefficients.va, compiled by OpenVAF | `make model-check` |
| datasheet | doc/datasheet.md with its plots in doc/datasheet/, written by `make datasheet` from a signoff run | tests/datasheet.test |

The symbol's pins are listed in the port order of the schematic's subcircuit. `make symbol` netlists the testbench with xschem and the kit's xschemrc into build/views and requires that the call of read_column names the ports of cells/read_column.spice in the same order and that the symbol's pin names follow the same order. The check creates ~/.xschem before it runs xschem, because xschem needs that folder and CI runs with an empty HOME. The testbench holds its sources in a code block and reads the cells from cells/, so its netlist runs in ngspice from build/views beside the kit's .spiceinit (row 0 at 5 kOhm, typical corner, 15.87 uA).

The LEF is written by Magic (`lef write -hide`, layout/lef.tcl) from the built column. Every pin is the labelled piece of metal of its net, on the layer of the label, and every drawn layer is covered by obstructions over the whole cell except around the pins. Pin directions and uses follow the port table (vdd_read power, vss ground, the analog ports analog). signoff's lef check judges the size (30.66 by 166.19 um), that each of the 31 pins lies on metal of its own net and that no metal lies outside a pin or an obstruction, and the rebuilt check requires the committed LEF to equal the one built from the present layout. Both passed in `signoff run signoff/read_column.toml --only lef,rebuilt` on 2026-12-24. Neither judges the antenna areas that Magic writes, the pin directions and uses, nor whether a router can reach a pin through the obstructions.

The Verilog-A model gives the bitline current of one read stage behind the locked termination (0.3 V behind 10 kOhm), as a current from bl to vss. Its terminals are bl, vss, vdd_read, v_read and body, which it only senses, and its parameters are the stored resistance r_mem and the corner (0 typical, 1 slow, 2 fast). The current at the corner's own supply, the nominal V_READ and zero body bias is a polynomial of degree 4 in the resistance, (R - 12.5 kOhm) / 7.5 kOhm. The gains to V_READ and to the body bias, each with a square term, and to the supply are polynomials of degree 2 in the same variable. Every coefficient is a quadratic in the temperature through 0, 27 and 85 C. `pausense verilog` (`make verilog`) runs the levels bench on the schematic of cells/ at every locked corner and temperature, and again with V_READ 50 mV up and down, the supply 24 mV up and the body 100 mV up and down, and writes the coefficients of row 0 to views/read_stage_coefficients.va, which the model includes. The fit took 54 ngspice runs and 73 core-seconds (`make verilog` under `taskset -c 6,7`, 2026-12-24).

`make model-check` compiles the model with OpenVAF and runs it in ngspice beside the levels bench on the schematic at the three corners and 0, 27 and 85 C. Every level of every row must lie within a quarter of the smallest step of the bench at the same point. On the committed sizing (`make model-check`, 2026-12-24) the worst error was 0.007 steps (slow, 27 C, row 1, 6 kOhm). `tclsh lib/pausense/views.tcl model build/views/read_stage.osdi INPUT OFFSET` runs the same comparison with one input (v_read, vdd or vbody) moved by the offset in the bench and the model alike, and CI does not run it. At the edges of the fitted span it gave a worst error over the nine points of 0.081 steps at V_READ 50 mV up, 0.052 steps at 50 mV down, 0.024 steps at +0.1 V and 0.029 steps at -0.1 V of body bias. Outside the span the error grows quickly, to 0.242 steps at V_READ 60 mV down and to 0.355 and 0.284 steps at +0.2 and -0.2 V of body bias (all at slow or fast and 0 C, 2026-12-24). The model holds only behind the locked termination, because the bitline voltage is not one of its inputs.

The model warns when V_READ or the body bias leaves the span of its fit, V_READ within 50 mV of the nominal (0.97 to 1.07 V) and the body from -0.1 to +0.1 V. The generator derives the span from its steps and writes it into the coefficients (vread_low, vread_high, body_low, body_high), so the span follows a refit. ngspice prints the warning with the instance name, for example `OSDI(debug) nstage0: read_stage: body bias of 0.2 V lies outside the fitted span of -0.1 to 0.1 V`. It is printed once for each instance when its input enters the region outside, in an operating point, a DC sweep or a transient, and again only after the input has come back into the span and left it once more. ngspice keeps no variable of the model from one evaluation to the next, so two internal flag nodes for each input carry that state. The warning comes at the second Newton iteration outside, and no input is judged while source stepping scales the sources, because both the first iteration after a step and the scaled sources would otherwise give a false warning. The supply is not judged. tests/verilog.test compiles the model and requires, at typical and 27 C, no warning 5 mV inside each bound and one warning 5 mV outside each bound, one warning for a DC sweep of V_READ across the upper bound, two for a transient that takes the body out of the span twice, and none under forced source stepping at the nominal point.

The model was checked by hand at 10 kOhm, typical and 27 C, where only the constant temperature terms count. With x = -1/3 the level terms give 14.12673 + 0.64804 - 0.02335 + 0.00050 - 0.00003 = 14.75190 uA. The compiled model gave 14.75190 uA in ngspice and the levels bench 14.75163 uA. A resistance term of the opposite sign would give 13.456 uA. The test verilog-5.1 repeats the hand calculation from the committed coefficients and requires the compiled model within 0.01 %.

The datasheet, doc/datasheet.md with four SVG plots in doc/datasheet/, is generated. `make test` writes it into build/datasheet after `make signoff` (target datasheet-build), so CI fails when the datasheet cannot be written and leaves the committed copy as it is, and `make datasheet REPORT=PATH` takes the report of another run. `pausense datasheet` takes the rows, their worst figures, places and status from the spec check of the report, and it judges nothing anew. The per-point figures of its tables and plots come from the files that signoff leaves beside the report (spec/values.csv, the levels.dat of each levels run, the run.log of each strobe run and the post log of each mismatch sample). A missing or unreadable file, a report without its spec check, a figure that is not a number, an item that cannot be parsed and a count of mismatch samples other than the report's stop it with a message and exit 1, and the old datasheet is kept. The datasheet names its run by the verdict and a digest of the report's inputs. The committed copy was written by `make datasheet` from the report of a .ci/run sign-off on 2026-12-24 (verdict OPEN), and CI writes its own from its run into build/datasheet. That took 0.2 s on one core, and tests/datasheet.test took 2.7 s.

The mean and the least and greatest offsets of the mismatch table are the only figures that the generator computes. tests/datasheet.test compares them on its fixture with the same figures computed apart with Python's statistics module, and on the sign-off run above the generator's mean at 5 kOhm (15846.5 nA) equals the statistics module's mean of the same 300 samples (15846.48 nA), whose standard deviation is signoff's mc_sigma_5k (37.48283 nA).

## pausense

pausense is the sizing tool, a Tcl program run as `bin/pausense COMMAND`. It reads the specification spec/read_path.tcl unless another is named. A specification holds one entry a line, a name followed by plain numbers in ohm, V, uW, C and um2, and lines starting with # are comments. Nothing of it is run as Tcl, so braces, variables and brackets are refused. A short specification reads:

    # eight levels from 5 to 12 kOhm, typical corner at 27 C only
    levels 5000 6000 7000 8000 9000 10000 11000 12000
    supply 1.2
    budget 40
    termination 0.3 10000
    corners typical
    temperatures 27
    spacing 3
    area 400
    trim 0.05

Every command checks its arguments, the specification and the machine before any work. A missing, unknown, repeated or malformed entry, a value outside its range, an unset PDK_ROOT or PYTHON_EXE (pausense strobe) and a missing tool (ngspice, magic, signoff, nproc) each stop the command with a message that names the file and line, the entry, the variable or the tool. The command then exits with 1 and leaves every file as it was, and a usage error exits with 2. The files of one command are written to a temporary folder beside their targets and moved only when all are written, so a failed run leaves the old set whole.

| command | what it does | writes |
|---|---|---|
| pausense fit | ngspice DC sweeps of single sg13_hv_nmos and sg13_hv_pmos devices at every corner and temperature, fitted to the square law with channel-length modulation, body effect and a slope factor for V_DSAT, and the Pelgrom coefficients from 40 fixed-seed mismatch samples | model/params.tcl |
| pausense size | square-law sweep of MP1's width, MN1's and MN2's width and length and V_READ under the constraints below, then batches of candidates and a refinement in ngspice, and an acceptance that judges every candidate against the rows of the specification on the schematic column, with mismatch runs of the column | design/sizing.tcl, doc/sizing.md |
| pausense trends | the two sizing sweeps of the reference document, by the equations and in ngspice, with the termination and with an ideal clamp | doc/trends.md |
| pausense strobe | layout and extraction (signoff extract, with wire resistance) of the column at a count of replica load devices and chain stages, then benches/strobe.sp on the extracted column at every corner and temperature and at the two crossings of transistors against the rppd, and the same with the rppd shorted | design/replica.tcl, doc/strobe.md |
| pausense verilog | the levels bench on the schematic at every locked corner and temperature, with V_READ, the supply and the body bias stepped, fitted to the read stage's Verilog-A model | views/read_stage_coefficients.va |
| pausense netlist | the schematics of every cell from design/sizing.tcl and design/replica.tcl, or from another sizing into another folder, in SPICE and in the CDL that the kit's KLayout LVS deck reads | cells/*.spice, cells/*.cdl, cells/bias.spice |
| pausense datasheet | the datasheet of the column from the report of a signoff run (build/signoff/read_column/report.json unless another is named) and the bench runs beside it, with the sizing, the locked corners, the LEF and the pending list | doc/datasheet.md, doc/datasheet/*.svg |

| entry of the specification | default | meaning |
|---|---|---|
| levels | 5000 to 20000 in steps of 1000 | stored levels, ohm, at least two, increasing, 100 ohm to 10 Mohm |
| supply | 1.2 | read supply, V, 0.5 to 3.6 |
| budget | 40 | read power of both stages at the lowest level, uW |
| termination | 0.3 10000 | vbl (V, between 0 and the supply) behind rbl (ohm) |
| corners | typical slow fast | tt at the supply, ss at 0.95 times it, ff at 1.05 times it |
| temperatures | 0 27 85 | C |
| spacing | 3 | smallest step over the read-current mismatch sigma at the lowest and the highest level |
| area | 400 | bounding box of the read stage, um2 |
| trim | 0.05 | V_READ trim span, V |

A point of the sweep must hold at every corner and temperature: the read power within the budget, MN1 saturated with 50 mV to spare, node B at the highest level 100 mV above MN2's threshold, MN2 linear with 50 mV to spare, and the stage drawable within the area. Points are ranked by the smallest step at the worst corner and temperature, taken over V_READ and V_READ plus and minus the trim span, and area breaks ties. The predicted mismatch spacing at the typical corner must reach the target plus two standard errors of a 300-sample sigma (3.245 for a target of 3). In the ngspice runs MN1's saturation and MN2's linear region are judged from the kit model's own V_DSAT. The compensation device is sized at MN1's length and 0.38 times MN1's width (doc/design_review.rst, kickback study).

Every point of the sweep keeps its numbers, and the constraints are applied afterwards, so that corrections filter the same points again. The search is bounded by 856 stage runs (one stage at one corner and temperature over every level), a three-hundredth of the brute-force grid of the benchmark, and a candidate costs 27 of them (nine points at V_READ and V_READ plus and minus the trim span). The first batch is simulated with the model as fitted. From its candidates pausense fits the least offsets of MN1's and MN2's spare (the kit's V_DSAT against the model's), the greatest ratio of read power and the least ratio of the typical step (ngspice over model), and filters and ranks again. A batch holds at most five candidates, one of each MN1 and MN2 geometry. Batches go on while the best ngspice objective grows by more than 1 % and the count allows, and the best is then refined at V_READ plus and minus 10 and 20 mV and one step of MN2's width, length or both either way.

Every candidate that holds in ngspice is then judged on the schematic column of eight rows before anything is written, together with the committed sizing where design/sizing.tcl was written by pausense size from the same specification (its first line says so). The netlist generator writes each candidate's cells with the replica of design/replica.tcl into a run folder of its own. At the nine points of the specification, each with the rppd section, v_read source and bitline load of the locked corner of the same name, the levels testbench gives the smallest step over the eight rows, the sign of the steps and the read power, the strobe testbench reads row 7 at 20 kOhm, and the adapt testbench gives the trim gain at the candidate's own V_READ and the body gain. The standby testbench runs at the highest temperature, and the stage area is that of the layout code. A candidate is refused when it misses min_step, step_sign or standby_current, when its read power exceeds the specification's budget, when the later of the 20 kOhm level's settling to half a step and its strobe comes after the pattern testbench's read of 45 ns, or when trim_gain, body_gain or stage_area falls past the lower of its target and the committed sizing's figure (the target alone where no sizing is committed). A run of the column that fails refuses its candidate. An accepted committed sizing gives way only to a candidate at least as good on each of those three stretch rows. The rest are ranked by the stretch rows whose targets they meet, then by the larger smallest step.

The first two of that ranking get a mismatch run, the second replaced by the committed sizing where it is not among them. A run holds 300 fixed-seed samples of the column at typical and 27 C, each one ngspice run of the levels testbench (benches/levels.sp) with the kit's mismatch sections and a seed of its own, 101 to 400. The deck reads mos_tt_mismatch of cornerMOShv.lib with mm_ok=1 and res_typ of cornerRES.lib for the replica's rppd; the column holds no low-voltage device, so cornerMOSlv.lib is not read. benches/levels.tcl gives the smallest step of each sample over the eight rows and row 0's read current at 5 and 20 kOhm, and the mean smallest step over the sigma of row 0's current is the spacing at each end. Where it reaches 3.245 at both ends, the target of 3 plus two standard errors of a 300-sample sigma, it counts as one more stretch row met (mc_spacing), and the better of the two by the same ranking is written. The spacing refuses no candidate: where neither reaches it, pausense size writes the better one and prints the spacing that it reached. A missing or unreadable levels.dat of any sample stops the search. The runs of the column and the mismatch runs are counted apart from the stage runs. doc/sizing.md gives every judged candidate with its figures and verdict, the floors, and each mismatch run with both sigmas and spacings, the row that holds the smallest step in the most samples and the core-seconds of its ngspice runs.

In the run of `make size` on the default specification recorded in doc/sizing.md (2026-12-25), 7 of the 16 candidates judged held every row. The committed sizing at V_READ 1.02 V met two stretch rows (trim gain 19.45 % under its target), and the same devices at 1.01 V met three (trim gain 26.83 %, body gain 19.90 %, area 284.8 um2), so the tool wrote 1.01 V. Neither reached the spacing: 2.982 sigma at 20 kOhm at 1.01 V and 3.018 at 1.02 V. Candidates at 0.99 and 1.00 V were also at least as good on the three stretch rows, with smaller steps. MN2 6/3 at 1.01 V, which met three stretch rows, lowered the body gain to 18.28 % and did not replace the committed sizing, and every candidate with MN2 8/6 fell under a body gain of 10 %.

The acceptance's figures were compared once with signoff's own testbenches on the same schematic. `signoff sim signoff/read_column.toml adapt strobe levels standby --schematic --samples 0` at the written sizing (2026-12-25, run in the project's root on commit 9a29fbd's design) gave a smallest step of 174.97 nA (fast, 85 C), a read power of 37.494 uW (fast, 0 C), a standby current of 0.3851 nA (fast, 85 C), a latest strobe of 34.314 ns at slow and 85 C with settling at 20.68 ns, a trim gain of 26.826 % (fast, 0 C) and a body gain of 19.895 % (slow, 0 C), against 175.0 nA, 37.49 uW, 0.385 nA, 34.31 ns, 26.83 % and 19.90 % in the acceptance's row of the same sizing (doc/sizing.md), equal to every printed digit. The strobe testbench of the acceptance reads row 7 only, and signoff's, which reads more rows, printed the same strobe_ns.

`tclsh benches/sizing/acceptance.tcl` runs the mismatch run alone on design/sizing.tcl or on another sizing, and a second argument sets another first seed. At the sizing signed before (V_READ 1.02 V) it gave a mean smallest step of 206.61 nA and sigmas of 35.51 nA at 5 kOhm and 68.46 nA at 20 kOhm, so spacings of 5.818 and 3.018. Row 7 held the smallest step in 48 of the 300 samples, more than any other row. The run took 288 core-seconds and 148 s under `taskset -c 0,7` with PAUSENSE_JOBS=2 (2026-12-25). The former acceptance of pausense size took the spacing floor as a filter and refused that sizing, so `make size` wrote MN1 8/6, MN2 8/6 and V_READ 0.93 V, which failed read_pattern in the sign-off (doc/attempts/mc_spacing/attempt-1.md). The acceptance above replaced it.

The column figure was compared once with the sign-off's own levels testbench, at the sizing signed before (V_READ 1.02 V). `signoff sim signoff/read_column.toml levels --schematic --corner typical` (2026-12-25) gave 206.6528 nA for mc_step_mean, 36.83702 nA for mc_sigma_5k and 69.64704 nA for mc_sigma_20k over its 300 samples, and its deck of sample N sets seed N. The acceptance with seeds 1 to 300 (`tclsh benches/sizing/acceptance.tcl design/sizing.tcl 1`, 254 core-seconds) gave 206.65 nA, 36.84 nA and 69.65 nA, spacings of 5.610 and 2.967. In all 300 samples the smallest step, its row and row 0's currents at 5 and 20 kOhm equal those in signoff's post log of the same seed to every printed digit. The acceptance's own seeds draw a set apart from the sign-off's, and the sign-off judges the extracted column, whose step is lower (section Verification).

Every ngspice run has its own folder under build/pausense/ and one thread. Runs and the slices of the sweep are spread over the cores that the process may use, whatever OMP_NUM_THREADS says, and PAUSENSE_JOBS caps them. Progress is printed as points or runs done of planned, at least every 10 seconds of work, and in whole lines at most every 5 s when the output is not a terminal.

pausense netlist refuses a sizing value that is not a number and a width or length under the kit's minimum, naming the key and the file. The minimums are those of the kit's KLayout device library.

| device | least width (um) | least length (um) |
|---|---|---|
| sg13_hv_nmos | 0.30 | 0.45 |
| sg13_hv_pmos | 0.30 | 0.40 |
| rppd | 0.50 | 0.50 |

pausense strobe keeps a count of load devices and chain stages only when the margin (strobe delay over the settling time of the 20 kOhm level to half a step, less one) is at least 10 % at every corner, temperature and crossing, and when the margin with the rppd shorted falls below 10 % at some locked corner, which a replica that follows the resistance must show. The walk starts from 11 load devices and one chain stage, whatever the replica in place, so that a rerun on the same sizing tries the same candidates. It moves the load by one device at a time, then tries one device fewer with more chain stages, and keeps the candidate whose strobe is earliest at its slowest point. The corners and the v_read source and bitline load come from the locked limits, signoff/read_column.limits.toml.

## Layout

Every leaf cell is drawn in Magic Tcl from the sizing, and the column is tiled by layout/read_column.tcl.

| cell | contents | script |
|---|---|---|
| body_tap | MN2's pocket: nBuLay, NWell guard ring with its tap to vdd_read, P+ tap to body | layout/body_tap.tcl |
| read_stage | MP1 in its own NWell, MN1 on the substrate, MN2 in a body_tap pocket | layout/read_stage.tcl |
| row_driver | clear device from node B to vss and compensation device on v_read | layout/row_driver.tcl |
| read_replica | a row of row driver and read stage on rep_readb, the rppd, the gate load in one NWell, and the detector, NOR2 and rep_read inverter in a gate band | layout/read_replica.tcl, layout/logic.tcl |
| strobe_delay | one chain stage, NAND2 and NOR2, abutting the gate band and its neighbour | layout/strobe_delay.tcl |
| read_column | eight rows of row driver and read stage, odd rows mirrored so that rails and rings are shared, and the replica with the chain above row 7 | layout/read_column.tcl |

Magic writes the rppd without EXTBlock (111/0), so layout/extblock.py adds it over the resistor in every GDS that holds one. Neighbouring rows merge their guard rings. The merged NWell band is kept under 2.99 um, because the kit's DRC deck generates nBuLay under wider NWell, which would then sit closer than 1.5 um to the pockets (NBL.b).

## Running

A fresh machine needs tclsh 8.6 with tcllib, GNU make, patch, Magic, ngspice, KLayout, xschem, OpenVAF, a Python with the klayout module in $PYTHON_EXE, the IHP SG13G2 kit under $PDK_ROOT and the sign-off command `signoff`, which the project needs and does not contain. Then, from the project's root:

    make size    # pausense size on the default specification, then netlists and layouts from its sizing
    make test    # the tests, the rule scripts, the kit's KLayout LVS and the view checks, then signoff on the column and the datasheet in build/datasheet

`make size SPEC=my.tcl` sizes for a specification of one's own, named relative to the project's root, and `make fit`, `make trends` and `make strobe` take SPEC in the same way. `make size` overwrites the tracked files design/sizing.tcl, doc/sizing.md and the netlists in cells/, and `make strobe` overwrites design/replica.tcl, doc/strobe.md and cells/. On the committed state `make size` writes its files as they are, so git status stays clean after it (section pausense). `make` alone builds the netlists and layouts and runs signoff.

A fresh clone of commit f2b70fa with an empty HOME took 1366 s for `taskset -c 0,1 make size` on two cores (2026-12-25, 2630 core-seconds): the sweep, 648 stage runs of the search, 480 runs of the acceptance on the column and two mismatch runs of 300 samples. It wrote the same design/sizing.tcl as the run in the project's root, and its doc/sizing.md differed only in the cost of the mismatch runs, which doc/sizing.md now leaves out. A fresh clone of commit 51ce42c, which holds the sizing and doc/sizing.md that `make size` wrote, took 958 s for the same command with an empty HOME (2026-12-25, 1824 core-seconds), chose the same sizing and left git status clean. `make strobe` took 1014 s on two cores and 427 s on five (`taskset -c 2,3` and `taskset -c 0-4`, on fresh clones of 2026-12-24), and its git status was clean there; it was not run again on a clean clone at the present sizing.

The Makefile sets PDK=ihp-sg13g2, because the kit's ngspice start-up file reads it, and one OpenMP thread for every ngspice run. Built files go to build/. `.ci/run` installs what it needs, runs `make test` with an empty HOME and prints signoff/pending. It then fails if the run changed a committed file or left a new one that .gitignore does not ignore (`.ci/unchanged.tcl`, which also fails when git is missing).

The Makefile runs signoff without address randomisation (`setarch -R`), so that two sign-off runs of one commit give the same figures. Magic orders its extraction by memory address. With randomisation, two extractions of the same GDS wrote the coupling capacitances in a different order, the wire-resistance network then numbered the terminal nodes of a net differently, and a coupling capacitance moved to another terminal of the same net. Two runs of `make signoff` on clean clones of one commit with randomisation (2026-12-24) differed in 52 of their 159 figures. The strobe margins moved by at most 0.005 % of their value (11.9778 against 11.9782 % at fast and 0 C), and the standby currents at 85 C by at most 0.39 % (50.66 against 50.86 pA at slow), while the levels, read power, pattern, mismatch and gain figures were equal. Two runs without randomisation gave the same extracted netlist and the same spec/values.csv to the byte, and so did Magic's extraction of the column run twice alone, which with randomisation wrote different files. pausense strobe extracts through `signoff extract` with randomisation, so its figures can still move in those digits.

Every simulation of the sign-off and every deck of pausense selects ngspice's KLU solver, which ran the strobe testbench of the extracted column in 28.1 core-seconds against 47.8 with the default solver, with the same figures. The document Testbench cost (section "Solver") compares the figures of two whole sign-off runs without and with KLU. With KLU, `.ci/run` on a clean clone of commit 3a7d7ff with an empty HOME took 1011 s on two cores (`taskset -c 0,1`, 2026-12-24), of which signoff's spec stage took 589 s and its faults 312 s, against 2114 s (spec 1335 s, faults 678 s) measured on a clean clone before KLU, with the 300-sample rows in place.

Only SIGNOFF PASS from `signoff run signoff/read_column.toml` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row of the specification, cell, view and fault not yet met or built.

### Pending rows

signoff/pending holds the rows of the specification, the cells, views and faults that are not met or built, and `.ci/run` prints it. A stretch row gates nothing, so signoff prints an unmet one as missed and goes on. The stretch row mc_spacing (20 kOhm end) stands in the list with its figure after three recorded attempts (below), and so does the project's own stretch row strobe_ramp (section Verification), which has no attempts because its receiver is a stand-in for the quantiser, so records-2.strobe_ramp of tests/records.test, which asks three records of every unmet stretch row, is a listed miss. trim_gain and strobe_margin_mc left the list with trim-gain attempt 4. The fault mn2_base_size is not caught, and the rows whose reason starts with 'tool:' stand for checks that signoff cannot make. A [[fault]] has no route for a row out of reach, so while either stands, `signoff run signoff/read_column.toml --release` fails and no release can be cut.

### Unmet rows and their attempts

A stretch row that stays unmet gets up to three attempts, each a change of the design or of pausense run through the sign-off, and each recorded in doc/attempts/ROW/attempt-N.md with the change and why, its commands and date, the row's figure at its worst point, every binding and stretch row before and after, and what the next attempt takes from it. An attempt is kept only if every binding row still holds and every stretch row stays at or above the lower of its target and its figure before, and the column is then signed again with its views and figures renewed. signoff reads no records on a stretch row, so tests/records.test (lib/pausense/records.tcl) requires every stretch row of signoff/pending to name three records that exist, are not empty and differ, and fails a row that names two.

| row | attempts | kept | best figure | what holds it |
|---|---|---|---|---|
| mc_spacing (20 kOhm) | acceptance on the column; MN1 up to 8 um long; v_read's wake as a constraint of the sweep | none | 3.79 sigma (attempt 1) | MN1's gate area, which the spacing needs, is charged through the locked v_read source, and the pattern's first read comes 300 ns after the source steps up |
| trim_gain (fast, 0 C) | power judged at the trimmed V_READ; ranking on the trimmed step; V_READ 10 mV lower; the sizing of the acceptance on the column | attempt 4 | 26.83 % (attempt 4, met) | attempts 1 and 2 failed read_pattern and body_gain, attempt 3 met the row and every binding row but was refused by the project's own row strobe_ramp, which the rule for keeping an attempt no longer counts (design review, finding D6) |

Every attempt was signed off in a clone of the project on 2026-12-25 against the sign-off run of `.ci/run` on commit 3a7d7ff, except attempt 3 of mc_spacing, whose search ended without a sizing. Attempt 4 of trim_gain is the sizing that `make size` writes with the acceptance on the column (MN1 6/6, MN2 8/4, V_READ 1.01 V, the replica sized again to six load devices and one chain stage), signed off on a clean clone of commit 9a29fbd. It held every binding row and met trim_gain (26.83 %) and strobe_margin_mc (11.76 %), so it was kept, and it is the signed column. The rows before and after are in its record.

## Verification

signoff/read_column.toml includes the specification, signoff/read_column.limits.toml, lists the six cells and names the testbenches. signoff runs the kit's DRC and LVS, extracts the layouts (the column with wire resistance, parasitics = "rc", the leaf cells with capacitance only) and runs the testbenches on the extracted column at the typical, slow and fast corners and at 0, 27 and 85 C, and in 40 fixed-seed mismatch samples.

The locked corners pair each process with one supply. The document Crossings of the read column gives the levels, standby and strobe testbenches at the other pairings of supply and process and at the crossings of the rppd against the transistors, at the present sizing, run outside CI on 2026-12-25. Every row of those testbenches held there, and the least strobe margin of the crossings, 16.2 % (slow, 1.26 V, 0 C), lies above the 14.78 % of the locked fast corner. The smallest step of the crossings, 126.9 nA at slow, 1.26 V and 85 C, lies far above the 40 nA of min_step.

The kit's KLayout LVS deck also runs on every cell, because signoff's Magic extraction separates MN2's pocket by nBuLay alone and passes a pocket without its NWell ring, where KLayout finds MN2's body shorted to vss. `make lvs-klayout` compares each cell's GDS with its CDL view, in the deck's flat mode for a leaf cell and in its deep mode for a cell that places other cells, and leaves each run in build/lvs_klayout/CELL. A cell passes only when the deck's log says that the netlists match. body_tap holds no device, so the deck extracts no circuit from it, and it is reported as skipped.

Three KLayout scripts in rules/, run with $PYTHON_EXE by `make rules` on every built cell, measure rules of their own beside the kit's deck. Each prints its count of violations with the worst place and fails on any violation and on a missing, empty or unreadable GDS.

| script | rule |
|---|---|
| rules/latchup_tie.py | every part of an N+ area outside a well lies within 20 um of a contacted substrate tie (LU.b) |
| rules/wide_metal_space.py | 0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, 5 um beside TopMetal2 wider than 5 um over a run above 50 um |
| rules/ring_closure.py | every nBuLay pocket lies inside a closed NWell ring with its tap |

| testbench | deck | figures | cost of one run (core-seconds) |
|---|---|---|---|
| levels | benches/levels.sp, one DC sweep of each row's level resistor, with benches/levels.tcl | min_step_na, same_sign, read_power_uw, i_read_5k_na, i_read_20k_na (row 0) | 2.3 |
| standby | benches/standby.sp, every enable deasserted, v_read at its bias and at 0 V, with benches/standby.tcl | supply_na | 0.5 |
| strobe | benches/strobe.sp, each row read at 20 kOhm from rest with the replica, v_read through rvread and cvread and cbl on bl, and row 0 again with an ideal v_read | margin_pct, settle_ns, strobe_ns, strobe_idle_v, kick_ratio | 49 |
| pattern | benches/pattern.sp, eight rows holding a pattern of levels read in turn from power-up, and reads after a fixed list of gaps, with benches/pattern.tcl | decode_errors, worst_error_steps, strobe_idle_v, recovery_ns, pattern_gap_ns | 29 |
| strobe_mc | benches/strobe_mc.sp, row 7 read at 20 kOhm from rest, as in the strobe testbench | margin_pct, settle_ns, strobe_ns | 4.4 a sample |
| adapt | benches/adapt.sp, every row swept over v_read up to the supply and over the MN2 body, all 16 levels at each setting, with benches/adapt.tcl | trim_gain_pct, best_vread_v, best_vread_at_end, body_gain_pct, best_body_v, best_body_at_end | 22 |
| ramp | benches/ramp.sp, the supply ramped from 0 V in 10 ns, 100 ns and 1 us with every enable following it, against an inverter of the chain's gates swept in DC | strobe_ramp_v, ramp_supply_v, receiver_threshold_v, receiver_threshold_final_v, ramp_headroom_v | 8 |

The cost is the user and system time of one ngspice run on one core, on the extracted column at the typical corner and 27 C. It was measured on 2026-12-24 by running the decks that `signoff sim signoff/read_column.toml BENCH --corner typical --at temp=27 --samples 0` wrote once more with ngspice alone under /usr/bin/time, pinned by taskset to one core. signoff runs each testbench at the nine locked points, and the levels testbench also in every mismatch sample, so these costs set the time of the spec stage and of the replica_reference_shorted fault. The document Testbench cost gives the runs and compares the strobe testbench with its former timing, which cost 149 core-seconds. The pattern testbench was timed on 2026-12-24 from the decks of the signoff run in the project's root (28.0 and 30.1 s at typical and 27 C), and strobe_mc in its first mismatch sample at fast and 0 C (4.3 to 4.5 s), while the strobe testbench took 39.7 s in the same session. signoff runs strobe_mc only in the 40 samples of strobe_margin_mc. With both, `.ci/run` on a clean clone with an empty HOME took 1295 s on two cores (`taskset -c 2,3`, 2026-12-24), against 1101 s without them (Testbench cost, section "Cost of one run"). The adapt and ramp testbenches were timed on 2026-12-24 in a session in which other jobs loaded the machine, three runs each pinned to core 2. The adapt testbench took 21.2 to 24.5 s and its former deck, which read row 7 only and stopped 100 mV above the bias, 13.5 to 15.9 s. The ramp testbench took 7.9 to 8.3 s, and the levels testbench took 3.3 to 3.5 s in the same session against the 2.3 s above, so both figures of the table are high by about a third. With `.option klu` the adapt testbench took 11.3 s and the ramp testbench 3.4 s, with the same printed figures at typical and 27 C.

The strobe testbench measures the settling of the 20 kOhm level to half a step (half the current difference between 19 and 20 kOhm at the same corner) from the falling edge of rep_readb, and the strobe from the same edge to its rising crossing of half the supply. margin_pct is the strobe delay over the settling time, less one, and every row prints its own, so the worst row is judged. strobe_idle_v is the highest strobe voltage before assertion. kick_ratio is row 0's settling with rvread and cvread over its settling with v_read straight from its source. Every read runs to 80 ns with a largest step of 50 ps. A strobe that has not risen by then fails its measure, and so does a current that is outside the half-step band at the stop, which voids the run.

The pattern testbench writes 5, 20, 6, 19, 12, 13, 7 and 18 kOhm into rows 0 to 7, so that every read follows a read of a distant level and one-level neighbours are read back to back. It starts with the supply up, the source of v_read at 0 V and every enable deasserted, brings the source to its bias from 1 ns and reads the rows in turn from 300 ns, each for 45 ns with 30 ns between reads. benches/pattern.tcl samples the bitline current at the rising strobe of each read and judges it against the currents that a DC sweep of the same row gives in the same run, so the testbench judges the dynamic error of the read and not the spread of the corners. A read is a decode error when its current lies more than half the adjacent step above or below its own level's current, where the step towards the larger current counts above the level and the other below it. The 5 and 20 kOhm levels use half of their one step on both sides, because a nearest-level rule would leave them open outwards. A read whose strobe does not rise while it is asserted is an error too. worst_error_steps is the largest distance of a read from its own level, in steps of the side it lies on. strobe_idle_v is the highest strobe voltage before the first read, which the project's own row strobe_idle in signoff/read_column.toml holds under 0.114 V, a tenth of the slow corner's supply.

The same run measures the recovery. Row 7 is read at 20 kOhm from rest, and then again after a read of row 0 at 5 kOhm and a gap of 10, 15, 20, 25, 30 or 40 ns. A gap recovers when the second read's strobe delay lies within 2 % of the delay from rest and its current within a tenth of row 7's step from 19 to 20 kOhm. recovery_ns is the shortest gap of the list from which every longer one recovers. When none does, the script says so and prints no recovery_ns. The transients take a largest step of 200 ps. The design review (section "Read pattern") gives the recovery at every point, a hand check of one decoded read, and the comparison with the strobe testbench and with smaller steps. The supply is not ramped in the pattern testbench, and the ramp testbench covers power-up.

The ramp testbench ramps vdd_read linearly from 0 V, with every row enable and rep_readb following the supply, the source of v_read at 0 V behind rvread and cvread, and the termination and cbl of the pattern testbench on bl. It runs ramps of 10 ns, 100 ns and 1 us, each with a largest step of a hundredth of the ramp and on to 100 ns after the supply has reached its final value. For each ramp it takes the strobe's highest voltage and the supply at that moment. The strobe's receiver, the quantiser, is not built, so an inverter of the chain's gates (sg13_hv_pmos 1/0.45 um and sg13_hv_nmos 0.5/0.45 um, the sizes of design/replica.tcl) stands in for it. Its switching threshold, the input at which its output equals its input, is found by a DC sweep in the same deck at the supply where the strobe peaks, in steps of 10 mV and then of 1 mV. That threshold is used because the receiver runs from the same supply at that moment, and it is the lower one. The threshold at the corner's final supply is printed beside it (receiver_threshold_final_v) and lies 0.2 to 0.35 V higher. strobe_ramp_v is the highest peak over the three ramps, receiver_threshold_v the threshold at its supply, and ramp_headroom_v the least over the ramps of the threshold less the peak. The project's own row strobe_ramp in signoff/read_column.toml holds ramp_headroom_v against 0 V at the nine locked points, and the rows strobe_ramp_peak and strobe_receiver_threshold record the other two figures. strobe_ramp is a stretch row, printed and gating nothing, because its receiver is a stand-in while the quantiser is not designed. tests/ramp.test runs the deck on stand-in columns, one whose strobe is coupled from the supply through 1 pF onto 10 kOhm, where the peak of each ramp is known by hand, and one whose strobe is highest at the end of the slowest ramp, and checks that the receiver's sizes are those of design/replica.tcl.

In `signoff sim signoff/read_column.toml ramp --samples 0`, run in the project's root on 2026-12-24 on the extracted column, the strobe rose to 0.344 V (fast, 85 C) to 0.513 V (slow, 0 C), each time in the 10 ns ramp, at a supply of 0.50 to 0.71 V, while the receiver's threshold at that supply was 0.271 to 0.379 V. ramp_headroom_v was -0.072 to -0.134 V, so strobe_ramp is unmet at all nine points. The 100 ns and 1 us ramps failed as well, by at least 0.018 V (fast, 85 C, 1 us). At typical and 27 C the strobe peaked at 0.441 V at a supply of 0.618 V against a threshold of 0.330 V there and 0.601 V at 1.2 V. The same decks run again with a largest step of a quarter of a hundredth of the ramp gave 0.441 V (typical, 27 C) and 0.513 V (slow, 0 C), within 0.4 mV, and the highest sample of the written waveform and the crossing of the written DC sweep, read apart with awk, gave the printed 0.440723 V and 0.329582 V. A receiver inverter loading the strobe in the transient lowered the peak to 0.423 V at typical and 27 C, still 0.082 V over its threshold. Faster ramps raise the strobe further (0.534 V at 1 ns and 0.483 V at 3 ns, typical and 27 C, outside CI), so the three ramps of the testbench do not bound it. A receiver powered from the ramping supply can therefore see a strobe before the first read, and the quantiser must ignore the strobe until the supply is up (a power-on reset, for example). Its design review takes this case, and until then strobe_ramp stays an unmet stretch row. It stands in signoff/pending as pausense:stretch:strobe_ramp. These figures are of the sizing signed before (V_READ 1.02 V, five replica load devices and four chain stages); at the present sizing the sign-off of commit 9a29fbd gave -0.1347 V at slow and 0 C and -0.0728 V at the best point.

The strobe_mc testbench is the strobe testbench's read of row 7, the far end of the bitline and the worst row at every corner of the extracted column, without the other rows and the kick read. signoff runs it only for the stretch row strobe_margin_mc, in 40 mismatch samples at the fast corner and 0 C, where the replica and the read row mismatch independently.

The adapt testbench reads every row, in one run for each corner. v_read is moved from 100 mV below its bias up to the supply of the corner in steps of 10 mV with the body at 0 V, and then the body from -0.3 V to +0.3 V in steps of 50 mV with v_read at its bias. Each search of each row is one nested DC sweep, the row's level resistor inside and the setting outside, which carries the solution from one setting to the next instead of solving every setting from zero. The currents agree with one sweep a setting within 2.1 pA. benches/adapt.tcl counts a setting only where all 15 steps of every row have one sign and the read power at 5 kOhm of every row is within 40 uW. The smallest step of a setting is the least over the rows. trim_gain_pct is the largest smallest step of the counted v_read settings over the smallest step at the bias, less one, in percent, and body_gain_pct is the same over the body settings. The best v_read and body bias are printed beside them (best_vread_v, best_body_v), and best_vread_at_end and best_body_at_end are 1 where the best setting is the lowest or the highest of its search and 0 where it lies inside. A setting at the bias that does not count voids the run, and so does a run that lacks a row at a setting or whose v_read search ends more than 10 mV under the supply. signoff runs the testbench at the nine locked points only, and no fault runs it. The nine points took 221 core-seconds of user time in the `signoff sim` run below, against 97 for the former testbench, which read row 7 only up to 100 mV above the bias (Testbench cost, section "Adapt testbench").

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

The figure scripts, the rule scripts, pausense, the port check of body_tap and the view checks have tcltest tests in tests/, run by `tclsh tests/all.tcl`. The view checks add little to CI. Measured with /usr/bin/time under `taskset -c 6,7` on 2026-12-24, tests/symbol.test took 0.3 core-seconds, `make symbol` and `make lef` under 0.2 each, and `make model-check` 7.9 (18 ngspice runs). With the span warning, tests/verilog.test took 0.7 core-seconds and `make model-check` 12.2 including the compile of the model (`taskset -c 6,7`, 2026-12-24). The mn2_base_size_model fault costs its rebuild of the netlists and layouts (about 1 s) and one `make model-check`. tests/acceptance.test runs two samples of the column in ngspice and took 1.7 core-seconds (`taskset -c 0,7`, 2026-12-25). With the views, `.ci/run` on a clean clone took 1292 s on two cores (`taskset -c 6,7`, 2026-12-24), and signoff's faults check caught mn2_base_size_model there (make model-check exited with 2 and printed "outside a quarter step").

Figures of `make signoff` on a clean clone of commit 9a29fbd (2026-12-25), on the extracted column at the sizing of design/sizing.tcl (MN1 6/6, MN2 8/4, V_READ 1.01 V, 6 replica load devices, one chain stage). The datasheet was written from the same run:

| row | limit | worst figure | where |
|---|---|---|---|
| min_step | at least 40 nA | 172.8 nA | fast, 85 C |
| step_sign | 1 | 1 | every corner and temperature |
| step_sign_mc | 1 | 1 | 40 samples |
| read_power | at most 40 uW | 37.4 uW | fast, 0 C |
| standby_current | at most 100 nA | 0.38 nA | fast, 85 C |
| strobe_margin | at least 10 % | 14.8 % | fast, 0 C |
| read_pattern | at most 0 decode errors | 0 | every corner and temperature |
| strobe_idle (the project's own row) | at most 0.114 V | 0.34 mV | fast, 85 C |
| strobe_margin_mc (stretch) | at least 10 % | 11.76 % | fast, 0 C, sample 13 of 40 |
| stage_area (stretch) | at most 400 um2 | 284.8 um2 | read_stage bounding box |
| trim_gain (stretch) | at least 20 % | 26.83 % | fast, 0 C |
| body_gain (stretch) | at least 10 % | 20.54 % | slow, 0 C |
| strobe_ramp (the project's own stretch row) | at least 0 V | -0.135 V, unmet | slow, 0 C |

Over 300 mismatch samples at typical the mean smallest step is 193.0 nA, the sigma 37.0 nA at 5 kOhm and 67.8 nA at 20 kOhm, so the spacing is 5.21 sigma at 5 kOhm and 2.84 sigma at 20 kOhm, against the stretch target of 3. The 20 kOhm end misses it and is listed in signoff/pending. The acceptance of pausense size gave 2.982 sigma there on the schematic column (doc/sizing.md). At the sizing signed before (V_READ 1.02 V) the sign-off of commit 3a7d7ff gave 205.0 nA, 37.5 nA and 72.1 nA, also 2.84 sigma at 20 kOhm; that sizing's former acceptance run of the single stage (300 samples) gave 3.27 sigma, and a further run of 1500 single-stage samples gave 3.08 sigma (212.0 nA over 68.9 nA).

The paragraph and table below are of the sizing signed before (V_READ 1.02 V, five replica load devices and four chain stages) and were not run again at the present one, whose worst trim gain is 26.83 % at fast and 0 C (table above, and the datasheet for every point). The testbench columns of the table below come from `signoff sim signoff/read_column.toml adapt --samples 0`, run in the project's root on 2026-12-24 on the extracted column at that sizing. At every point and every counted setting row 7 has the smallest step and row 0 draws the most power, so reading every row changes the gain only where the budget ends the search. Row 0 reaches 40 uW at a lower V_READ than row 7, and the best V_READ fell from 1.07 to 1.06 V at fast and 27 C (31.69 to 24.70 %) and from 1.10 to 1.09 V at fast and 85 C (45.51 to 38.95 %). At fast and 0 C the read power of row 0 is 38.0 uW at the bias and 39.6 uW at 1.05 V, and the next setting (1.06 V, 40.22 uW) leaves the budget, so trim_gain was 19.45 % there and missed 20 % by half a point. At 1.01 V the same limit leaves 40 mV of trim and the row is met (trim-gain attempt 4). The budget ends the search at the three fast points only. At typical and 0 and 27 C and at slow and 0 and 27 C the best V_READ lies inside the span, and at typical and at slow and 85 C it is the supply itself, the upper end (marked "end" in the table, as is a best body bias at -0.3 V). The smallest step peaks at 1.17 and 1.18 V at typical and 0 and 27 C, where it moves from the 5 to 6 kOhm step to the 19 to 20 kOhm step (533.4 nA at 1.18 V and 502.1 nA at 1.20 V, typical and 27 C), and at 1.10 and 1.12 V at slow and 0 and 27 C. A reverse body bias raises MN2's threshold, so the bitline voltage and the step grow, and the best body bias is -0.3 V at seven of the nine points. At slow and 0 C and 27 C the step falls again beyond -0.2 and -0.25 V, because node B at 20 kOhm then nears MN2's threshold. The reference document (section "Reconfigurable READ current resolution") reports 46 % by V_READ scaling and 15 % by a forward body bias of 0.3 V at its typical point. Here a forward body bias lowers the step at every point (149.0 nA at +0.3 V against 206.6 nA at 0 V, typical and 27 C).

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

The rest of this paragraph is of the sign-off of commit 3a7d7ff at the sizing signed before (V_READ 1.02 V, five replica load devices and four chain stages). At the present sizing strobe_margin_mc is met: its least sample gave 11.76 % (sample 13 of 40, fast and 0 C, sign-off of commit 9a29fbd). recovery_ns was 15 to 30 ns over the nine points, 30 ns at slow and 85 C, so the pattern's reads are spaced by 30 ns. The worst decoded read lay 0.22 steps under its level (row 7 at 18 kOhm, fast and 0 C), where the strobe comes earliest against the settling. The strobe_margin_mc stretch row was not met there. Its least sample gave 7.71 % (sample 9), three of the 40 samples lay under 10 %, and the mean was 11.8 % with a sigma of 1.47 points, near the 8.7 % that the change review estimated from schematic samples (finding C6). The replica moved more than the read row. The strobe delay of the 40 samples had a sigma of 0.220 ns against 0.090 ns for the settling, and in sample 9 the strobe came 0.53 ns before the mean of the samples while the settling came 0.26 ns after it.
