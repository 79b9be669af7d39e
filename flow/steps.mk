# flow/steps.mk -- runs the rules flow/plan.tcl generated (build/flow.mk); called by the
# top Makefile with -k -j so one failed step does not hide the others' results.
TCLSH ?= tclsh
NMC ?= 30
include $(BUILD)/flow.mk
.PHONY: results signoff sims netlists beh
results: $(NETLISTS) $(SIGNOFF) $(SIMS) $(BEH)
beh: $(BEH)
netlists: $(NETLISTS)
signoff: $(SIGNOFF)
sims: $(SIMS)
