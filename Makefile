# PDK_ROOT comes from the environment; the kit's ngspice start-up file reads PDK
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS = body_tap read_stage row_driver read_replica strobe_delay read_column
DAC_CELLS = gate_inv gate_nand2 gate_nor2 gate_nor3 dac_decoder vread_dac
NETLISTS = $(patsubst %,cells/%.spice,$(CELLS) $(DAC_CELLS)) $(patsubst %,cells/%.cdl,$(CELLS) vread_dac) cells/bias.spice
LAYOUT_SOURCES = $(wildcard layout/*.tcl) layout/extblock.py lib/pausense/netlist.tcl design/sizing.tcl design/replica.tcl design/dac.tcl

# the specification of fit, size, trends and strobe; empty for spec/read_path.tcl
SPEC =

.PHONY: all help size fit trends strobe dac verilog model-check netlist layout rules lvs-klayout symbol lef signoff signoff-crossings signoff-dac datasheet datasheet-build datasheet-check test unit clean

all: signoff

help:
	@echo "make size            pausense size on the specification (SPEC=), then netlists and layouts"
	@echo "make test            unit tests, rule scripts, KLayout LVS, view checks, signoff and the datasheet in build/"
	@echo "make fit             fit the square-law device model into model/params.tcl"
	@echo "make trends          the document's sizing trends into doc/trends.md"
	@echo "make strobe          replica load and chain from the extracted column, then netlists and layouts"
	@echo "make dac             the V_READ trim DAC from its rows and the last sign-off's adapt runs, then netlists"
	@echo "make verilog         Verilog-A coefficients of the read stage"
	@echo "make netlist         netlists of every cell in cells/ from the sizing"
	@echo "make layout          GDS of every cell in build/gds with Magic"
	@echo "make rules           the rule scripts of rules/ on every built cell"
	@echo "make lvs-klayout     the kit's KLayout LVS on every cell (LVS_CELLS= for some)"
	@echo "make symbol          the xschem symbol's testbench against the schematic"
	@echo "make lef             LEF views of the column and the DAC in build/views"
	@echo "make model-check     the Verilog-A model against the levels testbench"
	@echo "make signoff         signoff run on the column (also make or make all)"
	@echo "make signoff-crossings signoff run on the column's strobe at the crossings of rppd and transistors"
	@echo "make signoff-dac     signoff run on the V_READ trim DAC with the column as its load"
	@echo "make datasheet       doc/datasheet.md from the last signoff run"
	@echo "make datasheet-build the datasheet into build/datasheet"
	@echo "make datasheet-check the committed datasheet against the one of this sign-off"
	@echo "make unit            netlists, layouts and the tcltest files of tests/"
	@echo "make clean           remove build/"

# the main job: sizing on the specification, then netlists and layouts from it
size:
	bin/pausense size $(SPEC)
	$(MAKE) netlist layout

fit:
	bin/pausense fit $(SPEC)

trends:
	bin/pausense trends $(SPEC)

# replica load and chain from the extracted column, then netlists and layouts from them
strobe:
	bin/pausense strobe $(SPEC)
	$(MAKE) netlist layout

netlist: $(NETLISTS)

$(NETLISTS) &: lib/pausense/netlist.tcl design/sizing.tcl design/replica.tcl design/dac.tcl
	bin/pausense netlist

layout: build/gds/read_column.gds

build/gds/read_column.gds: $(LAYOUT_SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl < /dev/null > build/magic.log 2>&1 \
	    || { tail -30 build/magic.log; exit 1; }
	"$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}" layout/extblock.py $(patsubst %,build/gds/%.gds,$(CELLS)) build/gds/vread_dac.gds

# rule scripts of rules/ on every built cell, results in build/rules/CELL
rules: layout
	@status=0; \
	for gds in build/gds/*.gds; do \
	    cell=$$(basename $$gds .gds); \
	    mkdir -p build/rules/$$cell; \
	    for rule in latchup_tie wide_metal_space ring_closure; do \
	        "$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}" rules/$$rule.py $$gds $$cell > build/rules/$$cell/$$rule.txt 2>&1 \
	            || status=1; \
	        echo "$$cell: $$(tail -1 build/rules/$$cell/$$rule.txt)"; \
	    done; \
	done; \
	exit $$status

# the kit's KLayout LVS on every cell of the signoff configuration, or on LVS_CELLS;
# results in build/lvs_klayout/CELL
lvs-klayout: netlist layout
	bin/lvs_klayout $(LVS_CELLS)

lef: build/views/read_column.lef

build/views/read_column.lef: build/gds/read_column.gds layout/lef.tcl
	@mkdir -p build/views
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null > build/views/lef.log 2>&1 \
	    || { tail -30 build/views/lef.log; exit 1; }
	@for view in build/views/read_column.lef build/views/vread_dac.lef; do \
	    test -s $$view || { tail -30 build/views/lef.log; echo "no $$view written"; exit 1; }; \
	done

# the Verilog-A model compiled by OpenVAF, against the levels bench on the schematic
build/views/read_stage.osdi: views/read_stage.va views/read_stage_coefficients.va
	@mkdir -p build/views
	openvaf views/read_stage.va -o $@

model-check: netlist build/views/read_stage.osdi
	tclsh lib/pausense/views.tcl model build/views/read_stage.osdi

verilog:
	bin/pausense verilog $(SPEC)

# the DAC takes the best V_READ from the adapt runs of the column's last sign-off
dac:
	bin/pausense dac
	$(MAKE) netlist

# the symbol's testbench netlisted by xschem, its call of read_column against the schematic
symbol: netlist
	tclsh lib/pausense/views.tcl symbol views/read_column_tb.sch cells/read_column.spice read_column build/views

# Magic orders its extraction by memory address, so a parasitic capacitance can land on
# another terminal node of its net from run to run; without address randomisation the
# extracted netlists and the figures repeat
SIGNOFF = setarch $(shell uname -m) -R signoff

signoff: netlist layout lef
	$(SIGNOFF) run signoff/read_column.toml

signoff-dac: netlist layout lef
	$(SIGNOFF) run signoff/vread_dac.toml

# the strobe testbench at the crossings of the replica's rppd against the transistors
signoff-crossings: netlist layout
	$(SIGNOFF) run signoff/read_column_crossings.toml

# the datasheet from the report of a signoff run, into doc/; make test writes it into
# build/datasheet instead, so a test run leaves the committed one as it is
REPORT = build/signoff/read_column/report.json

datasheet:
	bin/pausense datasheet $(REPORT)

datasheet-build:
	bin/pausense datasheet $(REPORT) build/datasheet

# the committed datasheet must be the one of this commit's sign-off
datasheet-check: datasheet-build
	bin/datasheet_check

unit: netlist layout
	tclsh tests/all.tcl

test: unit rules lvs-klayout symbol model-check signoff signoff-crossings signoff-dac datasheet-check

clean:
	rm -rf build
