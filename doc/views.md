# Views of the read column

The column has four views beside its schematic and layout.

| view | file | checked by |
|---|---|---|
| xschem symbol | views/read_column.sym, placed by the testbench views/read_column_tb.sch | `make symbol` |
| LEF | views/read_column.lef, written by `make lef` | signoff's lef and rebuilt checks |
| LEF of the DAC | views/vread_dac.lef, written by `make lef` | signoff's lef and rebuilt checks in signoff/vread_dac.toml |
| Verilog-A | views/read_stage.va with views/read_stage_coefficients.va, compiled by OpenVAF | `make model-check` |
| datasheet | doc/datasheet.md with its plots in doc/datasheet/, written by `make datasheet` from a signoff run | tests/datasheet.test |

## Symbol

The symbol's pins are listed in the port order of the schematic's subcircuit. `make symbol` netlists the testbench with xschem and the kit's xschemrc into build/views and requires that the call of read_column names the ports of cells/read_column.spice in the same order and that the symbol's pin names follow the same order. The check creates ~/.xschem before it runs xschem, because xschem needs that folder and CI runs with an empty HOME. The testbench holds its sources in a code block and reads the cells from cells/, so its netlist runs in ngspice from build/views beside the kit's .spiceinit (row 0 at 5 kOhm, typical corner, 15.87 uA).

## LEF

The LEF is written by Magic (`lef write -hide`, layout/lef.tcl) from the built column. Every pin is the labelled piece of metal of its net, on the layer of the label, and every drawn layer is covered by obstructions over the whole cell except around the pins. Pin directions and uses follow the port table (vdd_read power, vss ground, the analog ports analog). signoff's lef check judges the size (30.66 by 166.19 um), that each of the 31 pins lies on metal of its own net and that no metal lies outside a pin or an obstruction, and the rebuilt check requires the committed LEF to equal the one built from the present layout. Both passed in `signoff run signoff/read_column.toml --only lef,rebuilt` on 2026-12-24. The same script writes views/vread_dac.lef from the built DAC (213.02 by 45.1 um, 9 pins), which signoff/vread_dac.toml judges in the same way. Neither judges the antenna areas that Magic writes, the pin directions and uses, nor whether a router can reach a pin through the obstructions.

## Verilog-A model

The Verilog-A model gives the bitline current of one read stage behind the locked termination (0.3 V behind 10 kOhm), as a current from bl to vss. Its terminals are bl, vss, vdd_read, v_read and body, which it only senses, and its parameters are the stored resistance r_mem and the corner (0 typical, 1 slow, 2 fast). The current at the corner's own supply, the nominal V_READ and zero body bias is a polynomial of degree 4 in the resistance, (R - 12.5 kOhm) / 7.5 kOhm. The gains to V_READ and to the body bias, each with a square term, and to the supply are polynomials of degree 2 in the same variable. Every coefficient is a quadratic in the temperature through 0, 27 and 85 C. `pausense verilog` (`make verilog`) runs the levels bench on the schematic of cells/ at every locked corner and temperature, and again with V_READ 50 mV up and down, the supply 24 mV up and the body 100 mV up and down, and writes the coefficients of row 0 to views/read_stage_coefficients.va, which the model includes. The fit took 54 ngspice runs and 73 core-seconds (`make verilog` under `taskset -c 6,7`, 2026-12-24).

`make model-check` compiles the model with OpenVAF and runs it in ngspice beside the levels bench on the schematic at the three corners and 0, 27 and 85 C. Every level of every row must lie within a quarter of the smallest step of the bench at the same point. On the committed sizing (`make model-check`, 2026-12-24) the worst error was 0.007 steps (slow, 27 C, row 1, 6 kOhm). `tclsh lib/pausense/views.tcl model build/views/read_stage.osdi INPUT OFFSET` runs the same comparison with one input (v_read, vdd or vbody) moved by the offset in the bench and the model alike, and CI does not run it. At the edges of the fitted span it gave a worst error over the nine points of 0.081 steps at V_READ 50 mV up, 0.052 steps at 50 mV down, 0.024 steps at +0.1 V and 0.029 steps at -0.1 V of body bias. Outside the span the error grows quickly, to 0.242 steps at V_READ 60 mV down and to 0.355 and 0.284 steps at +0.2 and -0.2 V of body bias (all at slow or fast and 0 C, 2026-12-24). The model holds only behind the locked termination, because the bitline voltage is not one of its inputs. The model holds the schematic's read stage only; the rows of the extracted column draw less, most at the far rows, and lie more than a quarter step from it, so levels and thresholds of the laid-out column are taken from the extracted column.

The model warns when V_READ or the body bias leaves the span of its fit, V_READ within 50 mV of the nominal (0.97 to 1.07 V) and the body from -0.1 to +0.1 V. The generator derives the span from its steps and writes it into the coefficients (vread_low, vread_high, body_low, body_high), so the span follows a refit. ngspice prints the warning with the instance name, for example `OSDI(debug) nstage0: read_stage: body bias of 0.2 V lies outside the fitted span of -0.1 to 0.1 V`. It is printed once for each instance when its input enters the region outside, in an operating point, a DC sweep or a transient, and again only after the input has come back into the span and left it once more. ngspice keeps no variable of the model from one evaluation to the next, so two internal flag nodes for each input carry that state. The warning comes at the second Newton iteration outside, and no input is judged while source stepping scales the sources, because both the first iteration after a step and the scaled sources would otherwise give a false warning. The supply is not judged. tests/verilog.test compiles the model and requires, at typical and 27 C, no warning 5 mV inside each bound and one warning 5 mV outside each bound, one warning for a DC sweep of V_READ across the upper bound, two for a transient that takes the body out of the span twice, and none under forced source stepping at the nominal point.

The model was checked by hand at 10 kOhm, typical and 27 C, where only the constant temperature terms count. With x = -1/3 the level terms give 14.12673 + 0.64804 - 0.02335 + 0.00050 - 0.00003 = 14.75190 uA. The compiled model gave 14.75190 uA in ngspice and the levels bench 14.75163 uA. A resistance term of the opposite sign would give 13.456 uA. The test verilog-5.1 repeats the hand calculation from the committed coefficients and requires the compiled model within 0.01 %.

## Datasheet

The datasheet, doc/datasheet.md with four SVG plots in doc/datasheet/, is generated. `make test` writes it into build/datasheet after `make signoff` (target datasheet-build), so CI fails when the datasheet cannot be written and leaves the committed copy as it is, and `make datasheet REPORT=PATH` takes the report of another run. `pausense datasheet` takes the rows, their worst figures, places and status from the spec check of the report, and it judges nothing anew. The per-point figures of its tables and plots come from the files that signoff leaves beside the report (spec/values.csv, the levels.dat of each levels run, the run.log of each strobe run and the post log of each mismatch sample). A missing or unreadable file, a report without its spec check, a figure that is not a number, an item that cannot be parsed and a count of mismatch samples other than the report's stop it with a message and exit 1, and the old datasheet is kept. The datasheet names its run by the verdict and a digest of the report's inputs, the netlists, layouts, LEF, testbenches and fault patches. The layout build clears the dates of every GDS, so a build of the same sources gives the same digest. `make test` then compares the committed copy with the one of its own sign-off (target datasheet-check, bin/datasheet_check), and fails when they name another run or differ in any line or plot, so the committed datasheet is always the one of the commit's sign-off. After a change of the design, `make signoff` and `make datasheet` renew it. That took 0.2 s on one core, and tests/datasheet.test took 2.7 s.

The mean and the least and greatest offsets of the mismatch table are the only figures that the generator computes. tests/datasheet.test compares them on its fixture with the same figures computed apart with Python's statistics module, and on the sign-off run above the generator's mean at 5 kOhm (15846.5 nA) equals the statistics module's mean of the same 300 samples (15846.48 nA), whose standard deviation is signoff's mc_sigma_5k (37.48283 nA).
