# abewake build and checks

LEAVES := abewake_bias abewake_input abewake_output abewake_miller abewake_clamp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG := signoff/abewake.toml

.PHONY: all netlist layout layout-plot schematics check-schematics wake long-sleep crossings test blocks devices model-test model-record clean

all: netlist wake

netlist: build/abewake.spice build/abewake_lvs.spice build/replica_open.spice

# netlist each leaf schematic
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlisting $*"
	@$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q "^\.subckt $* " $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# assemble the cell: leaves first, then the hand-written top level
build/abewake.spice: $(LEAVES:%=build/xschem/%.spice) netlist/abewake.spice
	@echo "assembling $@"
	@{ echo "* abewake, assembled from xschem/ and netlist/abewake.spice by make"; \
	   cat $(LEAVES:%=build/xschem/%.spice) netlist/abewake.spice; } > $@

# drop the estimated wire loads for LVS
build/abewake_lvs.spice: build/abewake.spice
	@grep -v "^Cw" $< > $@

# draw each leaf, then the top cell that places and wires them
# Every cell is drawn again from an empty folder, because a leaf redrawn alone
# rewrites shared device cells and the top cell then reads some of them off grid.
layout: build/layout/abewake.gds

build/layout/abewake.gds: $(wildcard layout/*.tcl)
	@rm -rf build/layout && mkdir -p build/layout
	@for cell in $(LEAVES) abewake; do \
	    echo "drawing $$cell"; \
	    $(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 < /dev/null; \
	    test -s build/layout/$$cell.gds || { echo "no GDS for $$cell, see build/layout/$$cell.log"; exit 1; }; \
	done

# plot the drawn cell for the README
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/abewake.gds doc/abewake_layout.png

# type the leaf schematics out again from their scripts
schematics:
	@for script in xschem/typeout_*.py; do python3 $$script || exit 1; done

check-schematics:
	@rm -rf build/typeout && mkdir -p build/typeout
	@for script in xschem/typeout_*.py; do python3 $$script build/typeout >/dev/null || exit 1; done
	@for sheet in build/typeout/*.sch; do \
	    cmp -s $$sheet xschem/$$(basename $$sheet) || { echo "xschem/$$(basename $$sheet) differs from its script"; exit 1; }; \
	done
	@echo "schematics match their scripts"

# open the replica loop at the gate of M7 for its loop-gain bench
build/replica_open.spice: build/abewake.spice
	@echo "opening the replica loop in $@"
	@sed -e 's/^\.subckt abewake_output \(.*\)$$/.subckt abewake_output_open \1 LOOPG/' \
	     -e '/^XM7 /s/ LOOP / LOOPG /' \
	     -e 's/^\.subckt abewake \(.*\)$$/.subckt abewake_replica_open \1 LOOP LOOPG/' \
	     -e 's/^\(xoutput .*\) abewake_output$$/\1 LOOPG abewake_output_open/' $< > $@
	@test $$(grep -c "LOOPG" $@) -eq 4 || { echo "replica loop not opened in $@"; rm -f $@; exit 1; }

wake: netlist layout
	signoff sim $(CONFIG) wake --corner tt --samples 0

# wake up after a 5 ms power-down at ff_hot, where the held charge leaks most
long-sleep: netlist layout
	signoff sim $(CONFIG) wake --corner ff_hot --samples 0 --at tsleep=5m

# block benches, the loops and the wake-up at the corner crossings, on the
# extraction (SIMFLAGS=--schematic for the schematic); a missed row is listed at the end
CROSSINGS := ss_hv_cold ff_lv_hot ss_rc_low ff_rc_high
crossings: netlist layout
	@missed=""; \
	for corner in $(CROSSINGS); do \
	    for bench in bias input output replica loop steps wake; do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 $(SIMFLAGS) || missed="$$missed $$bench@$$corner"; \
	    done; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings: missed or failed in$$missed"; exit 1; fi; \
	echo "crossings: every row met"

blocks: netlist layout
	@for bench in bias input output; do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

devices: netlist layout
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do signoff sim $(CONFIG) devices --corner $$corner || exit 1; done

# real-number model: closed-form cases, parameter file errors and the bench's log parser
model-test:
	python3 tests/model/run_tests.py

# ECG record through the model, 500 wake-ups a second for 10 s, at every corner (outside CI)
model-record: netlist layout
	python3 model/record.py

# sign off every configuration in signoff/
test: model-test check-schematics netlist layout
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
