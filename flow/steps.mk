# flow/steps.mk -- runs the rules flow/plan.tcl generated (build/flow.mk); called by the
# top Makefile with -k -j so one failed step does not hide the others' results.
TCLSH ?= tclsh
NMC ?= 30
include $(BUILD)/flow.mk
.PHONY: results prep signoff sims netlists beh probes
# Two stages (the top Makefile runs prep, then results): GNU make -j starts a goal whose prerequisite
# is still being made only after every later goal has started, so the benches that wait for a probe
# (the 8-bit line's, the dearest) would start last.  prep makes the netlists, the sign-off, the
# probes, the behavioural model and the short runs that wait for no probe (they fill the cores while
# the probes run); results then starts the other runs in flow/plan.tcl's order, the dearest first.
prep: $(NETLISTS) $(SIGNOFF) $(PROBES) $(BEH) $(EARLY)
results: $(NETLISTS) $(SIGNOFF) $(SIMS) $(BEH)
probes: $(PROBES)
beh: $(BEH)
netlists: $(NETLISTS)
signoff: $(SIGNOFF)
sims: $(SIMS)
