# ZIDAL -- duty-cycle corrector on SKY130.  `make help` lists the targets.
PDK      ?= sky130A
export PDK
BUILD    ?= build
SET      ?= short
NMC      ?= 30
N        ?= 200
JOBS     ?= $(shell nproc)
TCLSH    ?= tclsh
STEPS     = $(MAKE) --no-print-directory -k -j$(JOBS) -f flow/steps.mk BUILD=$(BUILD) TCLSH=$(TCLSH)

.DEFAULT_GOAL := all
.PHONY: help all test long mc check xcheck plan release clean kit

help: ## list the targets (variables: PDK, BUILD, SET=short|long, JOBS, NMC, N)
	@grep -E '^[a-z]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | awk -F'\t' '{printf "  make %-8s %s\n", $$1, $$2}'

kit: ## stop at once unless PDK_ROOT/PDK name an installed kit
	@$(TCLSH) flow/kitcheck.tcl

plan: kit
	@$(TCLSH) flow/plan.tcl $(BUILD) $(SET)

all: plan ## netlists, layouts, sign-off, benches on both views at the SET corners, spec table
	-@$(STEPS) NMC=$(NMC) results
	@rc=0; $(TCLSH) flow/mcreport.tcl $(BUILD) || rc=1; \
	 $(TCLSH) flow/xcheck.tcl build=$(BUILD) set=$(SET) || rc=1; \
	 $(TCLSH) flow/check.tcl build=$(BUILD) set=$(SET) summary=$(BUILD)/summary.txt || rc=1; exit $$rc

check: kit ## hold the results already in BUILD against the spec table (no simulation)
	@$(TCLSH) flow/check.tcl build=$(BUILD) set=$(SET) summary=$(BUILD)/summary.txt

xcheck: kit ## compare every figure with its independent deck
	@$(TCLSH) flow/xcheck.tcl build=$(BUILD) set=$(SET)

long: ## the long form: every corner of spec/corners.tsv, more VDDH and frequency points
	@$(MAKE) --no-print-directory all SET=long BUILD=$(BUILD)/long

mc: plan ## Monte Carlo with N runs (default 200) on the mc benches
	@$(TCLSH) flow/mc.tcl $(BUILD) $(N) $(JOBS)

test: ## the CI form: make all, then every test; ends with "N passed, N failed"
	@$(TCLSH) tests/run.tcl

release: kit ## refuse while the unmet list holds a row
	@$(TCLSH) flow/release.tcl

clean: ## remove the build folder
	rm -rf $(BUILD)
