LEAVES := reedrail_refbuf reedrail_bias reedrail_erramp reedrail_abias reedrail_pass
CELLS := reedrail_refbuf reedrail_bias reedrail_core reedrail_pass
XHOME := $(CURDIR)/build/xhome
XSCHEM := HOME=$(XHOME) xschem --rcfile xschem/xschemrc -q -x -n -s

.PHONY: all netlists schematics layout layout-picture sim test check loadsweep mismatch300 release-mismatch crossings loadstep-sweep compensation-share clean
.DELETE_ON_ERROR:
.SECONDARY:

all: netlists layout build/model/reedrail.osdi

netlists: $(CELLS:%=build/netlist/%.spice)

# SCHEMATICS FROM DEVICE TABLES
build/sch/%.sch: xschem/tables/%.tcl xschem/draw.tcl
	@mkdir -p build/sch
	tclsh xschem/draw.tcl $< $@

# refresh the committed schematics after a table changes
schematics: $(LEAVES:%=build/sch/%.sch)
	cp $^ xschem/

# LEAF NETLISTS
build/leaf/%.spice: build/sch/%.sch xschem/xschemrc
	@mkdir -p build/leaf $(XHOME)/.xschem
	$(XSCHEM) -o build/leaf --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$*: a symbol is missing"; exit 1; }

build/netlist/reedrail_core.spice: spice/reedrail_core.spice build/leaf/reedrail_erramp.spice build/leaf/reedrail_abias.spice
	@mkdir -p build/netlist
	cat $^ > $@

build/netlist/%.spice: build/leaf/%.spice
	@mkdir -p build/netlist
	cp $< $@

# LAYOUT OF THE CORE
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/reedrail_core.gds

# Magic goes on after an error in a script, so the log is searched and the outputs are checked.
build/layout/reedrail_core.gds: layout/reedrail_core.tcl layout/lib.tcl layout/gm.tcl layout/control.tcl layout/bias.tcl xschem/tables/reedrail_erramp.tcl xschem/tables/reedrail_abias.tcl
	rm -rf build/layout
	@mkdir -p build/layout
	$(MAGIC) layout/reedrail_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -q '^Error' build/layout/magic.log || { grep -B2 -A2 '^Error' build/layout/magic.log; exit 1; }
	@test -s build/layout/reedrail_core.mag && test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^reedrail_core:' build/layout/magic.log

# the picture of the core in doc/, made from the GDS with the kit's layer colours
layout-picture: layout
	$(PYTHON_EXE) tools/layout_picture.py build/layout/reedrail_core.gds reedrail_core doc/layout.png

# MODEL
build/model/reedrail.osdi: model/reedrail.va
	@mkdir -p build/model
	openvaf $< -o $@

# RUNS
sim: netlists layout
	signoff sim signoff/reedrail.toml regulation --corner tt

test:
	@mkdir -p build
	ngspice -b tests/cases/tian_twopole.sp > build/tian_twopole.log 2>&1 || { cat build/tian_twopole.log; exit 1; }
	grep '^case' build/tian_twopole.log
	tclsh tests/routine_copies.tcl
	tclsh tests/all.tcl

# RECORDS, NOT IN CI
loadsweep: netlists layout
	tclsh tools/loadsweep.tcl

# the crossings of the ranges that CI does not run; the table is signoff's own, and a missed row
# is a result to record, so only a missing table stops the target
crossings: netlists layout
	-signoff sim records/crossings.toml regulation stability loadstep psr startup refbuf --samples 0 -j 6 --out build/crossings
	test -s build/crossings/spec/table.md
	{ printf '# Crossings\n\nWritten by make crossings from the table that signoff sim leaves in build/crossings/spec/table.md.\nThe corners are those of records/crossings.toml, and every figure comes from the extracted core with the other blocks as schematics.\n\n'; cat build/crossings/spec/table.md; } > doc/crossings.md

# 300 mismatch samples of the three rows that every sample must meet: the output at ss_cold and 1.5 V,
# the ground current at tt and 1.8 V, and the rejection at 100 kHz at ss_hot, 10 mA and 100 pF. A missed
# sample is a result to record, so only a missing or incomplete table stops the target.
MISMATCH300 := build/mismatch300
MISMATCH300_COMMIT = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain -- xschem spice layout benches signoff model), with uncommitted changes to the circuit or benches)

mismatch300: netlists layout
	-signoff sim signoff/reedrail.toml regulation --corner ss_cold --samples 300 --at vdd=1.5 -j 3 --out $(MISMATCH300)/ss_cold
	-signoff sim signoff/reedrail.toml regulation --corner tt --samples 300 --at vdd=1.8 -j 3 --out $(MISMATCH300)/tt
	-signoff sim signoff/reedrail.toml psr --corner ss_hot --samples 300 --at iload=10m --at cload=100p -j 3 --out $(MISMATCH300)/ss_hot
	test -s $(MISMATCH300)/ss_cold/spec/table.md && test -s $(MISMATCH300)/tt/spec/table.md && test -s $(MISMATCH300)/ss_hot/spec/table.md
	tclsh tools/mismatch_count.tcl 300 \
	  $(MISMATCH300)/ss_cold/spec/values.csv mismatch "min 1.15 max 1.25" \
	  $(MISMATCH300)/tt/spec/values.csv ground_current_mismatch "max 6" \
	  $(MISMATCH300)/ss_hot/spec/values.csv psr_100k_mismatch "max -25" > $(MISMATCH300)/counts.md
	{ echo '# Written by make mismatch300 from the values.csv of signoff sim at ss_cold and 1.5 V, rows named mismatch'; \
	  echo 'row,where,value,unit,netlist'; grep '^mismatch,' $(MISMATCH300)/ss_cold/spec/values.csv; } > records/mismatch300_values.csv
	{ printf '# Mismatch, 300 samples\n\n'; \
	  printf 'Written by make mismatch300 on %s from the tables that signoff sim leaves in $(MISMATCH300)/*/spec/,\n' "$$(date +%F)"; \
	  printf 'with the circuit and benches of commit %s and signoff'"'"'s fixed seeds. Every figure comes from the extracted\n' '$(MISMATCH300_COMMIT)'; \
	  printf 'core with the other blocks as schematics, although signoff'"'"'s status words say "on the schematic" for every row.\n'; \
	  printf 'Sigma is the sample standard deviation, and the last column is the distance from the mean to the nearer\n'; \
	  printf 'bound of the limit.\n\n'; \
	  cat $(MISMATCH300)/counts.md; \
	  printf '\n## Output at ss_cold and 1.5 V input\n\n'; cat $(MISMATCH300)/ss_cold/spec/table.md; \
	  printf '\n## Ground current at tt and 1.8 V input\n\n'; cat $(MISMATCH300)/tt/spec/table.md; \
	  printf '\n## Supply rejection at ss_hot, 10 mA and 100 pF\n\n'; cat $(MISMATCH300)/ss_hot/spec/table.md; } > doc/mismatch300.md

# Mismatch samples of the rail after a load release, 40 at each point: ss_hot, ss_hot_1v95,
# ss_hot_1v8, tt, tt_hot, tt_hot_1v95 and ff_hot with 20, 30 and 50 pF and the light load drawn by an
# ideal sink, tt_55 with 30 pF, and ss_hot with 100 pF and with the 24 kohm light load; 120 at
# ss_hot_1v95 with 30 pF (records/release_mismatch.toml). A
# sample left in a cycle is a result to record, so only a missing or incomplete table stops the target.
RELEASE_MISMATCH := build/release_mismatch

release-mismatch: netlists layout
	-signoff sim records/release_mismatch.toml release -j $$(nproc) --out $(RELEASE_MISMATCH)
	test -s $(RELEASE_MISMATCH)/spec/table.md
	tclsh tools/mismatch_count.tcl 40 \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_20p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_30p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_50p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_100p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_30p_resistor "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_100p_resistor "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_1v95_20p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_1v95_50p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_1v8_20p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_1v8_30p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_1v8_50p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_tt_20p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_tt_30p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_tt_50p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_tt_55_30p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_tt_hot_20p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_tt_hot_30p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_tt_hot_50p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_tt_hot_1v95_20p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_tt_hot_1v95_30p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_tt_hot_1v95_50p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ff_hot_20p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ff_hot_30p_sink "max 2" \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ff_hot_50p_sink "max 2" > $(RELEASE_MISMATCH)/counts40.md
	tclsh tools/mismatch_count.tcl 120 \
	  $(RELEASE_MISMATCH)/spec/values.csv release_ss_hot_1v95_30p_sink "max 2" > $(RELEASE_MISMATCH)/counts120.md
	{ cat $(RELEASE_MISMATCH)/counts40.md; tail -n +3 $(RELEASE_MISMATCH)/counts120.md; } > $(RELEASE_MISMATCH)/counts.md
	{ printf '# Load release over mismatch\n\n'; \
	  printf 'Written by make release-mismatch on %s from the tables that signoff sim leaves in $(RELEASE_MISMATCH)/spec/,\n' "$$(date +%F)"; \
	  printf 'with the circuit and benches of commit %s and signoff'"'"'s fixed seeds, 1 to 40 at each point and 1 to 120\n' '$(MISMATCH300_COMMIT)'; \
	  printf 'at ss_hot_1v95 with 30 pF. The bench is benches/release.sp at the corners of records/release_mismatch.toml:\n'; \
	  printf '50 uA to 10 mA and back with 200 ns edges, 20 us at 10 mA, and the rail read from 15 to 20 us after the\n'; \
	  printf 'release. The corners are named in records/release_mismatch.toml. Every figure comes from the extracted core with the\n'; \
	  printf 'other blocks as schematics, although signoff'"'"'s status words say "on the schematic" for every row. A rail\n'; \
	  printf 'at rest reads a few microvolts, and one left in a cycle reads 100 mV or more.\n\n'; \
	  cat $(RELEASE_MISMATCH)/counts.md; \
	  printf '\n## Every point\n\n'; cat $(RELEASE_MISMATCH)/spec/table.md; } > doc/release_mismatch.md

# peak deviation at 0 to 100 pF and after 1 to 20 us at 50 uA between steps, at every corner; a missed
# row is a result to record, so only a missing table stops the target
loadstep-sweep: netlists layout
	-signoff sim records/loadstep_sweep.toml loadstep loadstep_repeat --samples 0 -j 2 --out build/loadstep_sweep
	test -s build/loadstep_sweep/spec/table.md
	tclsh tools/loadstep_sweep.tcl build/loadstep_sweep/spec/values.csv build/loadstep_sweep/spec/table.md 150 doc/loadstep_sweep.md

# the stability bench at every corner with CQ, with CA and CB, and with CGD taken out of the built
# core netlist, against the design
compensation-share: netlists
	tclsh tools/compensation_share.tcl doc/compensation_share.rst

check: netlists layout build/model/reedrail.osdi test
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# MODEL RECORDS
# The model bench at 0, 10, 30 and 100 pF at every corner gives the fits and the transistors' load
# steps. It reruns only when the model, the circuit or the configuration changes, because it takes
# about 20 minutes of three cores. A failed fit is a result to record, so signoff's verdict is ignored
# and the records name every run that left no figure. A run that was cut short leaves neither its
# figures nor a reason, so the check fails and the next make runs the bench again.
.PHONY: model-fits model-loadsweep model-psr
MODEL_FITS := build/model_fits
MODEL_PSR_TRANSISTORS := build/model_psr_transistors
MODEL_LIMITS := signoff/reedrail.limits.toml
MODEL_AGREEMENT_PCT := 20
MODEL_COMMIT = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain -- model xschem spice layout benches signoff), with uncommitted changes to the model or the circuit)
MODEL_RUN = commit $(MODEL_COMMIT), $(shell date -u +%Y-%m-%d)

$(MODEL_FITS)/made: model/fit.tcl model/reedrail.va build/model/reedrail.osdi spice/reedrail.spice $(CELLS:%=build/netlist/%.spice) build/layout/reedrail_core.gds signoff/reedrail.toml $(MODEL_LIMITS)
	-signoff sim signoff/reedrail.toml model --samples 0 -j 3 --at cload=0,10p,30p,100p --out $(MODEL_FITS)
	tclsh tools/model_records.tcl check $(MODEL_FITS) $(MODEL_LIMITS)
	echo 'make model-fits, $(MODEL_RUN)' > $@

model-fits: $(MODEL_FITS)/made

model-loadsweep: model-fits
	tclsh tools/model_records.tcl loadsweep $(MODEL_FITS) $(MODEL_LIMITS) $(MODEL_AGREEMENT_PCT) "make model-loadsweep, $(MODEL_RUN)" doc/model_loadsweep.md

# the transistors' spectra at tt and ss_hot; a missed row is a result to record
model-psr: model-fits
	-signoff sim signoff/reedrail.toml psr --corner tt,ss_hot --samples 0 --at iload=50u,10m --at cload=0,100p -j 3 --out $(MODEL_PSR_TRANSISTORS)
	tclsh tools/model_records.tcl psr $(MODEL_FITS) $(MODEL_PSR_TRANSISTORS) $(MODEL_LIMITS) build/model_psr "make model-psr, $(MODEL_RUN)" doc/model_psr.md

# DATASHEET PLOTS
# Every bench writes its curves into its own run folder under build/plots. A missed row is a result
# to draw, so only a missing curve stops the target. The model's spectra (make model-psr) and the
# mismatch values (make mismatch300) are inputs that this target does not make.
.PHONY: plots
PLOT := tclsh tools/plots.tcl
PLOT_RUNS := build/plots/spec
PLOT_MODEL_PSR := build/model_psr
PLOT_MISMATCH := records/mismatch300_values.csv
PLOT_RUN = make plots, commit $(shell git describe --always --dirty), $(shell date -u +%Y-%m-%d)
PLOT_NETLISTS := extracted core, other blocks as schematics

plots: netlists layout
	-signoff sim records/plots.toml stability loadstep psr startup load_sweep dropout_sweep --samples 0 -j 3 --out build/plots
	$(PLOT) loop_gain doc/plots/loop_gain.png "$(PLOT_RUN); $(PLOT_NETLISTS)" \
	  "tt, 50 uA=$(PLOT_RUNS)/stability/tt_cload_100p_iload_50u/loop_gain.txt" \
	  "tt, 10 mA=$(PLOT_RUNS)/stability/tt_cload_100p_iload_10m/loop_gain.txt" \
	  "ss_hot, 50 uA=$(PLOT_RUNS)/stability/ss_hot_cload_100p_iload_50u/loop_gain.txt" \
	  "ss_hot, 10 mA=$(PLOT_RUNS)/stability/ss_hot_cload_100p_iload_10m/loop_gain.txt"
	$(PLOT) load_step doc/plots/load_step.png "$(PLOT_RUN); $(PLOT_NETLISTS)" \
	  "tt, 100 pF=$(PLOT_RUNS)/loadstep/tt_cload_100p/loadstep_rise.txt,$(PLOT_RUNS)/loadstep/tt_cload_100p/loadstep_fall.txt" \
	  "ss_hot, 100 pF=$(PLOT_RUNS)/loadstep/ss_hot_cload_100p/loadstep_rise.txt,$(PLOT_RUNS)/loadstep/ss_hot_cload_100p/loadstep_fall.txt" \
	  "ss_hot, 0 pF=$(PLOT_RUNS)/loadstep/ss_hot_cload_0/loadstep_rise.txt,$(PLOT_RUNS)/loadstep/ss_hot_cload_0/loadstep_fall.txt"
	$(PLOT) startup doc/plots/startup.png "$(PLOT_RUN); $(PLOT_NETLISTS)" \
	  "tt, 50 uA=$(PLOT_RUNS)/startup/tt_cload_100p_iload_50u/startup.txt" \
	  "tt, 10 mA=$(PLOT_RUNS)/startup/tt_cload_100p_iload_10m/startup.txt" \
	  "ss_cold, 50 uA=$(PLOT_RUNS)/startup/ss_cold_cload_100p_iload_50u/startup.txt" \
	  "ss_cold, 10 mA=$(PLOT_RUNS)/startup/ss_cold_cload_100p_iload_10m/startup.txt"
	$(PLOT) dropout doc/plots/dropout.png "$(PLOT_RUN); $(PLOT_NETLISTS)" \
	  "tt=$(PLOT_RUNS)/dropout_sweep/tt_vdd_1.95/dropout.txt" \
	  "ss_hot=$(PLOT_RUNS)/dropout_sweep/ss_hot_vdd_1.95/dropout.txt" \
	  "ss_cold=$(PLOT_RUNS)/dropout_sweep/ss_cold_vdd_1.95/dropout.txt"
	$(PLOT) load_regulation doc/plots/load_regulation.png "$(PLOT_RUN); $(PLOT_NETLISTS)" \
	  "tt, 1.8 V=$(PLOT_RUNS)/load_sweep/tt/load_sweep.txt" \
	  "ss_cold, 1.5 V=$(PLOT_RUNS)/load_sweep/ss_cold/load_sweep.txt" \
	  "ss_hot, 1.5 V=$(PLOT_RUNS)/load_sweep/ss_hot/load_sweep.txt" \
	  "ff_cold, 1.95 V=$(PLOT_RUNS)/load_sweep/ff_cold/load_sweep.txt" \
	  "ff_hot, 1.95 V=$(PLOT_RUNS)/load_sweep/ff_hot/load_sweep.txt"
	$(PLOT) psr doc/plots/psr.png "$(PLOT_RUN); transistors: $(PLOT_NETLISTS); model: $(PLOT_MODEL_PSR) (make model-psr)" \
	  "tt, 10 mA=$(PLOT_RUNS)/psr/tt_cload_100p_iload_10m/psr.txt,$(PLOT_MODEL_PSR)/tt_10m_100p.txt" \
	  "tt, 50 uA=$(PLOT_RUNS)/psr/tt_cload_100p_iload_50u/psr.txt,$(PLOT_MODEL_PSR)/tt_50u_100p.txt"
	$(PLOT) mismatch_histogram doc/plots/mismatch_histogram.png "$(PLOT_RUN)" \
	  $(PLOT_MISMATCH) signoff/reedrail.limits.toml mismatch

clean:
	rm -rf build
