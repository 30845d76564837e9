# Rechold build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LOCK ?= ../shared/lock

CELLS := $(basename $(notdir $(filter-out cells/build.tcl,$(wildcard cells/*.tcl))))
LIBRARY := $(wildcard lib/*.tcl)
GDS := $(patsubst %,build/gds/%.gds,$(CELLS))
REDUCED := build/reduced/ota.spice

.PHONY: all test own-tests signoff sizing designtime lock clean

all: $(GDS)

# Draw one cell and write its subcircuit
build/gds/%.gds: cells/%.tcl $(LIBRARY) cells/build.tcl
	@mkdir -p build/log
	CELLS=$* $(MAGIC) cells/build.tcl > build/log/$*.log 2>&1 || { cat build/log/$*.log; exit 1; }
	@grep '^rechold:' build/log/$*.log

# The OTA draws the library's pair and mirrors from their own scripts
build/gds/ota.gds: cells/pair_ota.tcl cells/fold_ota.tcl cells/sink_ota.tcl

# Extract the OTA with R and C and reduce it for its benches
# An empty reduced netlist lets signoff extract the layout before the reduction exists.
build/extracted/ota.spice: build/gds/ota.gds build/gds/pair_ota.gds build/gds/fold_ota.gds build/gds/sink_ota.gds netlist/ota.spice
	signoff extract signoff/sample_hold.toml ota -D reduced=

build/reduced/%.spice: build/extracted/%.spice reduce/reduce.tcl
	tclsh reduce/reduce.tcl $< $@

own-tests: all
	tclsh tests/run.tcl

test: own-tests build/sizing/sizing.md $(REDUCED)
	signoff run signoff/primitives.toml
	tclsh tests/extracted.tcl
	signoff run signoff/sample_hold.toml

signoff: all $(REDUCED)
	signoff run signoff/primitives.toml
	signoff run signoff/sample_hold.toml

# Recompute the design equations and refresh doc/sizing.md
sizing: build/sizing/sizing.md
	cp build/sizing/sizing.md doc/sizing.md

build/sizing/sizing.md: sizing/sizing.tcl sizing/equations.tcl sizing/devices.tcl sizing/params.tcl
	tclsh sizing/sizing.tcl

# Hold the loop, ota_ac and ota_settle benches on the extracted library cells beside their schematics; design time only
# Both runs take the OTA's schematic, since the cell's own layout would stand in for it otherwise.
# Go on to the table when signoff sim leaves with 1, which a missed row gives as well as a failed run,
# because the table stops on any figure that a failed run left out.
DESIGN_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
designtime: all
	@mkdir -p build/designtime
	signoff extract signoff/primitives.toml pair_ota fold_ota sink_ota
	signoff sim signoff/sample_hold.toml loop ota_ac ota_settle --schematic --corner $(DESIGN_CORNERS) \
		--out build/designtime/schematic > build/designtime/schematic.txt || [ $$? -eq 1 ]
	signoff sim signoff/sample_hold.toml loop ota_ac ota_settle --schematic --corner $(DESIGN_CORNERS) -D library=build/extracted \
		--out build/designtime/extracted > build/designtime/extracted.txt || [ $$? -eq 1 ]
	tclsh sizing/designtime.tcl build/designtime/schematic.txt build/designtime/extracted.txt \
		> build/designtime/margins.md
	@cat build/designtime/margins.md

# Refresh the locked specification copy; CI never runs this
lock:
	rsync -rl --exclude pending $(LOCK)/ .
	signoff lock

clean:
	rm -rf build spec
