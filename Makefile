# welkin-rx
CONFIG := signoff/welkin_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
TEMP ?= 27
SEED ?= 1
VDD ?= 1.8
RES ?=
CAP ?=
SIM_FLAGS ?=

.PHONY: sim trim test check pending core-gds layout model model-check prbs crossings range

OSDI := build/model/welkin_rx.osdi

# whole receiver on PRBS7 at one corner
sim:
	signoff sim $(CONFIG) prbs --corner $(CORNER)

# production trim search on one mismatch sample
trim:
	CORNER=$(CORNER) TEMP=$(TEMP) SEED=$(SEED) VDD=$(VDD) RES=$(RES) CAP=$(CAP) tclsh trim/trim.tcl

test:
	tclsh tests/run.tcl

# project tests and the drawn core, then every sign-off configuration
check: test core-gds model
	@for config in $(CONFIGS); do \
	    echo "make: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Pending items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi

# draw one block from the kit's generators (make gds-postamp writes build/layout/postamp.gds)
gds-%:
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl
	@test -s build/layout/$*.gds

core-gds: gds-core

# drawn core: DRC, LVS, extraction and its bandwidth row, then the cross-side coupling
layout: core-gds
	@signoff run signoff/core.toml; status=$$?; \
	signoff extract signoff/core.toml core > /dev/null && \
	tclsh scripts/coupling.tcl build/extracted/core.spice || status=1; \
	exit $$status

# compile the behavioural model
model: $(OSDI)

$(OSDI): model/welkin_rx.va
	@mkdir -p build/model
	openvaf model/welkin_rx.va -o $(OSDI)

# fit the model at one corner from the transistors and print the two side by side
model-check: model
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model-check
	@cat build/signoff/model-check/spec/model/$(CORNER)/comparison.txt

# regenerate the PRBS7 photocurrent sources
prbs:
	tclsh scripts/prbs7_pwl.tcl benches/prbs7.inc
	tclsh scripts/modechange_pwl.tcl benches/modechange.inc
	tclsh scripts/prbs7_levels.tcl benches/prbs7_levels.inc

# largest clean PRBS7 amplitude of the high-gain mode at one corner (SIM_FLAGS=--schematic to skip the drawn core)
range:
	signoff sim range/welkin_rx.toml range --corner $(CORNER) $(SIM_FLAGS) --out build/range/$(CORNER)
	@cat build/range/$(CORNER)/spec/range/$(CORNER)/post.log

# each block's benches at the corner crossings, written to doc/crossings.md
crossings: core-gds model
	tclsh scripts/crossings.tcl doc/crossings.md
