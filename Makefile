# corbleed build

TCLSH ?= tclsh
CORBLEED = $(TCLSH) corbleed/corbleed
DESIGN = design/mixer.tcl

.PHONY: all netlist layout test clean

all: netlist layout

netlist: build/netlist/mixer.spice

build/netlist/mixer.spice: $(DESIGN) corbleed/corbleed corbleed/lib/design.tcl corbleed/lib/netlist.tcl
	$(CORBLEED) netlist $(DESIGN)

include layout/layout.mk

# Run the unit tests, then sign off what was just built
test: netlist layout
	$(TCLSH) tests/all.tcl
	@status=0; signoff run signoff/mixer.toml || status=$$?; \
	echo "Open items in signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

clean:
	rm -rf build
