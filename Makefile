# PDK_ROOT comes from the environment; the kit's ngspice start-up file reads PDK
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS = body_tap read_stage row_driver read_column
NETLISTS = $(patsubst %,cells/%.spice,$(CELLS)) cells/bias.spice
LAYOUT_SOURCES = $(wildcard layout/*.tcl) design/sizing.tcl

.PHONY: all size fit trends netlist layout signoff test unit clean

all: signoff

# the main job: sizing on the default specification, then netlists and layouts from it
size:
	bin/pausense size
	$(MAKE) netlist layout

fit:
	bin/pausense fit

trends:
	bin/pausense trends

netlist: $(NETLISTS)

$(NETLISTS) &: lib/pausense/netlist.tcl design/sizing.tcl
	bin/pausense netlist

layout: build/gds/read_column.gds

build/gds/read_column.gds: $(LAYOUT_SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl < /dev/null > build/magic.log 2>&1 \
	    || { tail -30 build/magic.log; exit 1; }

signoff: netlist layout
	signoff run signoff/read_column.toml

unit: netlist layout
	tclsh tests/all.tcl

test: unit signoff

clean:
	rm -rf build
