# osabalna: the two commands of the README.
#   make sim    each bench at the typical corner (signoff sim ... --corner tt), one table
#   make check  the trim tests and the whole sign-off (what CI runs); prints signoff/pending
#   make review the design-review benches (codesweep, rdeg, biasdc) at every corner, one table
# Every ngspice run is single-threaded ([spice] init); benches run side by side (make -j).

CONFIG  := signoff/osabalna.toml
BENCHES := ac noise sparam p1db wakeup power pd trim codesweep rdeg biasdc
REVIEW  := codesweep rdeg biasdc
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
SIMLOG  := build/sim
CROSSCFG   := signoff/crossings.toml
CROSSBENCH := ac noise sparam p1db wakeup pd biasdc trim
CROSSINGS  := ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_low_supply ss_cold_high_supply

.PHONY: sim check test signoff review crossings clean $(addprefix sim-,$(BENCHES)) $(addprefix crossing-,$(CROSSBENCH))

sim: $(addprefix sim-,$(BENCHES))
	@tclsh tools/simtable.tcl $(addprefix $(SIMLOG)/,$(addsuffix .log,$(BENCHES)))

$(addprefix sim-,$(BENCHES)): sim-%:
	@mkdir -p $(SIMLOG)
	@signoff sim $(CONFIG) $* --corner tt --samples 0 > $(SIMLOG)/$*.log 2>&1; rc=$$?; \
	  if [ $$rc -ne 0 ]; then cat $(SIMLOG)/$*.log; echo "bench $* failed (exit $$rc)"; exit $$rc; fi; \
	  d=build/signoff/osabalna.sim.$*/spec/$*/tt; \
	  if [ -f $$d/run.log ]; then cp $$d/run.log $(SIMLOG)/$*.run.log; else cp $$d/command.log $(SIMLOG)/$*.run.log; fi

# signoff sim writes one folder a bench, so the corners of one bench run one after another.
review:
	@mkdir -p $(SIMLOG)/review
	@rc=0; for b in $(REVIEW); do for c in $(CORNERS); do \
	  signoff sim $(CONFIG) $$b --corner $$c --samples 0 > $(SIMLOG)/review/$$b.$$c.log 2>&1 || rc=1; \
	  cp build/signoff/osabalna.sim.$$b/spec/$$b/$$c/run.log $(SIMLOG)/review/$$b.$$c.run.log || rc=1; \
	done; done; \
	tclsh tools/simtable.tcl $(foreach b,$(REVIEW),$(foreach c,$(CORNERS),$(SIMLOG)/review/$(b).$(c).log)) || rc=1; \
	exit $$rc

# crossings of the ranges, once, outside CI; one bench's corners run one after another
crossings: $(addprefix crossing-,$(CROSSBENCH))
	@tclsh tools/simtable.tcl $(foreach b,$(CROSSBENCH),$(foreach c,$(CROSSINGS),$(SIMLOG)/crossings/$(b).$(c).log))

$(addprefix crossing-,$(CROSSBENCH)): crossing-%:
	@mkdir -p $(SIMLOG)/crossings
	@rc=0; for c in $(CROSSINGS); do \
	  echo "crossing: $* at $$c"; \
	  signoff sim $(CROSSCFG) $* --corner $$c --samples 0 > $(SIMLOG)/crossings/$*.$$c.log 2>&1 || rc=1; \
	  d=build/signoff/crossings.sim.$*/spec/$*/$$c; \
	  if [ -f $$d/run.log ]; then cp $$d/run.log $(SIMLOG)/crossings/$*.$$c.run.log; else cp $$d/command.log $(SIMLOG)/crossings/$*.$$c.run.log || rc=1; fi; \
	done; exit $$rc

test:
	tclsh trim/tests/all.tcl

signoff:
	signoff run $(CONFIG)

# Both parts always run; the target fails when either failed. The pending list is printed last.
check:
	@rc=0; \
	tclsh trim/tests/all.tcl || rc=1; \
	signoff run $(CONFIG) || rc=1; \
	echo "--- signoff/pending (open items, each with its reason)"; \
	cat signoff/pending || rc=1; \
	exit $$rc

clean:
	rm -rf build
