# pausense

pausense sizes and signs off the read path of a 4-bit resistive synaptic memory on IHP SG13G2. The cell is the current-controlled 3T1R read stage of "Enhanced Read Resolution in Reconfigurable Memristive Synapses for Spiking Neural Networks" (section "Current-Controlled Memristive Synapse"), built from thick-oxide sg13_hv_pmos and sg13_hv_nmos devices.

## Design

The column read_column holds eight rows of the read stage on one bitline, each with its row driver, and a replica column whose strobe rises when the read row's current has settled. A read asserts one row enable and the replica enable together, the quantiser samples the bitline on the rising strobe, and both enables are then deasserted for at least 30 ns. The column is signed at MP1 4/0.5 um, MN1 6/6 um, MN2 8/4 um and V_READ 1.01 V, written by `pausense size` into design/sizing.tcl, with six replica load devices and three chain stages, written by `pausense strobe` into design/replica.tcl.

The document Design of the read column gives the circuit, its pins and its sizing, and the document Verification of the read column, section "Signed figures", gives the signed figures.

The V_READ trim DAC vread_dac is the first block of the next release. It drives v_read from a string of 32 rppd taps across vdd_read through one selector a tap, with a 5-to-32 decoder of the project's own gates, and it is sized by `pausense dac` into design/dac.tcl. Each process corner holds one code at 0, 27 and 85 C, chosen by the dac_column testbench and printed in its log. Three rules hold for every user of the DAC:

- The code changes only while every row enable and the replica enable are deasserted.
- After the DAC is enabled, the first row is asserted only after the wake time (at most 1000 ns). A row asserted earlier reads every level as the largest current while v_read is still low, and the strobe does not flag it. After a code change, as after en is asserted, the first row is asserted only after the wake time; a read sooner after a change across the code range is failing.
- Reads are specified at the held code and at the code nearest the nominal V_READ. At the lowest codes the strobe comes before the 20 kOhm level has settled, so reads there are failing.

The DAC is disabled in standby. Its rows are met on the DAC extracted from its layout, with the extracted column as its load (`make signoff-dac`). The document Design of the V_READ trim DAC gives the circuit, the rules, the testbenches and the figures.

## Getting started

A fresh machine needs these tools on its path:

- ngspice, Magic, xschem and OpenVAF
- KLayout, with a Python that has the klayout module named in $PYTHON_EXE
- tclsh 8.6 with tcllib, GNU make, patch and setarch (util-linux)
- the sign-off command `signoff`, which the project needs and does not contain

The IHP SG13G2 kit must be installed under $PDK_ROOT (as $PDK_ROOT/ihp-sg13g2). Then, from the project's root:

    make size    # pausense size on the default specification, then netlists and layouts from its sizing
    make test    # the tests, the rule scripts, the kit's KLayout LVS and the view checks, then signoff on the column, signoff on the DAC and the column's datasheet, which must equal doc/datasheet.md

`make size` took 958 s on two cores (`taskset -c 0,1 make size` on a fresh clone of commit 51ce42c with an empty HOME, 2026-12-25), and git status was clean after it. `make help` lists every target and `bin/pausense --help` every command. `.ci/run`, which runs `make test`, took 2667 s on two cores on a clean clone of commit 215a35e with an empty HOME (`taskset -c 0,1`, 2026-12-25), of which the DAC's sign-off took 1453 s (spec 1041 s, faults 388 s), the column's 816 s (spec 541 s, faults 251 s) and the crossings' 280 s (spec 142 s, faults 121 s). `make signoff-crossings` runs `signoff run signoff/read_column_crossings.toml`, which holds the column's strobe testbench to the strobe_margin limit at the crossings of the replica's rppd against the transistors (slow transistors with the low rppd, fast ones with the high rppd) at both ends of the supply range, points that the locked corners leave out, and prints the margin in 40 mismatch samples at the crossing of least margin as a stretch row. Only a last line reading SIGNOFF PASS from `signoff run signoff/read_column.toml` together with `signoff run signoff/read_column_crossings.toml`, or from `signoff run signoff/vread_dac.toml`, signs that block off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row of the specification, cell, view and fault not yet met or built.

Some tests read the netlists in cells/ and the layouts in build/gds, so `make netlist layout` must run before a single test file is run with `tclsh tests/NAME.test`. `tclsh tests/all.tcl` runs every file (`make unit` builds both and then runs it) and lists the cases that fail and stay in under the constraint knownMiss, as the header of tests/all.tcl explains.

`.ci/run` installs what it needs, runs `make test` in a HOME of its own when none is set (an empty HOME must do) and prints signoff/pending. It then fails if the run changed a committed file or left a new one that .gitignore does not ignore (`.ci/unchanged.tcl`, which also fails when git is missing).

## Make targets

`make size SPEC=my.tcl` sizes for a specification of one's own, named relative to the project's root, and `make fit`, `make trends` and `make strobe` take SPEC in the same way. `make size` overwrites the tracked files design/sizing.tcl, doc/sizing.md and the netlists in cells/, and `make strobe` overwrites design/replica.tcl, doc/strobe.md and cells/. On the committed state `make size` writes its files as they are, so git status stays clean after it (the document Sizing method, section "Acceptance on the column"). `make dac` writes design/dac.tcl, doc/dac.md and the DAC's netlists from the adapt runs of the column's last sign-off in build/signoff/read_column, so `make signoff` must have run before it, and `make signoff-dac` signs the DAC with the column as its load. `make` alone builds the netlists and layouts and runs signoff on the column. Before its first run a writing command of pausense checks the tools that it and the layout step after it need and that its targets can be written, and it takes the lock build/pausense/lock, so that a second run in the same tree stops at once and names the first. A run that ends releases the lock, and the lock of a run that was killed is taken over.

The Makefile sets PDK=ihp-sg13g2, because the kit's ngspice start-up file reads it, and one OpenMP thread for every ngspice run. Built files go to build/. signoff runs without address randomisation (`setarch -R`), for the reason given in the document Verification of the read column, section "Repeatable runs". The document Testbench cost, section "Sizing and strobe runs", gives the time of `make size` and `make strobe`.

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

The same example is kept as tests/cases/spec/example.tcl, which tests/spec.test loads. The document Sizing method, section "Specification entries", gives every entry with its default and range.

Every command checks its arguments, the specification and the machine before any work. A missing, unknown, repeated or malformed entry, a value outside its range, an unset PDK_ROOT or PYTHON_EXE (pausense strobe) and a missing tool (ngspice, magic, signoff, nproc) each stop the command with a message that names the file and line, the entry, the variable or the tool. The command then exits with 1 and leaves every file as it was, and a usage error exits with 2. The files of one command are written to a temporary folder beside their targets and moved only when all are written, so a failed run leaves the old set whole.

| command | what it does | writes |
|---|---|---|
| pausense fit | ngspice DC sweeps of single sg13_hv_nmos and sg13_hv_pmos devices at every corner and temperature, fitted to the square law with channel-length modulation, body effect and a slope factor for V_DSAT, and the Pelgrom coefficients from 40 fixed-seed mismatch samples | model/params.tcl |
| pausense size | square-law sweep of MP1's width, MN1's and MN2's width and length and V_READ under the constraints of the document Sizing method, then batches of candidates and a refinement in ngspice, and an acceptance that judges every candidate against the rows of the specification on the schematic column, with mismatch runs of the column | design/sizing.tcl, doc/sizing.md |
| pausense trends | the two sizing sweeps of the reference document, by the equations and in ngspice, with the termination and with an ideal clamp | doc/trends.md |
| pausense strobe | layout and extraction (signoff extract, with wire resistance) of the column at a count of replica load devices and chain stages, then benches/strobe.sp on the extracted column at every corner and temperature and at the crossings of transistors against the rppd that signoff/read_column_crossings.toml names (each rppd crossing at both ends of the supply range), and the same with the rppd shorted | design/replica.tcl, doc/strobe.md |
| pausense dac | the V_READ trim DAC: tap span, total resistance, header, footer, selectors and output capacitor from the rows of signoff/vread_dac.limits.toml and the best V_READ of the adapt runs of the column's last sign-off, with single devices run in ngspice at every corner and temperature, refusing a sizing that misses a row | design/dac.tcl, doc/dac.md |
| pausense verilog | the levels bench on the schematic at every locked corner and temperature, with V_READ, the supply and the body bias stepped, fitted to the read stage's Verilog-A model | views/read_stage_coefficients.va |
| pausense netlist | the schematics of every cell from design/sizing.tcl and design/replica.tcl, or from another sizing into another folder, in SPICE and in the CDL that the kit's KLayout LVS deck reads, and the DAC's cells from design/dac.tcl in SPICE | cells/*.spice, cells/*.cdl, cells/bias.spice |
| pausense datasheet | the datasheet of the column from the report of a signoff run (build/signoff/read_column/report.json unless another is named) and the bench runs beside it, with the sizing, the locked corners, the LEF and the pending list | doc/datasheet.md, doc/datasheet/*.svg |

The document Sizing method gives the constraints and ranking of the sweep, the search, the acceptance on the column, the mismatch runs and their figures on the default specification, the least device sizes of pausense netlist and the walk of pausense strobe.

Every ngspice run has its own folder under build/pausense/ and one thread. Runs and the slices of the sweep are spread over the cores that the process may use, whatever OMP_NUM_THREADS says, and PAUSENSE_JOBS caps them. Progress is printed as points or runs done of planned, at least every 10 seconds of work, and in whole lines at most every 5 s when the output is not a terminal.

## Views

The column has four views beside its schematic and layout: an xschem symbol, a LEF, a Verilog-A model of one read stage and the datasheet. The document Views of the read column lists their files and checks and gives how each view is written, with the figures of those checks.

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
| vread_dac | a band of the decoder's gates with the footer, pull-down and header, 24 metal3 tracks of the code, its inverse, the predecoded lines and the enables under it, one slice of 3.2 um a code (NAND2, lv PMOS selector in a shared NWell, unit of the rppd string), the bottom bar in upright segments, and the cap_cmim right of the band | layout/vread_dac.tcl, layout/logic.tcl |

Magic writes the rppd without EXTBlock (111/0), so layout/extblock.py adds it over the resistor in every GDS that holds one. Neighbouring rows merge their guard rings. The merged NWell band is kept under 2.99 um, because the kit's DRC deck generates nBuLay under wider NWell, which would then sit closer than 1.5 um to the pockets (NBL.b).

## Documents

The documents kept in doc/ are Design of the read column (doc/design.md), Design of the V_READ trim DAC (doc/vread_dac.md), Sizing method (doc/sizing_method.md), Views of the read column (doc/views.md), Verification of the read column (doc/verification.md), Testbenches of the read column (doc/testbenches.md), Testbench cost (doc/bench_cost.md), Crossings of the read column (doc/crossings.md) and the Design review (doc/design_review.rst). pausense writes Sizing of the read stage (doc/sizing.md), V_READ trim DAC sizing (doc/dac.md), Strobe timing (doc/strobe.md), Sizing trends of the read stage (doc/trends.md) and the read_column datasheet (doc/datasheet.md). Each attempt on an unmet stretch row has its record in doc/attempts/ROW/attempt-N.md.
