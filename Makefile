# osabalna build

CONFIG  := signoff/osabalna.toml
CORE    := signoff/osabalna_core.toml
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS     := build/layout/osabalna_core.gds
NETLIST := build/extracted/osabalna_core.annotated.spice
BENCHES := ac noise sparam p1db wakeup power pd trim codesweep rdeg biasdc
REVIEW  := codesweep rdeg biasdc
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
SIMLOG  := build/sim
CROSSCFG   := signoff/crossings.toml

.PHONY: layout sim check test signoff review crossings range-short range-long clean $(addprefix sim-,$(BENCHES))

# layout, extraction, annotation
layout: $(NETLIST)

$(GDS): layout/osabalna_core.tcl layout/cs_stage.tcl layout/cg_stage.tcl layout/follower.tcl
	@mkdir -p build/layout
	@echo "layout: drawing the core"
	@$(MAGIC) layout/osabalna_core.tcl > build/layout/osabalna_core.log 2>&1 || { cat build/layout/osabalna_core.log; exit 1; }
	@grep -q "^wrote build/layout/osabalna_core.gds" build/layout/osabalna_core.log || { cat build/layout/osabalna_core.log; echo "layout: no GDS written"; exit 1; }
	@grep -E "^(core_|gate_resistance_.*_total|rfin_strap|gcs_|cf_feed|vdd_tap|vss_array|src_strap|head|gate |strap |port |series )" build/layout/osabalna_core.log

$(NETLIST): $(GDS) layout/annotate.tcl $(CORE) spice/osabalna_core.spice spice/lna_cg.spice spice/lna_cs.spice spice/lna_degen.spice spice/lna_sf.spice
	@echo "layout: extracting the core"
	@signoff extract -D annotated= $(CORE) osabalna_core
	@tclsh layout/annotate.tcl build/extracted/osabalna_core.spice build/layout/osabalna_core.log $@

sim: $(addprefix sim-,$(BENCHES))
	@tclsh tools/simtable.tcl $(addprefix $(SIMLOG)/,$(addsuffix .log,$(BENCHES)))

$(addprefix sim-,$(BENCHES)): sim-%: $(NETLIST)
	@mkdir -p $(SIMLOG)
	@signoff sim $(CONFIG) $* --corner tt --samples 0 > $(SIMLOG)/$*.log 2>&1; rc=$$?; \
	  if [ $$rc -ne 0 ]; then cat $(SIMLOG)/$*.log; echo "bench $* failed (exit $$rc)"; exit $$rc; fi; \
	  d=build/signoff/osabalna.sim.$*/spec/$*/tt; \
	  if [ -f $$d/run.log ]; then cat $$d/run.log $$(ls $$d/post.log 2>/dev/null) > $(SIMLOG)/$*.run.log; else cp $$d/command.log $(SIMLOG)/$*.run.log; fi

# one folder a bench, so one bench's corners run in turn; biasdc probes the core's
# own devices, which only the schematic has
review: $(NETLIST)
	@mkdir -p $(SIMLOG)/review
	@rc=0; for b in $(REVIEW); do for c in $(CORNERS); do \
	  view=""; [ $$b = biasdc ] && view=--schematic; \
	  signoff sim $(CONFIG) $$b --corner $$c --samples 0 $$view > $(SIMLOG)/review/$$b.$$c.log 2>&1 || rc=1; \
	  cp build/signoff/osabalna.sim.$$b/spec/$$b/$$c/run.log $(SIMLOG)/review/$$b.$$c.run.log || rc=1; \
	done; done; \
	tclsh tools/simtable.tcl $(foreach b,$(REVIEW),$(foreach c,$(CORNERS),$(SIMLOG)/review/$(b).$(c).log)) || rc=1; \
	exit $$rc

# whole range, once, outside CI: the short benches at all 16 ends of process, supply,
# temperature and passives, then each long bench at the worst end for its rows, on two cores
RANGECFG  := build/range/range.toml
RANGEOUT  := build/range
RANGELONG := p1db:ff_low_hot_1v62 wakeup:ss_low_hot_1v62 pd:ff_high_hot_1v98 trim:ss_low_hot_1v62

crossings: range-short range-long

$(RANGECFG): tools/range_config.tcl
	@tclsh tools/range_config.tcl $@

range-short: $(NETLIST) $(RANGECFG)
	@corners=$$(sed -n 's/^name = "\(.*\)"$$/\1/p' $(RANGECFG) | paste -sd,); \
	  echo "range: ac, noise and sparam at $$corners"; \
	  signoff sim $(RANGECFG) ac noise sparam --corner $$corners --samples 0 -j 2 --out $(RANGEOUT)/short > $(RANGEOUT)/short.log 2>&1; rc=$$?; \
	  tclsh tools/range_table.tcl $(RANGEOUT)/short > $(RANGEOUT)/short.table || rc=1; cat $(RANGEOUT)/short.table; exit $$rc

range-long: $(NETLIST) $(RANGECFG)
	@rc=0; for pair in $(RANGELONG); do b=$${pair%%:*}; c=$${pair#*:}; \
	  n=0; [ $$b = trim ] && n=50; \
	  echo "range: $$b at $$c, $$n samples"; \
	  signoff sim $(RANGECFG) $$b --corner $$c --samples $$n -j 2 --out $(RANGEOUT)/$$b > $(RANGEOUT)/$$b.log 2>&1 || rc=1; \
	  grep "^$$b " $(RANGEOUT)/$$b.log || rc=1; \
	done; exit $$rc

# Verilog-A model, compiled from source
.PHONY: model
model: build/model/osabalna.osdi

build/model/osabalna.osdi: model/osabalna.va
	@mkdir -p build/model
	@openvaf model/osabalna.va -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@echo "model: wrote $@"

test:
	tclsh tests/all.tcl

signoff: $(NETLIST)
	signoff run $(CORE)
	signoff run $(CONFIG)
	signoff run $(CROSSCFG)

# every part runs; the target fails when one failed; the pending list comes last
check: $(NETLIST) model
	@rc=0; \
	tclsh tests/all.tcl || rc=1; \
	signoff run $(CORE) || rc=1; \
	signoff run $(CONFIG) || rc=1; \
	signoff run $(CROSSCFG) || rc=1; \
	echo "--- signoff/pending (open items, each with its reason)"; \
	cat signoff/pending || rc=1; \
	exit $$rc

clean:
	rm -rf build

# datasheet: the figure table from a CI tree's runs, then the plots from the plot decks on the
# extracted netlist as built, drawn by gnuplot (Debian package gnuplot-nox); minutes, outside CI
# the CI run's project folder and its name, given on the command line:
# make datasheet DATASHEET_TREE=FOLDER DATASHEET_RUN="CI run of COMMIT"
DATASHEET_TREE ?=
DATASHEET_RUN  ?=
DATASHEET_LOG  := build/datasheet
DATASHEET_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
.PHONY: datasheet
datasheet:
	@test -n "$(DATASHEET_TREE)" -a -n "$(DATASHEET_RUN)" || { echo "datasheet: give DATASHEET_TREE=FOLDER and DATASHEET_RUN=\"CI run of COMMIT\""; exit 1; }
	@test -f $(NETLIST) || { echo "datasheet: no $(NETLIST); make layout builds it"; exit 1; }
	@mkdir -p $(DATASHEET_LOG)
	@tclsh tools/figure_table.tcl "$(DATASHEET_RUN)" $(DATASHEET_TREE) doc/datasheet.md
	@echo "datasheet: plot_p1db and plot_wakeup at tt, side by side"
	@signoff sim $(CONFIG) plot_p1db --corner tt --samples 0 > $(DATASHEET_LOG)/plot_p1db.log 2>&1 & p1=$$!; \
	  signoff sim $(CONFIG) plot_wakeup --corner tt --samples 0 > $(DATASHEET_LOG)/plot_wakeup.log 2>&1 & p2=$$!; \
	  rc=0; wait $$p1 || { cat $(DATASHEET_LOG)/plot_p1db.log; rc=1; }; \
	  wait $$p2 || { cat $(DATASHEET_LOG)/plot_wakeup.log; rc=1; }; exit $$rc
	@echo "datasheet: plot_freq at every corner"
	@signoff sim $(CONFIG) plot_freq --corner $(DATASHEET_CORNERS) --samples 0 -j 2 > $(DATASHEET_LOG)/plot_freq.log 2>&1 || { cat $(DATASHEET_LOG)/plot_freq.log; exit 1; }
	@echo "datasheet: codesweep at every corner"
	@signoff sim $(CONFIG) codesweep --corner $(DATASHEET_CORNERS) --samples 0 -j 2 --out $(DATASHEET_LOG)/codesweep > $(DATASHEET_LOG)/codesweep.log 2>&1 || { cat $(DATASHEET_LOG)/codesweep.log; exit 1; }
	@tclsh tools/plot_datasheet.tcl "$(DATASHEET_RUN)" $(DATASHEET_TREE)/build/signoff/osabalna doc
