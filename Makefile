# corbleed build

TCLSH ?= tclsh
CORBLEED = $(TCLSH) corbleed/corbleed
DESIGN = design/mixer.tcl
TABLES = build/tables/mismatch.tbl
SIZES = build/netlist/mixer.sizes.tcl
SIZING = corbleed/corbleed corbleed/lib/design.tcl corbleed/lib/netlist.tcl corbleed/lib/kit.tcl \
	corbleed/lib/tables.tcl corbleed/lib/sizing.tcl

.PHONY: all netlist layout tables check-tables check-sizing noise-check noise-study sweep crossings charts model model-check model-fit datasheet test clean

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

# Static check of the noise sources on the schematic, its lines kept for the report
noise-check: netlist
	@status=0; $(CORBLEED) noise-check > build/noise-check.log || status=$$?; \
	cat build/noise-check.log; exit $$status

# Noise study outside CI: five runs on the extracted netlist of the last
# sign-off run and one on each sweep netlist at 0, 30 and 60 %; run it with -j
NOISE_RUNS = $(foreach run,1 2 3 4 5,build/noise/run$(run)/figure.log)
NOISE_SWEEP = $(foreach point,ratio00_off ratio00_on ratio30_off ratio30_on ratio60_off ratio60_on,build/noise/$(point)/figure.log)
EXTRACTED = build/signoff/mixer/netlists/mixer.spice

noise-study: $(NOISE_RUNS) $(NOISE_SWEEP) noise-check
	$(CORBLEED) noise-report

build/noise/run%/figure.log: $(EXTRACTED)
	@mkdir -p $(@D)
	$(CORBLEED) noise -n $(EXTRACTED) -o build/noise/run$* > $@.partial && mv $@.partial $@

build/noise/ratio%/figure.log: build/sweep/ratio%/mixer.spice
	@mkdir -p $(@D)
	$(CORBLEED) noise -n $< -o build/noise/ratio$* > $@.partial && mv $@.partial $@

# Bleed sweep on the schematic, outside CI
sweep: tables
	$(CORBLEED) sweep $(DESIGN)

# Corner crossings on the extracted block, outside CI: the specification's
# crossings, then every corner of signoff/crossings.toml
CROSSINGS = ss_cold_low,ss_cold_high,ff_hot_low,$(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/crossings.toml | paste -sd, -)

crossings: netlist layout
	signoff sim signoff/crossings.toml dc gain s11 --samples 0 --out build/signoff/crossings --corner $(CROSSINGS)
	$(CORBLEED) crossings

# Verilog-A model of the block, compiled by OpenVAF
model: build/model/mixer.osdi

build/model/mixer.osdi: views/mixer.va corbleed/lib/model.tcl
	$(CORBLEED) model-compile -m views/mixer.va -o $@

# Model against the last whole sign-off run
model-check: model
	$(CORBLEED) model-check

# Fit the model's parameters to the last whole sign-off run, outside CI
model-fit:
	$(CORBLEED) model-fit

# Datasheet: the benches on the schematic, then the last whole sign-off run
SCHEMATIC_BENCHES = dc gain s11 loft p1db ip3 noise

datasheet: netlist
	signoff sim signoff/mixer.toml $(SCHEMATIC_BENCHES) --schematic --out build/signoff/schematic
	$(CORBLEED) datasheet

include layout/layout.mk

# Run the unit tests and the table check, then sign off what was just built
test: netlist layout tables lef model
	$(TCLSH) tests/all.tcl
	$(CORBLEED) check-tables
	$(CORBLEED) check-sizing $(DESIGN)
	$(MAKE) noise-check
	$(MAKE) rules
	@status=0; signoff run signoff/mixer.toml || status=$$?; \
	$(MAKE) model-check || status=1; \
	$(MAKE) datasheet || status=1; \
	echo "Open items in signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

clean:
	rm -rf build
