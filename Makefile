# Libpa build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/libpa.toml
BENCHES := xfmr quiescent hp_sweep lp_sweep backoff h2 stability stress sequence
CELLS := libpa_driver libpa_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists typical test check signoff pending crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem fails without a ~/.xschem folder, and parallel starts need undo in memory
build/xschem/%.spice: xschem/%.sch xschem/*.sch xschem/*.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	    --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' $<
	@grep -q '^\.ends' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "xschem left a symbol out of $*" >&2; rm -f $@; exit 1; }

# typical-corner results, one bench after another
typical: netlists
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner typical || exit 1; \
	done

test:
	tclsh tests/run.tcl

# short benches at the crossings of the ranges, outside CI, into build/crossings/table.txt
crossings: netlists
	tclsh benches/crossings.tcl

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf build spec
