# sintrim pixel channel

CONFIG := signoff/sintrim.toml
CORNER ?= tt
TEMP ?=
VDD ?=
SEED ?= 1

# Process letters name the corner whose resistors and capacitors go with them
corner_name = $(if $(filter ss,$(1)),ss_cold,$(if $(filter ff,$(1)),ff_hot,$(1)))
at_options = $(if $(VDD),--at vdd=$(VDD) --at dvdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
samples = $(if $(filter 1,$(SEED)),2,$(SEED))

.PHONY: all sim trim test signoff crossings layout drc lvs pex model macro logic flow cosim plots

all: test

# Whole channel at one condition, with the bench's progress
sim:
	@echo "channel at $(call corner_name,$(CORNER)) $(at_options)"
	@tclsh scripts/follow.tcl build/signoff/sintrim.sim.channel '^(channel:|gain_uv_per_e|vth_v) ' \
		signoff sim $(CONFIG) channel --corner $(call corner_name,$(CORNER)) $(at_options)

# One mismatch sample's trim; signoff draws the seeds 1 to SEED (at least 2) as in a
# sign-off run, and sample SEED is printed
trim:
	signoff sim $(CONFIG) trim --corner $(call corner_name,$(CORNER)) --samples $(samples) -j 2
	@cat build/signoff/sintrim.sim.trim/spec/trim/$(call corner_name,$(CORNER))_sample_$(SEED)/command.log

test: cosim
	tclsh tests/all.tcl

# Trim controller: Icarus bench around the channel model, and the OpenROAD flow
logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

signoff:
	signoff run $(CONFIG)

# Shortest benches at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings:
	tclsh scripts/crossings.tcl

# Trim controller as a library for d_cosim, which the sar bench and the tests load
# vlnggen names its library after a .v file, so one includes the SystemVerilog.
COSIM := build/cosim/sintrim_trim_sar_cosim.so
RTL := rtl/sintrim_trim_sar.sv rtl/sintrim_trim_sar_cosim.sv

cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	printf '`include "%s"\n' $(abspath $(RTL)) > build/cosim/sintrim_trim_sar_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module sintrim_trim_sar_cosim \
		sintrim_trim_sar_cosim.v < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "make cosim: vlnggen wrote no library" >&2; exit 1; }

# Drawn blocks
DRAWN := sintrim_trimdac sintrim_bias sintrim_preamp sintrim_disc
UNDRAWN :=
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The assembly reads whichever blocks are built, so it comes after them
layout: $(DRAWN:%=build/gds/%.gds) build/gds/sintrim_channel.gds
	$(if $(UNDRAWN),@echo "make layout: not drawn yet: $(UNDRAWN)" >&2)

build/gds/%.gds: layout/%.tcl
	$(MAGIC) $<

build/gds/sintrim_channel.gds: $(DRAWN:%=build/gds/%.gds)

# Each drawn block and the assembly through their own configurations
drc lvs pex: layout
	@for block in $(DRAWN) sintrim_channel; do \
		echo "== $$block: $@"; \
		signoff run signoff/$$block.toml --only $@ || exit 1; \
	done
	$(if $(UNDRAWN),@echo "make $@: not drawn yet: $(UNDRAWN)" >&2)

# Model against the transistors at one corner, its parameters beside their block runs
model:
	signoff sim $(CONFIG) model --corner $(call corner_name,$(CORNER))
	@cat build/signoff/sintrim.sim.model/spec/model/$(call corner_name,$(CORNER))/command.log

# Macro-pixel of 2 by 8 model channels at one corner, each pixel's mismatch from
# its own seed, trimmed as the trim bench trims
macro:
	signoff sim $(CONFIG) macro --corner $(call corner_name,$(CORNER))
	@grep -v '^ *$$' build/signoff/sintrim.sim.macro/spec/macro/$(call corner_name,$(CORNER))/command.log | tail -n 24

# Datasheet curves from a finished sign-off run, with gnuplot; RUN names that run
# in each picture's title
RUN ?= this tree
plots:
	tclsh scripts/datasheet_plots.tcl build/signoff/sintrim doc "sign-off run of $(RUN)"
