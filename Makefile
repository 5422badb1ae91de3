# corbleed build

TCLSH ?= tclsh
CORBLEED = $(TCLSH) corbleed/corbleed
DESIGN = design/mixer.tcl
TABLES = build/tables/mismatch.tbl
SIZES = build/netlist/mixer.sizes.tcl
SIZING = corbleed/corbleed corbleed/lib/design.tcl corbleed/lib/netlist.tcl corbleed/lib/kit.tcl \
	corbleed/lib/tables.tcl corbleed/lib/sizing.tcl

.PHONY: all netlist layout tables check-tables check-sizing sweep charts test clean

all: netlist layout tables

# Netlist and sizes of the mixer, sized from the design inputs
netlist: build/netlist/mixer.spice

build/netlist/mixer.spice: $(DESIGN) $(TABLES) $(SIZING)
	$(CORBLEED) size $(DESIGN)

$(SIZES): build/netlist/mixer.spice

# Device tables, with the mismatch summary written last
tables: $(TABLES)

$(TABLES): corbleed/corbleed corbleed/lib/kit.tcl corbleed/lib/tables.tcl
	$(CORBLEED) tables

check-tables: tables
	$(CORBLEED) check-tables

charts: tables
	$(CORBLEED) charts

check-sizing: tables
	$(CORBLEED) check-sizing $(DESIGN)

# Bleed sweep on the schematic, outside CI
sweep: tables
	$(CORBLEED) sweep $(DESIGN)

include layout/layout.mk

# Run the unit tests and the table check, then sign off what was just built
test: netlist layout tables
	$(TCLSH) tests/all.tcl
	$(CORBLEED) check-tables
	$(CORBLEED) check-sizing $(DESIGN)
	@status=0; signoff run signoff/mixer.toml || status=$$?; \
	echo "Open items in signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

clean:
	rm -rf build
