# pausense

pausense sizes and signs off the read path of a 4-bit resistive synaptic memory on IHP SG13G2. The cell is the current-controlled 3T1R read stage of "Enhanced Read Resolution in Reconfigurable Memristive Synapses for Spiking Neural Networks" (section "Current-Controlled Memristive Synapse"), built from thick-oxide sg13_hv_pmos and sg13_hv_nmos devices.

## Design

MP1 connects vdd_read to node A while the row enable v_readb is asserted (low). The stored resistance, one of 16 levels from 5 to 20 kOhm, lies between node A (pin mem_a) and node B (pin mem_b). MN1 sinks the first-stage current from node B with its gate at v_read. MN2 has its gate on node B, its source on vss and its drain on the bitline bl, and it sits in an isolated p-well pocket (nBuLay under the pocket, an NWell guard ring tied to vdd_read) whose body is the separate terminal body. A larger resistance lowers node B, so the bitline current falls by one step for each 1 kOhm level.

MN1's gate is tied to v_read in every row. Each row has a row driver of two sg13_hv_nmos devices. The clear device, from node B to vss with its gate on the row enable, holds node B at vss while the row is deasserted and is off while it is read. A deasserted row therefore has MP1 off, nodes A and B at vss and MN2 off, whatever v_read is, also at power-up with v_read at 0 V. The compensation device has its gate on v_read and its source and drain on the row enable, at MN1's length and about a third of MN1's width. MN1 moves from zero V_DS to saturation as the row is asserted, so part of its channel charge leaves v_read, and the channel of the compensation device, which forms as the enable falls, takes up that charge. The column read_column holds eight rows on one bitline. The replica column that times the strobe is not built yet.

| port | direction | function |
|---|---|---|
| vdd_read | supply | read supply, 1.2 V +/- 5 % |
| vss | ground | |
| v_read | analog input | MN1 gate bias of every row (0.9 V at the present sizing), fed from its bias source through 20 kOhm (rvread) with 0.5 pF from the pin to vss (cvread) |
| v_readb0 to v_readb7 | input | row enables, active low |
| mem_a0 to mem_a7, mem_b0 to mem_b7 | analog | the two pins of each row's stored resistance |
| bl | analog output | bitline, terminated by the quantiser input (0.3 V behind 10 kOhm in every testbench) and loaded by at most 100 fF (cbl) |
| body | analog input | MN2 body of every row, 0 V unless trimmed |

The source of v_read and the bitline load are parameters of every corner of the specification. The DC testbenches draw no current through rvread and leave both out.

The sizing in design/sizing.tcl is written by `pausense size` (MP1 4/0.5 um, MN1 8/6 um, MN2 8/6 um, V_READ 0.9 V, clear device 1/0.45 um, compensation device 3.04/6 um), and doc/sizing.md gives the candidates that it weighed.

## pausense

pausense is the sizing tool, a Tcl program run as `bin/pausense COMMAND`. It reads the specification spec/read_path.tcl unless another is named, and every command stops with a message that names the entry, writing nothing, when the specification has a missing, unknown or malformed entry or a value outside its range.

| command | what it does | writes |
|---|---|---|
| pausense fit | ngspice DC sweeps of single sg13_hv_nmos and sg13_hv_pmos devices at every corner and temperature, fitted to the square law with channel-length modulation, body effect and a slope factor for V_DSAT, and the Pelgrom coefficients from 40 fixed-seed mismatch samples | model/params.tcl |
| pausense size | square-law sweep of MP1's width, MN1's and MN2's width and length and V_READ under the constraints below, then ngspice runs of the best five candidates at every corner and temperature | design/sizing.tcl, doc/sizing.md |
| pausense trends | the two sizing sweeps of the reference document, by the equations and in ngspice, with the termination and with an ideal clamp | doc/trends.md |
| pausense netlist | the schematics of every cell from design/sizing.tcl, or from another sizing into another folder | cells/*.spice |

| entry of the specification | default | meaning |
|---|---|---|
| levels | 5000 to 20000 in steps of 1000 | stored levels, ohm, at least two, positive and increasing |
| supply | 1.2 | read supply, V, 0.5 to 3.6 |
| budget | 40 | read power of both stages at the lowest level, uW |
| termination | 0.3 10000 | vbl (V, between 0 and the supply) behind rbl (ohm) |
| corners | typical slow fast | tt at the supply, ss at 0.95 times it, ff at 1.05 times it |
| temperatures | 0 27 85 | C |
| spacing | 3 | smallest step over the read-current mismatch sigma at the lowest and the highest level |
| area | 400 | bounding box of the read stage, um2 |
| trim | 0.05 | V_READ trim span, V |

A point of the sweep must hold at every corner and temperature: the read power within the budget, MN1 saturated with 50 mV to spare, node B at the highest level 100 mV above MN2's threshold, MN2 linear with 50 mV to spare, and the stage drawable within the area. Points are ranked by the smallest step at the worst corner and temperature, taken over V_READ and V_READ plus and minus the trim span, and area breaks ties. The predicted mismatch spacing at the typical corner must reach its target. In the ngspice runs MN1's saturation and MN2's linear region are judged from the kit model's own V_DSAT. The compensation device is sized at MN1's length and 0.38 times MN1's width (doc/design_review.rst, kickback study). Every ngspice run has its own folder under build/pausense/ and one thread, runs are spread over the cores (PAUSENSE_JOBS caps them), and progress is printed as runs done of runs planned.

## Layout

Every leaf cell is drawn in Magic Tcl from the sizing, and the column is tiled by layout/read_column.tcl.

| cell | contents | script |
|---|---|---|
| body_tap | MN2's pocket: nBuLay, NWell guard ring with its tap to vdd_read, P+ tap to body | layout/body_tap.tcl |
| read_stage | MP1 in its own NWell, MN1 on the substrate, MN2 in a body_tap pocket | layout/read_stage.tcl |
| row_driver | clear device from node B to vss and compensation device on v_read | layout/row_driver.tcl |
| read_column | eight rows of row driver and read stage, odd rows mirrored so that rails and rings are shared | layout/read_column.tcl |

Neighbouring rows merge their guard rings. The merged NWell band is kept under 2.99 um, because the kit's DRC deck generates nBuLay under wider NWell, which would then sit closer than 1.5 um to the pockets (NBL.b).

## Running

A fresh machine needs tclsh 8.6 with tcllib, GNU make, patch, Magic, ngspice, KLayout, a Python with the klayout module in $PYTHON_EXE, the IHP SG13G2 kit under $PDK_ROOT and the sign-off command `signoff`, which the project needs and does not contain. Then, from the project's root:

    make size    # pausense size on the default specification, then netlists and layouts from its sizing
    make test    # the tests, then signoff on the column

`make fit` and `make trends` run the other two commands of the tool, and `make` alone builds the netlists and layouts and runs signoff.

The Makefile sets PDK=ihp-sg13g2, because the kit's ngspice start-up file reads it, and one OpenMP thread for every ngspice run. Built files go to build/. `.ci/run` installs what it needs, runs `make test` with an empty HOME and prints signoff/pending.

Only SIGNOFF PASS from `signoff run signoff/read_column.toml` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row of the specification, cell, view and fault not yet met or built.

## Verification

signoff/read_column.toml includes the specification, signoff/read_column.limits.toml, lists the four cells and names the testbenches. signoff runs the kit's DRC and LVS, extracts the layouts (the column with wire resistance, parasitics = "rc", the leaf cells with capacitance only) and runs the testbenches on the extracted column at the typical, slow and fast corners and at 0, 27 and 85 C, and in 40 fixed-seed mismatch samples.

| testbench | deck | figures |
|---|---|---|
| levels | benches/levels.sp, one DC sweep of each row's level resistor, with benches/levels.tcl | min_step_na, same_sign, read_power_uw, i_read_5k_na, i_read_20k_na (row 0) |
| standby | benches/standby.sp, every enable deasserted, v_read at its bias and at 0 V, with benches/standby.tcl | supply_na |

The figure scripts and the port check of body_tap have tcltest tests in tests/, run by `tclsh tests/all.tcl`.

Figures of `signoff run signoff/read_column.toml` on the extracted column, 2026-12-24, at the probe sizing with the clear and compensation row driver:

| row | limit | worst figure | where |
|---|---|---|---|
| min_step | at least 40 nA | 75.8 nA | slow, 85 C |
| step_sign | 1 | 1 | every corner and temperature |
| step_sign_mc | 1 | 1 | 40 samples |
| read_power | at most 40 uW | 24.3 uW | fast, 0 C |
| standby_current | at most 100 nA | 0.16 nA | fast, 85 C |
| stage_area (stretch) | at most 400 um2 | 117.6 um2 | read_stage bounding box |

The mismatch spacing is 1.12 sigma of the 5 kOhm current (mean smallest step 96.7 nA over a sigma of 86.2 nA, 40 samples at typical) and 0.81 sigma of the 20 kOhm current (sigma 119.6 nA), against the stretch target of 3.
