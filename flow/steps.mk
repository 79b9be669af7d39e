# flow/steps.mk -- runs the rules flow/plan.tcl generated (build/flow.mk); called by the
# top Makefile with -k -j so one failed step does not hide the others' results.
TCLSH ?= tclsh
NMC ?= 30
include $(BUILD)/flow.mk
.PHONY: results prep signoff sims netlists beh probes
# Two stages (the top Makefile runs prep, then results): GNU make -j starts a goal whose prerequisite
# is still being made only after every later goal has started, so the benches that wait for a probe
# (the 8-bit line's, the dearest) would start last.  prep makes the netlists, the sign-off, the
# probes and the behavioural model (its short runs fill the cores while the probes run); results then
# starts every run in flow/plan.tcl's order, the dearest first, the short ones that wait for no probe
# (EARLY) last: they fill the cores as the long ones end.  (With the short runs in prep, CI's line
# runs started 12 minutes after make: the extracted probes waited for cores behind them.)
prep: $(NETLISTS) $(SIGNOFF) $(PROBES) $(BEH)
results: $(NETLISTS) $(SIGNOFF) $(SIMS) $(BEH)
probes: $(PROBES)
beh: $(BEH)
netlists: $(NETLISTS)
signoff: $(SIGNOFF)
sims: $(SIMS)
