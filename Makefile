# ZIDAL -- duty-cycle corrector on SKY130.  `make help` lists the targets.
# Variables: a "## " line above each one is its `make help` text.
## kit folder name: $PDK_ROOT/$PDK must hold an installed kit
PDK      ?= sky130A
export PDK
## build folder (no blanks or : # % in it); make long uses $(BUILD)/long
BUILD    ?= build
## corner set, a `set` of spec/corners.tsv: short (make, CI) or long (make long)
SET      ?= short
## Monte Carlo runs of each mc bench in make; 0 skips the mc benches
NMC      ?= 30
## Monte Carlo runs of make mc
N        ?= 200
## parallel steps (one ngspice thread each); default: the core count
JOBS     ?= $(shell nproc)
## the Tcl shell the flow runs with
TCLSH    ?= tclsh
STEPS     = $(MAKE) --no-print-directory -k -j$(JOBS) -f flow/steps.mk BUILD=$(BUILD) TCLSH=$(TCLSH)

.DEFAULT_GOAL := all
.PHONY: help all test long mc check xcheck budget plan release clean kit

# A bad command line stops here, while make reads this file, before anything is written:
# flow/args.tcl prints one line naming the value (make check/xcheck: also an empty BUILD).
q = '$(subst ','\'',$(1))'
GOALS := $(or $(MAKECMDGOALS),$(.DEFAULT_GOAL))
ifneq ($(filter-out help,$(GOALS)),)
ARGS_BAD := $(shell $(TCLSH) flow/args.tcl build=$(call q,$(BUILD)) set=$(call q,$(SET)) \
  nmc=$(call q,$(NMC)) n=$(call q,$(N)) jobs=$(call q,$(JOBS)) \
  $(if $(filter check xcheck budget,$(GOALS)),$(if $(filter all long test,$(GOALS)),,need=results)) 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(or $(ARGS_BAD),flow/args.tcl failed))
endif
endif

help: ## list the targets, then the variables with their defaults (and values now, if not the default)
	@grep -E '^[a-z]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | awk -F'\t' '{printf "  make %-8s %s\n", $$1, $$2}'
	@echo "variables (make VAR=value):"
	@env $(foreach v,$(HELPVARS),ZH_$(v)=$(call q,$($(v)))) awk '/^## /{d=substr($$0,4); next} \
	  /^[A-Z]+ *\?=/{n=$$1; sub(/^[A-Z]+ *\?= */, ""); now=ENVIRON["ZH_" n]; \
	  printf "  %-21s %s%s\n", n "=" $$0, d, (now == $$0 ? "" : "  [now " now "]")} {d=""}' $(MAKEFILE_LIST)
HELPVARS = $(shell sed -n 's/^\([A-Z][A-Z]*\) *?=.*/\1/p' $(MAKEFILE_LIST))

kit: ## stop at once unless PDK_ROOT/PDK name an installed kit
	@$(TCLSH) flow/kitcheck.tcl

plan: kit
	@$(TCLSH) flow/plan.tcl $(BUILD) $(SET) $(NMC)

all: plan ## netlists, layouts, sign-off, benches on both views at the SET corners, spec table
	@mkdir -p $(BUILD) && date +%s > $(BUILD)/make.start
	-@$(STEPS) NMC=$(NMC) prep
	-@$(STEPS) NMC=$(NMC) results
	@rc=0; $(TCLSH) flow/mcreport.tcl $(BUILD) || rc=1; \
	 $(TCLSH) flow/behreport.tcl build=$(BUILD) || rc=1; \
	 $(TCLSH) flow/xcheck.tcl build=$(BUILD) set=$(SET) || rc=1; \
	 $(TCLSH) flow/check.tcl build=$(BUILD) set=$(SET) summary=$(BUILD)/summary.txt || rc=1; \
	 $(TCLSH) flow/budget.tcl build=$(BUILD) set=$(SET) || rc=1; \
	 $(TCLSH) flow/datasheet.tcl build=$(BUILD) set=$(SET) || rc=1; \
	 $(TCLSH) flow/cost.tcl build=$(BUILD) start=$$(cat $(BUILD)/make.start) || rc=1; exit $$rc

check: kit ## hold the results already in BUILD against the spec table (no simulation)
	@$(TCLSH) flow/check.tcl build=$(BUILD) set=$(SET) summary=$(BUILD)/summary.txt

budget: kit ## print the milestone-1 budget from the results in BUILD (build/budget.txt)
	@$(TCLSH) flow/budget.tcl build=$(BUILD) set=$(SET)

xcheck: kit ## compare every figure with its independent deck
	@$(TCLSH) flow/xcheck.tcl build=$(BUILD) set=$(SET)

long: ## the long form: every corner of spec/corners.tsv, more VDDH and frequency points
	@$(MAKE) --no-print-directory all SET=long BUILD=$(BUILD)/long

mc: plan ## Monte Carlo with N runs (default 200) on the mc benches
	@$(TCLSH) flow/mc.tcl $(BUILD) $(N) $(JOBS)

test: ## the CI form: make all, then every test; ends with "N passed, N failed"
	@$(TCLSH) tests/run.tcl

release: kit ## refuse while the unmet list holds an item not recorded out of reach (3 attempts + best figure)
	@$(TCLSH) flow/release.tcl

clean: ## remove the build folder
	rm -rf $(BUILD)
