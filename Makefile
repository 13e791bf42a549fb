PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/thetra.toml

CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
LIBRARY := $(wildcard lib/*.tcl)
MAGS := $(CELLS:%=build/mag/%.mag)
PRIMITIVES := $(filter diffpair_% mirror_% bank_% tgate_% mimarray_% ptapring_% dnwring_% pnparray_%,$(CELLS))
BLOCKS := ota comparator cmfb

export PDK_ROOT

.PHONY: all layout seq test check-layout signoff mc clean
.DELETE_ON_ERROR:

all: layout seq signoff

layout: $(MAGS)

build/mag/ota.mag: design/ota_sizes.txt

# The comparator and the CMFB save their own copies of the primitives they
# place as parts of the same names, so each runs after the primitives'
# scripts and not beside them. The prerequisites are order-only, so that a
# later change to a primitive's file is checked as it stands and not drawn
# over by a rebuilt block.
build/mag/comparator.mag: | build/mag/diffpair_n_w5l1x8.mag
build/mag/cmfb.mag: | build/mag/tgate_w10l0p15x2.mag build/mag/tgate_w0p42l0p3x2.mag

build/mag/%.mag: layout/%.tcl $(LIBRARY)
	@mkdir -p build/log
	THETRA_SCRIPT=$< $(MAGIC) lib/batch.tcl </dev/null >build/log/$*.log 2>&1 || { cat build/log/$*.log; exit 1; }

# The generator writes the supply weights after every program's files, so
# they stand for the whole set.
seq: build/seq/supply.weights

build/seq/supply.weights: seq/gen.tcl seq/steps.txt seq/groups.txt seq/programs.txt
	tclsh seq/gen.tcl -out build/seq

# The switch test reads the model header and figure of this run. A failed
# run is left for the test to report.
ROUTE := build/signoff/thetra.sim.tgate_ron/spec/tgate_ron/ss_m40/run.log

test: $(ROUTE)
	tclsh tests/all.tcl

$(ROUTE): benches/tgate_ron.sp $(wildcard spice/tgate_*.spice) $(CONFIG)
	-signoff sim $(CONFIG) tgate_ron --corner ss_m40 --schematic

# The primitives inside a block are the parts that its layout uses.
check-layout: $(PRIMITIVES:%=build/mag/%.mag) $(BLOCKS:%=build/mag/%.mag)
	@mkdir -p build/log
	@parts=$$(sed -n 's|^use \([^ ]*\) .*|build/mag/\1.mag|p' $(BLOCKS:%=build/mag/%.mag) | sort -u); \
	[ -n "$$parts" ] || { echo "check-layout: no parts found in $(BLOCKS)"; exit 1; }; \
	THETRA_LAYOUTS="$(PRIMITIVES:%=build/mag/%.mag) $$parts" $(MAGIC) checks/matching.tcl </dev/null >build/log/check-layout.log 2>&1; status=$$?; \
	if [ -f build/check/report ]; then cat build/check/report; else cat build/log/check-layout.log; status=1; fi; \
	exit $$status

signoff: layout seq
	signoff run $(CONFIG); status=$$?; \
	cat build/signoff/thetra/spec/table.md; exit $$status

# The samples run at the corner where signoff run takes the stretch row's 40.
SAMPLES := 500
MC_CORNER := tt_m40
MC_RUN = signoff sim $(CONFIG) comparator --corner $(MC_CORNER) --samples $(SAMPLES)

mc: layout
	@mkdir -p build/log
	$(MC_RUN) >build/log/mc.log 2>&1 || { tail -20 build/log/mc.log; exit 1; }
	tclsh benches/samples.tcl build/signoff/thetra.sim.comparator/spec/comparator offset_mv $(SAMPLES) \
		"$(MC_RUN) at $$(git rev-parse --short HEAD 2>/dev/null || echo 'an unknown commit')" doc/comparator_mc.txt

clean:
	rm -rf build
