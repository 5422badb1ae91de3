# Layout build

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPTS = $(wildcard layout/*.tcl)

.PHONY: layout
layout: build/layout/mixer.gds

# Magic quits with status 0 even when its script fails, so the rule checks
# that the GDS was written before it finishes the file.
build/layout/mixer.gds: $(LAYOUT_SCRIPTS) $(SIZES) corbleed/lib/design.tcl corbleed/lib/netlist.tcl
	rm -f $@
	SIZES=$(SIZES) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/mixer.tcl </dev/null
	test -f $@
	$(TCLSH) layout/finish_gds.tcl $@

# Kit rules LU.b and the spacing beside wide lines, measured on the block,
# with the lines kept for the report
.PHONY: rules
rules: build/layout/mixer.gds
	@status=0; klayout -b -r layout/kit_rules.py -rd gds=build/layout/mixer.gds > build/layout/kit-rules.txt || status=$$?; \
	cat build/layout/kit-rules.txt; exit $$status
