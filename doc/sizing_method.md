# Sizing method

pausense size chooses the sizing of the read stage and row driver in design/sizing.tcl. It sweeps MP1's width, MN1's and MN2's width and length and V_READ by the square law, simulates batches of candidates and a refinement in ngspice, and judges every candidate against the rows of the specification on the schematic column, with mismatch runs of the column. pausense strobe then sizes the replica and the chain in design/replica.tcl on the extracted column.

## Specification entries

A specification holds the entries below, one a line (README, section "pausense", gives the format with an example).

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

## Constraints and ranking

A point of the sweep must hold at every corner and temperature: the read power within the budget, MN1 saturated with 50 mV to spare, node B at the highest level 100 mV above MN2's threshold, MN2 linear with 50 mV to spare, and the stage drawable within the area. Points are ranked by the smallest step at the worst corner and temperature, taken over V_READ and V_READ plus and minus the trim span, and area breaks ties. The predicted mismatch spacing at the typical corner must reach the target plus two standard errors of a 300-sample sigma (3.245 for a target of 3). In the ngspice runs MN1's saturation and MN2's linear region are judged from the kit model's own V_DSAT. The compensation device is sized at MN1's length and 0.38 times MN1's width (doc/design_review.rst, kickback study).

## Search

Every point of the sweep keeps its numbers, and the constraints are applied afterwards, so that corrections filter the same points again. The search is bounded by 856 stage runs (one stage at one corner and temperature over every level), a three-hundredth of the brute-force grid of the benchmark, and a candidate costs 27 of them (nine points at V_READ and V_READ plus and minus the trim span). The first batch is simulated with the model as fitted. From its candidates pausense fits the least offsets of MN1's and MN2's spare (the kit's V_DSAT against the model's), the greatest ratio of read power and the least ratio of the typical step (ngspice over model), and filters and ranks again. A batch holds at most five candidates, one of each MN1 and MN2 geometry. Batches go on while the best ngspice objective grows by more than 1 % and the count allows, and the best is then refined at V_READ plus and minus 10 and 20 mV and one step of MN2's width, length or both either way.

## Acceptance on the column

Every candidate that holds in ngspice is then judged on the schematic column of eight rows before anything is written, together with the committed sizing where design/sizing.tcl was written by pausense size from the same specification (its first line says so). The netlist generator writes each candidate's cells with the replica of design/replica.tcl into a run folder of its own. At the nine points of the specification, each with the rppd section, v_read source and bitline load of the locked corner of the same name, the levels testbench gives the smallest step over the eight rows, the sign of the steps and the read power, the strobe testbench reads row 7 at 20 kOhm, and the adapt testbench gives the trim gain at the candidate's own V_READ and the body gain. The standby testbench runs at the highest temperature, and the stage area is that of the layout code. A candidate is refused when it misses min_step, step_sign or standby_current, when its read power exceeds the specification's budget, when the later of the 20 kOhm level's settling to half a step and its strobe comes after the pattern testbench's read of 45 ns, or when trim_gain, body_gain or stage_area falls past the lower of its target and the committed sizing's figure (the target alone where no sizing is committed). A run of the column that fails refuses its candidate. An accepted committed sizing gives way only to a candidate at least as good on each of those three stretch rows. The rest are ranked by the stretch rows whose targets they meet, then by the larger smallest step.

## Mismatch runs

The first two of that ranking get a mismatch run, the second replaced by the committed sizing where it is not among them. A run holds 300 fixed-seed samples of the column at typical and 27 C, each one ngspice run of the levels testbench (benches/levels.sp) with the kit's mismatch sections and a seed of its own, 101 to 400. The deck reads mos_tt_mismatch of cornerMOShv.lib with mm_ok=1 and res_typ of cornerRES.lib for the replica's rppd; the column holds no low-voltage device, so cornerMOSlv.lib is not read. benches/levels.tcl gives the smallest step of each sample over the eight rows and row 0's read current at 5 and 20 kOhm, and the mean smallest step over the sigma of row 0's current is the spacing at each end. Where it reaches 3.245 at both ends, the target of 3 plus two standard errors of a 300-sample sigma, it counts as one more stretch row met (mc_spacing), and the better of the two by the same ranking is written. The spacing refuses no candidate: where neither reaches it, pausense size writes the better one and prints the spacing that it reached. A missing or unreadable levels.dat of any sample stops the search. The runs of the column and the mismatch runs are counted apart from the stage runs. doc/sizing.md gives every judged candidate with its figures and verdict, the floors, and each mismatch run with both sigmas and spacings, the row that holds the smallest step in the most samples and the core-seconds of its ngspice runs.

`tclsh benches/sizing/acceptance.tcl` runs the mismatch run alone on design/sizing.tcl or on another sizing, and a second argument sets another first seed. At the sizing signed before (V_READ 1.02 V) it gave a mean smallest step of 206.61 nA and sigmas of 35.51 nA at 5 kOhm and 68.46 nA at 20 kOhm, so spacings of 5.818 and 3.018. Row 7 held the smallest step in 48 of the 300 samples, more than any other row. The run took 288 core-seconds and 148 s under `taskset -c 0,7` with PAUSENSE_JOBS=2 (2026-12-25). The former acceptance of pausense size took the spacing floor as a filter and refused that sizing, so `make size` wrote MN1 8/6, MN2 8/6 and V_READ 0.93 V, which failed read_pattern in the sign-off (doc/attempts/mc_spacing/attempt-1.md). The acceptance above replaced it.

## Run on the default specification

In the run of `make size` on the default specification recorded in doc/sizing.md (2026-12-25), 7 of the 16 candidates judged held every row. The committed sizing at V_READ 1.02 V met two stretch rows (trim gain 19.45 % under its target), and the same devices at 1.01 V met three (trim gain 26.83 %, body gain 19.90 %, area 284.8 um2), so the tool wrote 1.01 V. Neither reached the spacing: 2.982 sigma at 20 kOhm at 1.01 V and 3.018 at 1.02 V. Candidates at 0.99 and 1.00 V were also at least as good on the three stretch rows, with smaller steps. MN2 6/3 at 1.01 V, which met three stretch rows, lowered the body gain to 18.28 % and did not replace the committed sizing, and every candidate with MN2 8/6 fell under a body gain of 10 %.

## Comparison with the sign-off testbenches

The acceptance's figures were compared once with signoff's own testbenches on the same schematic. `signoff sim signoff/read_column.toml adapt strobe levels standby --schematic --samples 0` at the written sizing (2026-12-25, run in the project's root on commit 9a29fbd's design) gave a smallest step of 174.97 nA (fast, 85 C), a read power of 37.494 uW (fast, 0 C), a standby current of 0.3851 nA (fast, 85 C), a latest strobe of 34.314 ns at slow and 85 C with settling at 20.68 ns, a trim gain of 26.826 % (fast, 0 C) and a body gain of 19.895 % (slow, 0 C), against 175.0 nA, 37.49 uW, 0.385 nA, 34.31 ns, 26.83 % and 19.90 % in the acceptance's row of the same sizing (doc/sizing.md), equal to every printed digit. The strobe testbench of the acceptance reads row 7 only, and signoff's, which reads more rows, printed the same strobe_ns.

The column figure was compared once with the sign-off's own levels testbench, at the sizing signed before (V_READ 1.02 V). `signoff sim signoff/read_column.toml levels --schematic --corner typical` (2026-12-25) gave 206.6528 nA for mc_step_mean, 36.83702 nA for mc_sigma_5k and 69.64704 nA for mc_sigma_20k over its 300 samples, and its deck of sample N sets seed N. The acceptance with seeds 1 to 300 (`tclsh benches/sizing/acceptance.tcl design/sizing.tcl 1`, 254 core-seconds) gave 206.65 nA, 36.84 nA and 69.65 nA, spacings of 5.610 and 2.967. In all 300 samples the smallest step, its row and row 0's currents at 5 and 20 kOhm equal those in signoff's post log of the same seed to every printed digit. The acceptance's own seeds draw a set apart from the sign-off's, and the sign-off judges the extracted column, whose step is lower (the document Verification of the read column, section "Signed figures").

## Netlist minimums

pausense netlist refuses a sizing value that is not a number and a width or length under the kit's minimum, naming the key and the file. The minimums are those of the kit's KLayout device library.

| device | least width (um) | least length (um) |
|---|---|---|
| sg13_hv_nmos | 0.30 | 0.45 |
| sg13_hv_pmos | 0.30 | 0.40 |
| rppd | 0.50 | 0.50 |

## Replica and chain

pausense strobe keeps a count of load devices and chain stages only when the margin (strobe delay over the settling time of the 20 kOhm level to half a step, less one) is at least 10 % at every corner, temperature and crossing, and when the margin with the rppd shorted falls below 10 % at some locked corner, which a replica that follows the resistance must show. A candidate that holds there is then read in the mismatch samples of the stretch row strobe_margin_mc, at its corner and temperature (fast, 0 C) and in its count of samples (40), with the strobe_mc testbench, the kit's mismatch sections and one seed a sample from 1, as signoff reads them, and it is kept only if every sample holds 10 %. doc/strobe.md gives the least sample of every candidate and what the guard band costs in read time. In the run of `make strobe` on 2026-12-25 at the present sizing, the chosen six load devices and three chain stages gave 17.0989 % in their least sample (sample 32, settling 20.0514 ns, strobe 23.48 ns), against 17.0985 % for sample 32 of strobe_margin_mc in the sign-off run that the datasheet names, and every candidate that held the nominal margin held it in all 40 samples, so the samples cost no read time. The walk starts from 11 load devices and one chain stage, whatever the replica in place, so that a rerun on the same sizing tries the same candidates. It moves the load by one device at a time, then tries one device fewer with more chain stages, and keeps the candidate whose strobe is earliest at its slowest point. The corners and the v_read source and bitline load come from the locked limits, signoff/read_column.limits.toml, and the crossings of the rppd against the transistors from the corners that the row strobe_margin_crossings of signoff/read_column_crossings.toml names: slow transistors with the low rppd (bcs) and fast ones with the high rppd (wcs), each at 1.14 and at 1.26 V. The locked fast corner strobes earliest, but slow transistors with the low rppd at 1.26 V settle 3.1 ns later than it at 0 C while their strobe comes only 1.6 ns later (doc/strobe.md), so that crossing has the least margin, and it sets the count of chain stages, whose delay follows the transistors.
