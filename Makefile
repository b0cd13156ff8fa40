# Libpa build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/libpa.toml
BENCHES := xfmr quiescent hp_sweep lp_sweep backoff h2 stability stress sequence model
CELLS := libpa_driver libpa_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
# ngspice runs at a time in the record targets (one thread each); a stress
# run holds about 8 GB by its end, since it keeps every node voltage, and
# four at a time ran out of the 23 GB of the 8-core machine
RECORD_JOBS ?= 2

.PHONY: all netlists layout picture plots python-packages typical test check signoff pending probe crossings model-corners vswr steps stress-mismatch clean

all: netlists layout

netlists: $(NETLISTS) build/xschem_lvs/libpa_core.spice

layout: build/layout/libpa_core.gds

# xschem fails without a ~/.xschem folder, and parallel starts need undo in memory
build/xschem/%.spice: xschem/%.sch xschem/*.sch xschem/*.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	    --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' $<
	@grep -q '^\.ends' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "xschem left a symbol out of $*" >&2; rm -f $@; exit 1; }

# the core's schematic as LVS reads it, MOS as M devices
build/xschem_lvs/libpa_core.spice: xschem/*.sch xschem/*.sym
	@mkdir -p build/xschem_lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem_lvs \
	    --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' xschem/libpa_core.sch
	@grep -q '^\.ends' $@ || { echo "xschem wrote no subcircuit for libpa_core" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "xschem left a symbol out of libpa_core" >&2; rm -f $@; exit 1; }

# the drawn core, generated cells included; Magic's GDS lacks the rppd
# EXTBlock, which is added before sign-off reads it
build/layout/libpa_core.gds: layout/libpa_core.tcl layout/extblock.py
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s build/layout/libpa_core_magic.gds || { echo "magic wrote no GDS of libpa_core" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/libpa_core_magic.gds $@

# picture of the drawn core for the datasheet, committed
picture: build/layout/libpa_core.gds
	$(PYTHON_EXE) layout/render.py $< doc/libpa_core.png

# datasheet plots at typical, from runs in build/plots; signoff sim exits 1
# when a row misses, and the plot script fails on a missing table
PLOT_RUNS := hp_sweep lp_sweep stability model
plots: netlists layout python-packages
	@$(PYTHON_EXE) -c 'import matplotlib' 2>/dev/null || $(PYTHON_EXE) -m pip install -q matplotlib
	rm -rf build/plots && mkdir -p build/plots
	@for bench in $(PLOT_RUNS); do \
	    signoff sim $(CONFIG) $$bench --corner typical --out build/plots/$$bench > build/plots/$$bench.log 2>&1 & \
	done; wait
	$(PYTHON_EXE) doc/plots.py $(foreach bench,$(PLOT_RUNS),$(bench)=build/plots/$(bench))

# the model fitted at every corner, outside CI, into doc/model_corners.md;
# a corner whose run forms no figure still gets its row
MODEL_CORNERS := typical slow_cold slow_hot fast_cold
model-corners: netlists layout python-packages
	rm -rf build/model && mkdir -p build/model
	git rev-parse --short HEAD > build/model/commit
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner > build/model/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON_EXE) model/corners.py build/model doc/model_corners.md

# the model's and the plots' Python packages, installed where missing
python-packages:
	@$(PYTHON_EXE) -c 'import numpy, scipy' 2>/dev/null || $(PYTHON_EXE) -m pip install -q numpy scipy

# typical-corner results, one bench after another
typical: netlists layout python-packages
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner typical || exit 1; \
	done

# HP CS and CG drain currents at one corner, in a probed copy of the schematic
CORNER ?= slow_hot
PROBE_RUN := build/signoff/libpa.sim.hp_sweep/spec/hp_sweep/$(CORNER)
# signoff sim exits 1 when a row misses, so the probe only needs its run folder
probe: netlists
	rm -rf $(PROBE_RUN)
	-signoff sim $(CONFIG) hp_sweep --corner $(CORNER) --schematic
	tclsh benches/probe/hp_currents.tcl $(PROBE_RUN) build/probe/$(CORNER)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/probe/$(CORNER)/
	cd build/probe/$(CORNER) && PDK=ihp-sg13g2 ngspice -b probe.sp > probe.log
	cd build/probe/$(CORNER) && tclsh $(CURDIR)/benches/measure/sweep.tcl probe.txt \
	    pout_dbm=p1db cs_peak_ma=1000*max:ics@p1db cg_peak_ma=1000*max:icg@p1db \
	    node_low_v=min:csp@p1db node_high_v=max:csp@p1db node_excess_ma=1000*mean:excess@p1db \
	    > probe.figures && cat probe.figures

# 2:1 VSWR load at eight phases at fast_cold, RECORD_JOBS runs at a time, outside CI,
# into doc/load_mismatch.md; signoff sim exits 1 when the vswr row misses,
# and the record fails on a run with no figures
VSWR_PHASES := 0,45,90,135,180,225,270,315
vswr: netlists layout
	rm -rf build/vswr
	tclsh benches/record.tcl stamp build/vswr
	-signoff sim $(CONFIG) vswr --corner fast_cold --at phase=$(VSWR_PHASES) -j $(RECORD_JOBS) --out build/vswr/runs > build/vswr/sim.log 2>&1
	tclsh benches/record.tcl vswr build/vswr doc/load_mismatch.md

# CGH after drive steps and EN and MODE edges at fast_cold, one run for each
# step, STEPS_JOBS runs at a time (each keeps five vectors, so memory is no
# limit), outside CI, into doc/limiter_steps.md, which records a run that
# failed as well
STEPS_JOBS ?= 6
STEP_EVENTS := 1,2,3,4,5,6
steps: netlists layout
	rm -rf build/steps
	tclsh benches/record.tcl stamp build/steps
	-signoff sim benches/records.toml steps --corner fast_cold --at event=$(STEP_EVENTS) -j $(STEPS_JOBS) --out build/steps/runs > build/steps/sim.log 2>&1
	tclsh benches/record.tcl steps build/steps doc/limiter_steps.md

# stress at fast_cold without mismatch and over ten mismatch samples,
# RECORD_JOBS runs at a time (about four hours of CPU), outside CI, into
# doc/stress_mismatch.md; signoff sim exits 1 when a stress row misses
stress-mismatch: netlists layout
	rm -rf build/stress_mismatch
	tclsh benches/record.tcl stamp build/stress_mismatch
	-signoff sim $(CONFIG) stress --corner fast_cold --samples 10 -j $(RECORD_JOBS) --out build/stress_mismatch/runs > build/stress_mismatch/sim.log 2>&1
	tclsh benches/record.tcl mismatch build/stress_mismatch doc/stress_mismatch.md

test: python-packages
	tclsh tests/run.tcl
	$(PYTHON_EXE) -m unittest discover -s tests/model

# short benches at the crossings of the ranges, outside CI, into build/crossings/table.txt
crossings: netlists
	tclsh benches/crossings.tcl

signoff: netlists layout
	signoff run $(CONFIG)
	signoff run signoff/libpa_core.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build spec
