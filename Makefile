# corbleed build

TCLSH ?= tclsh
CORBLEED = $(TCLSH) corbleed/corbleed
DESIGN = design/mixer.tcl
TABLES = build/tables/mismatch.tbl

.PHONY: all netlist layout tables check-tables charts test clean

all: netlist layout tables

netlist: build/netlist/mixer.spice

build/netlist/mixer.spice: $(DESIGN) corbleed/corbleed corbleed/lib/design.tcl corbleed/lib/netlist.tcl
	$(CORBLEED) netlist $(DESIGN)

# Device tables, with the mismatch summary written last
tables: $(TABLES)

$(TABLES): corbleed/corbleed corbleed/lib/kit.tcl corbleed/lib/tables.tcl
	$(CORBLEED) tables

check-tables: tables
	$(CORBLEED) check-tables

charts: tables
	$(CORBLEED) charts

include layout/layout.mk

# Run the unit tests and the table check, then sign off what was just built
test: netlist layout tables
	$(TCLSH) tests/all.tcl
	$(CORBLEED) check-tables
	@status=0; signoff run signoff/mixer.toml || status=$$?; \
	echo "Open items in signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

clean:
	rm -rf build
