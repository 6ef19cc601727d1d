# welkin-rx
CONFIG := signoff/welkin_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
TEMP ?= 27
SEED ?= 1
VDD ?= 1.8
RES ?=
CAP ?=

.PHONY: sim trim test check pending layout model-check prbs crossings

# whole receiver on PRBS7 at one corner
sim:
	signoff sim $(CONFIG) prbs --corner $(CORNER)

# production trim search on one mismatch sample
trim:
	CORNER=$(CORNER) TEMP=$(TEMP) SEED=$(SEED) VDD=$(VDD) RES=$(RES) CAP=$(CAP) tclsh trim/trim.tcl

test:
	tclsh tests/run.tcl

# project tests, then every sign-off configuration
check: test
	@for config in $(CONFIGS); do \
	    echo "make: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

layout model-check:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

# regenerate the PRBS7 photocurrent source
prbs:
	tclsh scripts/prbs7_pwl.tcl benches/prbs7.inc

# each block's benches at the corner crossings, written to doc/crossings.md
crossings:
	tclsh scripts/crossings.tcl doc/crossings.md
