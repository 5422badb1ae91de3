# corbleed build

TCLSH ?= tclsh
CORBLEED = $(TCLSH) corbleed/corbleed
DESIGN = design/mixer.tcl
TABLES = build/tables/mismatch.tbl
SIZES = build/netlist/mixer.sizes.tcl
SIZING = corbleed/corbleed corbleed/lib/blocks.tcl $(wildcard corbleed/lib/blocks/*.tcl) corbleed/lib/design.tcl \
	corbleed/lib/netlist.tcl corbleed/lib/kit.tcl corbleed/lib/tables.tcl corbleed/lib/sizing.tcl

.PHONY: all netlist layout tables check-tables check-sizing noise-check noise-study sweep sweep-hv crossings charts model model-check model-fit datasheet lobuf-schematic padriver-schematic mixer_hv-schematic mixer_hv-cascode-study mixer_hv-cascode-extracted test clean

all: netlist layout tables

# Netlists and sizes of every block, sized from its design inputs. The LO
# buffer is sized against the committed netlist of the mixer that it drives.
BLOCKS = mixer lobuf padriver mixer_hv
netlist: $(BLOCKS:%=build/netlist/%.spice)

build/netlist/mixer.spice: $(DESIGN) $(TABLES) $(SIZING)
	$(CORBLEED) size $(DESIGN)

build/netlist/lobuf.spice: design/lobuf.tcl netlist/mixer.spice $(TABLES) $(SIZING)
	$(CORBLEED) size design/lobuf.tcl

build/netlist/padriver.spice: design/padriver.tcl $(TABLES) $(SIZING)
	$(CORBLEED) size design/padriver.tcl

build/netlist/mixer_hv.spice: design/mixer_hv.tcl $(TABLES) $(SIZING)
	$(CORBLEED) size design/mixer_hv.tcl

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
	$(CORBLEED) check-sizing design/lobuf.tcl
	$(CORBLEED) check-sizing design/padriver.tcl
	$(CORBLEED) check-sizing design/mixer_hv.tcl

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

# Bleed sweep of the hv mixer on the schematic, outside CI
sweep-hv: tables
	$(CORBLEED) sweep design/mixer_hv.tcl -b benches/mixer_hv/gain.sp -o reports/bleed-sweep-hv.md

# Corner crossings on the extracted blocks, outside CI: the specification's
# crossings, then every corner of signoff/crossings.toml, the LO buffer's
# drive and chain at every corner of signoff/lobuf_crossings.toml, and the
# PA driver's benches at every corner of signoff/padriver_crossings.toml
CROSSINGS = ss_cold_low,ss_cold_high,ff_hot_low,$(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/crossings.toml | paste -sd, -)
LOBUF_CROSSINGS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/lobuf_crossings.toml | paste -sd, -)
PADRIVER_CROSSINGS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/padriver_crossings.toml | paste -sd, -)

# signoff sim exits 1 when a figure misses its row, so the report is still
# written from both runs, and make then fails with the runs' status.
crossings: netlist layout
	@status=0; \
	signoff sim signoff/crossings.toml dc gain s11 --samples 0 --out build/signoff/crossings --corner $(CROSSINGS) || status=$$?; \
	signoff sim signoff/lobuf_crossings.toml drive chain --samples 0 --out build/signoff/lobuf_crossings --corner $(LOBUF_CROSSINGS) || status=$$?; \
	signoff sim signoff/padriver_crossings.toml dc zin s22 p1db chain --samples 0 --out build/signoff/padriver_crossings --corner $(PADRIVER_CROSSINGS) || status=$$?; \
	$(CORBLEED) crossings && exit $$status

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

# Every bench of the LO buffer on the schematic at every corner and over
# the samples, and its report, outside CI
lobuf-schematic: netlist
	signoff sim signoff/lobuf.toml dc drive s11 chain loft --schematic --out build/signoff/lobuf-schematic
	$(CORBLEED) schematic-report -c signoff/lobuf.toml -t "LO buffer on the schematic"

# Every bench of the PA driver on the schematic at every corner, with the
# mixer as its source, and its report, outside CI
padriver-schematic: netlist
	signoff sim signoff/padriver.toml dc zin s22 p1db chain --schematic --out build/signoff/padriver-schematic
	$(CORBLEED) schematic-report -c signoff/padriver.toml -t "PA driver on the schematic"

# Every bench of the hv mixer on the schematic at every corner and over
# the samples, with the LO buffer in the chain row, and its report, outside CI
mixer_hv-schematic: netlist
	signoff sim signoff/mixer_hv.toml dc gain s11 loft p1db chain --schematic --out build/signoff/mixer_hv-schematic
	$(CORBLEED) schematic-report -c signoff/mixer_hv.toml -t "Cascoded mixer on sg13_hv on the schematic"

# The cascode study, outside CI: the same netlist with each cascode shorted
# from drain to source, for gain and P1dB at every corner and the LO
# feedthrough and 2LO over the samples
mixer_hv-cascode-study: netlist
	sed -e 's/^XMC\([12]\) \(CN[12]\) VCAS \(DN[12]\) .*/VSHORT\1 \2 \3 0/' build/netlist/mixer_hv.spice > build/netlist/mixer_hv_shorted.spice
	signoff sim benches/mixer_hv/shorted.toml gain p1db loft --schematic --out build/signoff/mixer_hv-shorted

# The cascode study on the extracted netlist of the last whole sign-off run,
# outside CI: every cascode finger, a device whose gate is on VCAS between a
# CN and a DN piece, becomes a 0 V source, and the fingers found must be
# those of XMC1 and XMC2 in the committed netlist
HV_EXTRACTED = build/signoff/mixer_hv/netlists/mixer_hv.spice
HV_SHORTED = build/netlist/mixer_hv_extracted_shorted.spice

mixer_hv-cascode-extracted: $(HV_EXTRACTED)
	@mkdir -p $(dir $(HV_SHORTED))
	sed -E 's/^X(\S+) ((cn|dn)[12]\S*) vcas\S* ((cn|dn)[12]\S*) \S+ sg13_hv_nmos .*/VSHORT\1 \2 \4 0/' $(HV_EXTRACTED) > $(HV_SHORTED)
	@fingers=$$(sed -n -E 's/^XMC[12] .* ng=([0-9]+) m=([0-9]+)$$/\1 \2/p' netlist/mixer_hv.spice | awk '{n += $$1 * $$2} END {print n + 0}'); \
	shorted=$$(grep -c '^VSHORT' $(HV_SHORTED)); \
	echo "mixer_hv-cascode-extracted: $$shorted cascode fingers shorted, $$fingers in netlist/mixer_hv.spice"; \
	test "$$shorted" -gt 0 && test "$$shorted" -eq "$$fingers"
	signoff sim benches/mixer_hv/shorted_extracted.toml gain p1db loft --schematic --out build/signoff/mixer_hv-shorted-extracted

# Datasheets of the mixer and the hv mixer: the benches on the schematic,
# then each block's last whole sign-off run; they stay out of CI, and each
# committed datasheet names its run
SCHEMATIC_BENCHES = dc gain s11 loft p1db ip3 noise

datasheet: netlist
	signoff sim signoff/mixer.toml $(SCHEMATIC_BENCHES) --schematic --out build/signoff/schematic
	$(CORBLEED) datasheet
	signoff sim signoff/lobuf.toml dc drive s11 chain loft --schematic --out build/signoff/lobuf-schematic
	$(CORBLEED) datasheet -c lobuf
	signoff sim signoff/padriver.toml dc zin s22 p1db chain --schematic --out build/signoff/padriver-schematic
	$(CORBLEED) datasheet -c padriver
	signoff sim signoff/mixer_hv.toml dc gain s11 loft p1db chain --schematic --out build/signoff/mixer_hv-schematic
	$(CORBLEED) datasheet -c mixer_hv

include layout/layout.mk

# Stages of make test, in the order of the summary. The build comes first
# and every other stage waits for it. Sign-off comes next, because it is the
# longest and make starts the stages in this order.
UNIT_STAGES = $(patsubst tests/%.test,unit-%,$(wildcard tests/*.test))
STAGES = build signoff-mixer signoff-lobuf signoff-padriver signoff-mixer_hv $(UNIT_STAGES) check-tables check-sizing \
	check-sizing-lobuf check-sizing-padriver check-sizing-mixer_hv noise-check rules \
	model-check charts
STAGE = bash tests/stage.sh
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)

.PHONY: test-stages $(addprefix stage-,$(STAGES))

# Run every stage side by side, as many at once as there are cores, each
# with its own log; then print each stage's verdict and the open items
test:
	@rm -rf build/stages
	@$(MAKE) --no-print-directory -j$(JOBS) --output-sync=target test-stages

test-stages: $(addprefix stage-,$(STAGES))
	@$(STAGE) summary $(STAGES)

stage-build:
	@$(STAGE) build $(MAKE) --no-print-directory netlist layout tables lef model

stage-signoff-mixer: stage-build
	@$(STAGE) signoff-mixer signoff run signoff/mixer.toml

stage-signoff-lobuf: stage-build
	@$(STAGE) signoff-lobuf signoff run signoff/lobuf.toml

stage-signoff-padriver: stage-build
	@$(STAGE) signoff-padriver signoff run signoff/padriver.toml

stage-signoff-mixer_hv: stage-build
	@$(STAGE) signoff-mixer_hv signoff run signoff/mixer_hv.toml

$(addprefix stage-,$(UNIT_STAGES)): stage-unit-%: stage-build
	@$(STAGE) unit-$* $(TCLSH) tests/all.tcl -file $*.test

stage-check-tables: stage-build
	@$(STAGE) check-tables $(CORBLEED) check-tables

stage-check-sizing: stage-build
	@$(STAGE) check-sizing $(CORBLEED) check-sizing $(DESIGN) -o build/netlist/check/mixer.spice

stage-check-sizing-lobuf: stage-build
	@$(STAGE) check-sizing-lobuf $(CORBLEED) check-sizing design/lobuf.tcl -o build/netlist/check/lobuf.spice

stage-check-sizing-padriver: stage-build
	@$(STAGE) check-sizing-padriver $(CORBLEED) check-sizing design/padriver.tcl -o build/netlist/check/padriver.spice

stage-check-sizing-mixer_hv: stage-build
	@$(STAGE) check-sizing-mixer_hv $(CORBLEED) check-sizing design/mixer_hv.tcl -o build/netlist/check/mixer_hv.spice

stage-noise-check: stage-build
	@$(STAGE) noise-check $(MAKE) --no-print-directory noise-check

stage-rules: stage-build
	@$(STAGE) rules $(MAKE) --no-print-directory rules

# The model is compared with the sign-off run that this make test made
stage-model-check: stage-build stage-signoff-mixer
	@$(STAGE) model-check $(CORBLEED) model-check

stage-charts: stage-build
	@$(STAGE) charts $(CORBLEED) charts

clean:
	rm -rf build
